Crossings
=========

The locked corners put slow process at low supply and cold, and fast process at high supply and hot. The crossings below are the other ends of the specification's supply (1.62 to 1.98 V), temperature (-40 to 85 C) and passive ranges. They are run outside CI, on the extracted slice with every other block on its schematic, and every figure is kept, failures too.

This file is written by ``doc/crossings.py`` from the run ``make crossings CROSSING_BENCHES="trim slice_hold slice_decision ladder_loop ladder_wake ladder_ripple short_ron decap_ring cdac_settle"`` of 2026-12-21.

Corners: ss_hot, ss_hv_cold, ff_cold, ff_lv, sf_lv_cold, fs_lv_cold, sf_hv_hot, fs_hv_hot, ss_cold_rclow, ff_hot_rchigh.

Benches: trim, slice_hold, slice_decision, ladder_loop, ladder_wake, ladder_ripple, short_ron, decap_ring, cdac_settle.

Rows
----

The status column is signoff's own judgement of each row against the locked limits, over the crossings only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - smaller of the positive and negative trim reach at the comparator input, worst decision common mode
     - at least 50
     -  
     - mV
     -  
     -  
     -  
     - not measured
   * - smallest fine step, signed in the trim direction, so a reversal fails
     - at least 0.8
     -  
     - mV
     -  
     -  
     -  
     - not measured
   * - largest fine step
     - at most 3
     -  
     - mV
     -  
     -  
     -  
     - not measured
   * - least overlap between the top fine code of one coarse code and the bottom of the next; negative is a gap
     - at least 0
     -  
     - mV
     -  
     -  
     -  
     - not measured
   * - phase margin of the ladder's reference loop, with the string, its tap capacitors and the slices' tap switches as its load
     - at least 60
     - 76.848
     - deg
     - sf_hv_hot
     - 76.848
     - 79.297
     - met on the schematic
   * - largest time constant of a trim gate's recovery after a kick, both windows, decided and in reset
     - at most 10
     - 4.114
     - ns
     - sf_lv_cold
     - 1.693
     - 4.114
     - met on the schematic
   * - time from the start of a 10 us VDD ramp until every window tap stays within 1 mV of its final value, six slices in reset as load
     - at most 50
     - 31.04
     - us
     - ss_hot
     - 18.35
     - 31.04
     - met on the schematic
   * - threshold ripple of a slice at full code, worse window and sign, from an .ac of the ladder and its loop at the ripple frequency times the slice's coarse and fine trim gains
     - at most 1
     - 0.6469
     - mVpp
     - ss_cold_rclow
     - 0.2015
     - 0.6469
     - met on the schematic

Printed figures
---------------

``cdac_settle`` at ff_cold
   tsw1 = 3.8531e-08, tsw2 = 4.0223e-08, vd1 = -0.082724, ts1 = 3.8715e-08, vd2 = 0.10799, ts2 = 4.0409e-08, vb0 = 5.1953e-05, vb1 = 0.80049, vt0 = 0.72332, vt1 = 1.1042, vtpmax = 1.1359, vtpmin = 1.0181, vtnmax = 1.1048, vtnmin = 0.71864, iref = 6.6024e-05, idd = 3.9541e-05, cu_ff = 27.843, cp_ff = 146.03, cp_cu = 5.2448, gain = 0.95175, settle1_ns = 0.18375, settle2_ns = 0.18564, vtp_max = 1.1359, vtp_min = 1.0181, vtn_max = 1.1048, vtn_min = 0.71864, vref_uw = 52.819, vdd_uw = 78.291

``cdac_settle`` at ff_hot_rchigh
   tsw1 = 3.8517e-08, tsw2 = 4.0207e-08, vd1 = -0.092046, ts1 = 3.8721e-08, vd2 = 0.10508, ts2 = 4.0495e-08, vb0 = -0.0004088, vb1 = 0.80377, vt0 = 0.73123, vt1 = 1.1233, vtpmax = 1.1634, vtpmin = 1.0274, vtnmax = 1.1236, vtnmin = 0.72652, iref = 7.9266e-05, idd = 4.6588e-05, cu_ff = 38.314, cp_ff = 139.13, cp_cu = 3.6315, gain = 0.97514, settle1_ns = 0.20438, settle2_ns = 0.28767, vtp_max = 1.1634, vtp_min = 1.0274, vtn_max = 1.1236, vtn_min = 0.72652, vref_uw = 63.413, vdd_uw = 92.243

``cdac_settle`` at ff_lv
   tsw1 = 3.8533e-08, tsw2 = 4.0222e-08, vd1 = -0.082779, ts1 = 3.8805e-08, vd2 = 0.10852, ts2 = 4.0547e-08, vb0 = -0.00028187, vb1 = 0.80099, vt0 = 0.73343, vt1 = 1.1148, vtpmax = 1.1497, vtpmin = 1.0284, vtnmax = 1.1153, vtnmin = 0.72866, iref = 6.1754e-05, idd = 3.4132e-05, cu_ff = 27.843, cp_ff = 145.88, cp_cu = 5.2394, gain = 0.95182, settle1_ns = 0.27197, settle2_ns = 0.32562, vtp_max = 1.1497, vtp_min = 1.0284, vtn_max = 1.1153, vtn_min = 0.72866, vref_uw = 49.403, vdd_uw = 55.293

``cdac_settle`` at fs_hv_hot
   tsw1 = 3.8514e-08, tsw2 = 4.0204e-08, vd1 = -0.088368, ts1 = 3.8752e-08, vd2 = 0.10679, ts2 = 4.0501e-08, vb0 = -0.00043189, vb1 = 0.80323, vt0 = 0.72953, vt1 = 1.1176, vtpmax = 1.1524, vtpmin = 1.025, vtnmax = 1.1179, vtnmin = 0.72563, iref = 7.1677e-05, idd = 4.281e-05, cu_ff = 32.805, cp_ff = 139.84, cp_cu = 4.2628, gain = 0.96585, settle1_ns = 0.23812, settle2_ns = 0.29734, vtp_max = 1.1524, vtp_min = 1.025, vtn_max = 1.1179, vtn_min = 0.72563, vref_uw = 57.341, vdd_uw = 84.763

``cdac_settle`` at fs_lv_cold
   tsw1 = 3.8564e-08, tsw2 = 4.0251e-08, vd1 = -0.088442, ts1 = 3.8917e-08, vd2 = 0.107, ts2 = 4.0592e-08, vb0 = -0.00025864, vb1 = 0.80374, vt0 = 0.73406, vt1 = 1.1223, vtpmax = 1.1504, vtpmin = 1.0284, vtnmax = 1.1295, vtnmin = 0.7285, iref = 7.5521e-05, idd = 2.9917e-05, cu_ff = 32.805, cp_ff = 139.79, cp_cu = 4.2612, gain = 0.96587, settle1_ns = 0.35261, settle2_ns = 0.34102, vtp_max = 1.1504, vtp_min = 1.0284, vtn_max = 1.1295, vtn_min = 0.7285, vref_uw = 60.417, vdd_uw = 48.465

``cdac_settle`` at sf_hv_hot
   tsw1 = 3.8537e-08, tsw2 = 4.0227e-08, vd1 = -0.088126, ts1 = 3.8764e-08, vd2 = 0.10698, ts2 = 4.0511e-08, vb0 = -0.00018462, vb1 = 0.80302, vt0 = 0.72915, vt1 = 1.1174, vtpmax = 1.1525, vtpmin = 1.0247, vtnmax = 1.1177, vtnmin = 0.72444, iref = 7.2115e-05, idd = 4.1197e-05, cu_ff = 32.805, cp_ff = 137.99, cp_cu = 4.2063, gain = 0.96667, settle1_ns = 0.22686, settle2_ns = 0.2848, vtp_max = 1.1525, vtp_min = 1.0247, vtn_max = 1.1177, vtn_min = 0.72444, vref_uw = 57.692, vdd_uw = 81.571

``cdac_settle`` at sf_lv_cold
   tsw1 = 3.8593e-08, tsw2 = 4.0281e-08, vd1 = -0.08827, ts1 = 3.8912e-08, vd2 = 0.10709, ts2 = 4.0608e-08, vb0 = -0.00015004, vb1 = 0.80344, vt0 = 0.73358, vt1 = 1.1219, vtpmax = 1.146, vtpmin = 1.028, vtnmax = 1.1219, vtnmin = 0.72712, iref = 6.9881e-05, idd = 2.9666e-05, cu_ff = 32.805, cp_ff = 138.34, cp_cu = 4.2169, gain = 0.96652, settle1_ns = 0.31929, settle2_ns = 0.32602, vtp_max = 1.146, vtp_min = 1.028, vtn_max = 1.1219, vtn_min = 0.72712, vref_uw = 55.904, vdd_uw = 48.06

``cdac_settle`` at ss_cold_rclow
   tsw1 = 3.8594e-08, tsw2 = 4.0282e-08, vd1 = -0.082597, ts1 = 3.8942e-08, vd2 = 0.10868, ts2 = 4.0657e-08, vb0 = -0.00011865, vb1 = 0.80092, vt0 = 0.7336, vt1 = 1.1147, vtpmax = 1.1435, vtpmin = 1.0268, vtnmax = 1.1185, vtnmin = 0.72708, iref = 6.8755e-05, idd = 2.9494e-05, cu_ff = 27.843, cp_ff = 146.42, cp_cu = 5.2589, gain = 0.95155, settle1_ns = 0.34846, settle2_ns = 0.37442, vtp_max = 1.1436, vtp_min = 1.0268, vtn_max = 1.1185, vtn_min = 0.72708, vref_uw = 55.004, vdd_uw = 47.78

``cdac_settle`` at ss_hot
   tsw1 = 3.8564e-08, tsw2 = 4.025e-08, vd1 = -0.091345, ts1 = 3.8925e-08, vd2 = 0.105, ts2 = 4.0691e-08, vb0 = -0.00078209, vb1 = 0.8026, vt0 = 0.73693, vt1 = 1.1274, vtpmax = 1.1619, vtpmin = 1.0315, vtnmax = 1.1288, vtnmin = 0.73066, iref = 7.7257e-05, idd = 3.1153e-05, cu_ff = 38.314, cp_ff = 147.25, cp_cu = 3.8432, gain = 0.97201, settle1_ns = 0.36098, settle2_ns = 0.44135, vtp_max = 1.1619, vtp_min = 1.0315, vtn_max = 1.1288, vtn_min = 0.73066, vref_uw = 61.806, vdd_uw = 50.468

``cdac_settle`` at ss_hv_cold
   tsw1 = 3.8556e-08, tsw2 = 4.0244e-08, vd1 = -0.091872, ts1 = 3.8797e-08, vd2 = 0.10458, ts2 = 4.0523e-08, vb0 = -0.00022534, vb1 = 0.80299, vt0 = 0.73193, vt1 = 1.1229, vtpmax = 1.1575, vtpmin = 1.0262, vtnmax = 1.1238, vtnmin = 0.72561, iref = 9.9198e-05, idd = 3.8665e-05, cu_ff = 38.314, cp_ff = 143.27, cp_cu = 3.7393, gain = 0.97354, settle1_ns = 0.24112, settle2_ns = 0.27848, vtp_max = 1.1575, vtp_min = 1.0262, vtn_max = 1.1238, vtn_min = 0.72561, vref_uw = 79.359, vdd_uw = 76.556

``decap_ring`` at ff_cold
   vdd0 = 1.98, vdd_end = 1.9771, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.962, vdd_max = 1.9844, vdd_late = 0.0030297, vref_min = 0.79711, vref_max = 0.8017, vref_late = 0.00069141, decap_vdd_droop_mv = 17.973, decap_vdd_pp_mv = 22.377, decap_vdd_ring_5ns_mv = 3.0297, decap_vref_droop_mv = 2.8938, decap_vref_pp_mv = 4.5898, decap_vref_ring_5ns_mv = 0.69141, zd_peak = 8.5286, zr_peak = 13.993, fd_low = 2.6398e+08, fd_high = 2.8211e+08, fr_low = 2.925e+08, fr_high = 3.048e+08, decap_vdd_resonance_mhz = 272.89, decap_vdd_zpeak_ohm = 8.5286, decap_vref_resonance_mhz = 298.59, decap_vref_zpeak_ohm = 13.993

``decap_ring`` at ff_hot_rchigh
   vdd0 = 1.98, vdd_end = 1.978, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.967, vdd_max = 1.9828, vdd_late = 0.0013303, vref_min = 0.79707, vref_max = 0.8017, vref_late = 0.00055382, decap_vdd_droop_mv = 13.01, decap_vdd_pp_mv = 15.848, decap_vdd_ring_5ns_mv = 1.3303, decap_vref_droop_mv = 2.935, decap_vref_pp_mv = 4.6368, decap_vref_ring_5ns_mv = 0.55382, zd_peak = 8.0909, zr_peak = 10.686, fd_low = 2.773e+08, fd_high = 2.9826e+08, fr_low = 2.6709e+08, fr_high = 2.8029e+08, decap_vdd_resonance_mhz = 287.59, decap_vdd_zpeak_ohm = 8.0909, decap_vref_resonance_mhz = 273.61, decap_vref_zpeak_ohm = 10.686

``decap_ring`` at ff_lv
   vdd0 = 1.62, vdd_end = 1.618, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.607, vdd_max = 1.6232, vdd_late = 0.0021358, vref_min = 0.79741, vref_max = 0.80167, vref_late = 0.00067165, decap_vdd_droop_mv = 12.971, decap_vdd_pp_mv = 16.171, decap_vdd_ring_5ns_mv = 2.1358, decap_vref_droop_mv = 2.587, decap_vref_pp_mv = 4.2537, decap_vref_ring_5ns_mv = 0.67165, zd_peak = 8.5918, zr_peak = 13.893, fd_low = 2.6731e+08, fd_high = 2.8435e+08, fr_low = 2.9296e+08, fr_high = 3.0503e+08, decap_vdd_resonance_mhz = 275.7, decap_vdd_zpeak_ohm = 8.5918, decap_vref_resonance_mhz = 298.93, decap_vref_zpeak_ohm = 13.893

``decap_ring`` at fs_hv_hot
   vdd0 = 1.98, vdd_end = 1.9778, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.9657, vdd_max = 1.9833, vdd_late = 0.0018986, vref_min = 0.79718, vref_max = 0.80167, vref_late = 0.00060316, decap_vdd_droop_mv = 14.336, decap_vdd_pp_mv = 17.615, decap_vdd_ring_5ns_mv = 1.8986, decap_vref_droop_mv = 2.8167, decap_vref_pp_mv = 4.4907, decap_vref_ring_5ns_mv = 0.60316, zd_peak = 8.2504, zr_peak = 12.008, fd_low = 2.7153e+08, fd_high = 2.9066e+08, fr_low = 2.7854e+08, fr_high = 2.9161e+08, decap_vdd_resonance_mhz = 280.93, decap_vdd_zpeak_ohm = 8.2504, decap_vref_resonance_mhz = 285, decap_vref_zpeak_ohm = 12.008

``decap_ring`` at fs_lv_cold
   vdd0 = 1.62, vdd_end = 1.618, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.6075, vdd_max = 1.6229, vdd_late = 0.0017911, vref_min = 0.7974, vref_max = 0.80165, vref_late = 0.00059871, decap_vdd_droop_mv = 12.534, decap_vdd_pp_mv = 15.432, decap_vdd_ring_5ns_mv = 1.7911, decap_vref_droop_mv = 2.5999, decap_vref_pp_mv = 4.2516, decap_vref_ring_5ns_mv = 0.59871, zd_peak = 8.2917, zr_peak = 12.093, fd_low = 2.7004e+08, fd_high = 2.8961e+08, fr_low = 2.7831e+08, fr_high = 2.9078e+08, decap_vdd_resonance_mhz = 279.65, decap_vdd_zpeak_ohm = 8.2918, decap_vref_resonance_mhz = 284.48, decap_vref_zpeak_ohm = 12.093

``decap_ring`` at sf_hv_hot
   vdd0 = 1.98, vdd_end = 1.9778, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.9655, vdd_max = 1.9833, vdd_late = 0.0018899, vref_min = 0.79715, vref_max = 0.80168, vref_late = 0.00060554, decap_vdd_droop_mv = 14.464, decap_vdd_pp_mv = 17.767, decap_vdd_ring_5ns_mv = 1.8899, decap_vref_droop_mv = 2.8525, decap_vref_pp_mv = 4.5329, decap_vref_ring_5ns_mv = 0.60554, zd_peak = 8.2423, zr_peak = 12.008, fd_low = 2.7135e+08, fd_high = 2.9055e+08, fr_low = 2.7854e+08, fr_high = 2.9162e+08, decap_vdd_resonance_mhz = 280.79, decap_vdd_zpeak_ohm = 8.2423, decap_vref_resonance_mhz = 285, decap_vref_zpeak_ohm = 12.008

``decap_ring`` at sf_lv_cold
   vdd0 = 1.62, vdd_end = 1.618, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.6073, vdd_max = 1.6229, vdd_late = 0.0017839, vref_min = 0.79726, vref_max = 0.80167, vref_late = 0.00060783, decap_vdd_droop_mv = 12.652, decap_vdd_pp_mv = 15.571, decap_vdd_ring_5ns_mv = 1.7839, decap_vref_droop_mv = 2.745, decap_vref_pp_mv = 4.4147, decap_vref_ring_5ns_mv = 0.60783, zd_peak = 8.2811, zr_peak = 12.093, fd_low = 2.6975e+08, fd_high = 2.895e+08, fr_low = 2.7831e+08, fr_high = 2.9078e+08, decap_vdd_resonance_mhz = 279.45, decap_vdd_zpeak_ohm = 8.2811, decap_vref_resonance_mhz = 284.48, decap_vref_zpeak_ohm = 12.092

``decap_ring`` at ss_cold_rclow
   vdd0 = 1.62, vdd_end = 1.6178, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.606, vdd_max = 1.6235, vdd_late = 0.0024504, vref_min = 0.79747, vref_max = 0.80166, vref_late = 0.0006746, decap_vdd_droop_mv = 13.987, decap_vdd_pp_mv = 17.462, decap_vdd_ring_5ns_mv = 2.4504, decap_vref_droop_mv = 2.526, decap_vref_pp_mv = 4.1858, decap_vref_ring_5ns_mv = 0.6746, zd_peak = 8.6095, zr_peak = 14.01, fd_low = 2.6548e+08, fd_high = 2.8268e+08, fr_low = 2.9247e+08, fr_high = 3.0473e+08, decap_vdd_resonance_mhz = 273.94, decap_vdd_zpeak_ohm = 8.6095, decap_vref_resonance_mhz = 298.53, decap_vref_zpeak_ohm = 14.01

``decap_ring`` at ss_hot
   vdd0 = 1.62, vdd_end = 1.6184, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.6095, vdd_max = 1.6223, vdd_late = 0.0011251, vref_min = 0.79742, vref_max = 0.80167, vref_late = 0.00054116, decap_vdd_droop_mv = 10.467, decap_vdd_pp_mv = 12.778, decap_vdd_ring_5ns_mv = 1.1251, decap_vref_droop_mv = 2.5828, decap_vref_pp_mv = 4.2494, decap_vref_ring_5ns_mv = 0.54116, zd_peak = 8.1571, zr_peak = 10.691, fd_low = 2.7845e+08, fd_high = 2.9918e+08, fr_low = 2.6698e+08, fr_high = 2.8018e+08, decap_vdd_resonance_mhz = 288.63, decap_vdd_zpeak_ohm = 8.1571, decap_vref_resonance_mhz = 273.5, decap_vref_zpeak_ohm = 10.691

``decap_ring`` at ss_hv_cold
   vdd0 = 1.98, vdd_end = 1.9778, vref0 = 0.8, vref_end = 0.8, vdd_min = 1.966, vdd_max = 1.9831, vdd_late = 0.0015939, vref_min = 0.79702, vref_max = 0.80169, vref_late = 0.00055632, decap_vdd_droop_mv = 14.017, decap_vdd_pp_mv = 17.082, decap_vdd_ring_5ns_mv = 1.5939, decap_vref_droop_mv = 2.9846, decap_vref_pp_mv = 4.6748, decap_vref_ring_5ns_mv = 0.55632, zd_peak = 8.0745, zr_peak = 10.726, fd_low = 2.7442e+08, fd_high = 2.9623e+08, fr_low = 2.6616e+08, fr_high = 2.7955e+08, decap_vdd_resonance_mhz = 285.12, decap_vdd_zpeak_ohm = 8.0745, decap_vref_resonance_mhz = 272.77, decap_vref_zpeak_ohm = 10.726

``ladder_loop`` at ff_cold
   top_v = 1.3517, sense_v = 0.80098, gate_v = 0.86855, supply_ua = 22.272, dc_gain_db = 61.346, unity_gain_hz = 93036, tphase = -101.92, phase_margin_deg = 78.076

``ladder_loop`` at ff_hot_rchigh
   top_v = 1.3524, sense_v = 0.80141, gate_v = 1.1205, supply_ua = 22.563, dc_gain_db = 59.122, unity_gain_hz = 48276, tphase = -102.16, phase_margin_deg = 77.841

``ladder_loop`` at ff_lv
   top_v = 1.3521, sense_v = 0.80126, gate_v = 0.73733, supply_ua = 23.878, dc_gain_db = 57.662, unity_gain_hz = 71780, tphase = -101.86, phase_margin_deg = 78.141

``ladder_loop`` at fs_hv_hot
   top_v = 1.3524, sense_v = 0.80142, gate_v = 1.1417, supply_ua = 21.616, dc_gain_db = 59.275, unity_gain_hz = 62118, tphase = -103.02, phase_margin_deg = 76.981

``ladder_loop`` at fs_lv_cold
   top_v = 1.3514, sense_v = 0.80082, gate_v = 0.54446, supply_ua = 18.725, dc_gain_db = 59.806, unity_gain_hz = 66215, tphase = -100.73, phase_margin_deg = 79.274

``ladder_loop`` at sf_hv_hot
   top_v = 1.3522, sense_v = 0.80132, gate_v = 1.0446, supply_ua = 19.33, dc_gain_db = 59.297, unity_gain_hz = 62643, tphase = -103.15, phase_margin_deg = 76.848

``ladder_loop`` at sf_lv_cold
   top_v = 1.3519, sense_v = 0.80112, gate_v = 0.44763, supply_ua = 18.829, dc_gain_db = 57.529, unity_gain_hz = 66055, tphase = -100.7, phase_margin_deg = 79.297

``ladder_loop`` at ss_cold_rclow
   top_v = 1.3514, sense_v = 0.80083, gate_v = 0.47197, supply_ua = 22.056, dc_gain_db = 59.25, unity_gain_hz = 88711, tphase = -101.99, phase_margin_deg = 78.012

``ladder_loop`` at ss_hot
   top_v = 1.3519, sense_v = 0.80114, gate_v = 0.71983, supply_ua = 16.534, dc_gain_db = 57.922, unity_gain_hz = 46000, tphase = -102.09, phase_margin_deg = 77.908

``ladder_loop`` at ss_hv_cold
   top_v = 1.3515, sense_v = 0.80089, gate_v = 0.84887, supply_ua = 17.537, dc_gain_db = 61.515, unity_gain_hz = 59432, tphase = -102.11, phase_margin_deg = 77.891

``ladder_ripple`` at ff_cold
   vdd_mvpp = 30, top_mvpp = 2.933, span_a_mvpp = 0.148, span_b_mvpp = 1.589, threshold_a0_mv = 79.226, trim_gain_a0_coarse = -0.31, trim_gain_a0_fine = -0.0815, threshold_a1_mv = -54.091, trim_gain_a1_coarse = -0.298, trim_gain_a1_fine = -0.0787, threshold_b0_mv = 89.585, trim_gain_b0_coarse = -0.3088, trim_gain_b0_fine = -0.0796, threshold_b1_mv = -40.148, trim_gain_b1_coarse = -0.2868, trim_gain_b1_fine = -0.0749, threshold_a0_mvpp = 0.058, threshold_a1_mvpp = 0.0558, threshold_b0_mvpp = 0.6172, threshold_b1_mvpp = 0.5747, threshold_mvpp = 0.6172

``ladder_ripple`` at ff_hot_rchigh
   vdd_mvpp = 30, top_mvpp = 1.242, span_a_mvpp = 0.048, span_b_mvpp = 0.56, threshold_a0_mv = 75.349, trim_gain_a0_coarse = -0.2937, trim_gain_a0_fine = -0.0767, threshold_a1_mv = -52.088, trim_gain_a1_coarse = -0.2863, trim_gain_a1_fine = -0.0746, threshold_b0_mv = 79.754, trim_gain_b0_coarse = -0.2856, trim_gain_b0_fine = -0.0739, threshold_b1_mv = -43.634, trim_gain_b1_coarse = -0.2777, trim_gain_b1_fine = -0.0716, threshold_a0_mvpp = 0.0179, threshold_a1_mvpp = 0.0175, threshold_b0_mvpp = 0.2015, threshold_b1_mvpp = 0.1957, threshold_mvpp = 0.2015

``ladder_ripple`` at ff_lv
   vdd_mvpp = 30, top_mvpp = 2.235, span_a_mvpp = 0.102, span_b_mvpp = 1.195, threshold_a0_mv = 73.244, trim_gain_a0_coarse = -0.3004, trim_gain_a0_fine = -0.079, threshold_a1_mv = -58.329, trim_gain_a1_coarse = -0.298, trim_gain_a1_fine = -0.0778, threshold_b0_mv = 73.93, trim_gain_b0_coarse = -0.2885, trim_gain_b0_fine = -0.074, threshold_b1_mv = -50.559, trim_gain_b1_coarse = -0.2813, trim_gain_b1_fine = -0.072, threshold_a0_mvpp = 0.0388, threshold_a1_mvpp = 0.0385, threshold_b0_mvpp = 0.4331, threshold_b1_mvpp = 0.4222, threshold_mvpp = 0.4331

``ladder_ripple`` at fs_hv_hot
   vdd_mvpp = 30, top_mvpp = 1.593, span_a_mvpp = 0.061, span_b_mvpp = 0.791, threshold_a0_mv = 79.044, trim_gain_a0_coarse = -0.3277, trim_gain_a0_fine = -0.086, threshold_a1_mv = -63.542, trim_gain_a1_coarse = -0.3247, trim_gain_a1_fine = -0.0849, threshold_b0_mv = 75.533, trim_gain_b0_coarse = -0.2841, trim_gain_b0_fine = -0.0739, threshold_b1_mv = -47.366, trim_gain_b1_coarse = -0.2768, trim_gain_b1_fine = -0.0715, threshold_a0_mvpp = 0.0253, threshold_a1_mvpp = 0.0251, threshold_b0_mvpp = 0.2833, threshold_b1_mvpp = 0.2755, threshold_mvpp = 0.2833

``ladder_ripple`` at fs_lv_cold
   vdd_mvpp = 30, top_mvpp = 2.358, span_a_mvpp = 0.087, span_b_mvpp = 1.194, threshold_a0_mv = 91.93, trim_gain_a0_coarse = -0.4048, trim_gain_a0_fine = -0.1073, threshold_a1_mv = -82.895, trim_gain_a1_coarse = -0.4051, trim_gain_a1_fine = -0.1069, threshold_b0_mv = 75.347, trim_gain_b0_coarse = -0.3077, trim_gain_b0_fine = -0.0798, threshold_b1_mv = -58.553, trim_gain_b1_coarse = -0.3052, trim_gain_b1_fine = -0.0788, threshold_a0_mvpp = 0.0443, threshold_a1_mvpp = 0.0443, threshold_b0_mvpp = 0.4626, threshold_b1_mvpp = 0.4583, threshold_mvpp = 0.4626

``ladder_ripple`` at sf_hv_hot
   vdd_mvpp = 30, top_mvpp = 1.536, span_a_mvpp = 0.057, span_b_mvpp = 0.76, threshold_a0_mv = 75.6, trim_gain_a0_coarse = -0.291, trim_gain_a0_fine = -0.0761, threshold_a1_mv = -50.313, trim_gain_a1_coarse = -0.2838, trim_gain_a1_fine = -0.0741, threshold_b0_mv = 80.92, trim_gain_b0_coarse = -0.282, trim_gain_b0_fine = -0.0736, threshold_b1_mv = -41.896, trim_gain_b1_coarse = -0.275, trim_gain_b1_fine = -0.0713, threshold_a0_mvpp = 0.021, threshold_a1_mvpp = 0.0205, threshold_b0_mvpp = 0.2702, threshold_b1_mvpp = 0.2631, threshold_mvpp = 0.2702

``ladder_ripple`` at sf_lv_cold
   vdd_mvpp = 30, top_mvpp = 2.251, span_a_mvpp = 0.074, span_b_mvpp = 1.135, threshold_a0_mv = 76.266, trim_gain_a0_coarse = -0.3157, trim_gain_a0_fine = -0.0832, threshold_a1_mv = -62.368, trim_gain_a1_coarse = -0.3153, trim_gain_a1_fine = -0.0827, threshold_b0_mv = 78.964, trim_gain_b0_coarse = -0.3038, trim_gain_b0_fine = -0.0802, threshold_b1_mv = -56.058, trim_gain_b1_coarse = -0.312, trim_gain_b1_fine = -0.08, threshold_a0_mvpp = 0.0295, threshold_a1_mvpp = 0.0294, threshold_b0_mvpp = 0.4357, threshold_b1_mvpp = 0.4448, threshold_mvpp = 0.4448

``ladder_ripple`` at ss_cold_rclow
   vdd_mvpp = 30, top_mvpp = 3.192, span_a_mvpp = 0.16, span_b_mvpp = 1.737, threshold_a0_mv = 82.481, trim_gain_a0_coarse = -0.3589, trim_gain_a0_fine = -0.0957, threshold_a1_mv = -73.753, trim_gain_a1_coarse = -0.3585, trim_gain_a1_fine = -0.0951, threshold_b0_mv = 72.964, trim_gain_b0_coarse = -0.2954, trim_gain_b0_fine = -0.0771, threshold_b1_mv = -56.765, trim_gain_b1_coarse = -0.2941, trim_gain_b1_fine = -0.0764, threshold_a0_mvpp = 0.0727, threshold_a1_mvpp = 0.0726, threshold_b0_mvpp = 0.6469, threshold_b1_mvpp = 0.6436, threshold_mvpp = 0.6469

``ladder_ripple`` at ss_hot
   vdd_mvpp = 30, top_mvpp = 1.451, span_a_mvpp = 0.049, span_b_mvpp = 0.664, threshold_a0_mv = 75.953, trim_gain_a0_coarse = -0.325, trim_gain_a0_fine = -0.0851, threshold_a1_mv = -65.824, trim_gain_a1_coarse = -0.3235, trim_gain_a1_fine = -0.0843, threshold_b0_mv = 68.711, trim_gain_b0_coarse = -0.2771, trim_gain_b0_fine = -0.0715, threshold_b1_mv = -52.252, trim_gain_b1_coarse = -0.2752, trim_gain_b1_fine = -0.0707, threshold_a0_mvpp = 0.02, threshold_a1_mvpp = 0.0199, threshold_b0_mvpp = 0.2314, threshold_b1_mvpp = 0.2296, threshold_mvpp = 0.2314

``ladder_ripple`` at ss_hv_cold
   vdd_mvpp = 30, top_mvpp = 1.683, span_a_mvpp = 0.057, span_b_mvpp = 0.787, threshold_a0_mv = 80.551, trim_gain_a0_coarse = -0.3372, trim_gain_a0_fine = -0.089, threshold_a1_mv = -66.491, trim_gain_a1_coarse = -0.3359, trim_gain_a1_fine = -0.0886, threshold_b0_mv = 79.248, trim_gain_b0_coarse = -0.2942, trim_gain_b0_fine = -0.0765, threshold_b1_mv = -48.171, trim_gain_b1_coarse = -0.2871, trim_gain_b1_fine = -0.0742, threshold_a0_mvpp = 0.0244, threshold_a1_mvpp = 0.0243, threshold_b0_mvpp = 0.2917, threshold_b1_mvpp = 0.2843, threshold_mvpp = 0.2917

``ladder_wake`` at ff_cold
   top_final_v = 1.3517, working_point_mv = 0, settle_us = 19.11

``ladder_wake`` at ff_hot_rchigh
   top_final_v = 1.3524, working_point_mv = 0, settle_us = 23.9

``ladder_wake`` at ff_lv
   top_final_v = 1.3521, working_point_mv = 0, settle_us = 21.86

``ladder_wake`` at fs_hv_hot
   top_final_v = 1.3524, working_point_mv = 0, settle_us = 18.35

``ladder_wake`` at fs_lv_cold
   top_final_v = 1.3514, working_point_mv = 0, settle_us = 28.32

``ladder_wake`` at sf_hv_hot
   top_final_v = 1.3522, working_point_mv = 0, settle_us = 19.07

``ladder_wake`` at sf_lv_cold
   top_final_v = 1.3519, working_point_mv = 0, settle_us = 28.83

``ladder_wake`` at ss_cold_rclow
   top_final_v = 1.3514, working_point_mv = 0, settle_us = 22.84

``ladder_wake`` at ss_hot
   top_final_v = 1.3519, working_point_mv = 0, settle_us = 31.04

``ladder_wake`` at ss_hv_cold
   top_final_v = 1.3515, working_point_mv = 0, settle_us = 27.34

``short_ron`` at ff_cold
   r090 = 794.83, r100 = 574.21, r110 = 448.55, ron_090_ohm = 794.83, ron_100_ohm = 574.21, ron_110_ohm = 448.55, ron_max_ohm = 794.83

``short_ron`` at ff_hot_rchigh
   r090 = 780, r100 = 629.67, r110 = 526.56, ron_090_ohm = 780, ron_100_ohm = 629.67, ron_110_ohm = 526.57, ron_max_ohm = 780

``short_ron`` at ff_lv
   r090 = 739.33, r100 = 604.92, r110 = 510.37, ron_090_ohm = 739.33, ron_100_ohm = 604.92, ron_110_ohm = 510.37, ron_max_ohm = 739.33

``short_ron`` at fs_hv_hot
   r090 = 763.01, r100 = 624.09, r110 = 526.12, ron_090_ohm = 763.01, ron_100_ohm = 624.09, ron_110_ohm = 526.12, ron_max_ohm = 763.01

``short_ron`` at fs_lv_cold
   r090 = 688.37, r100 = 526.71, r110 = 424.82, ron_090_ohm = 688.37, ron_100_ohm = 526.71, ron_110_ohm = 424.82, ron_max_ohm = 688.37

``short_ron`` at sf_hv_hot
   r090 = 1401.6, r100 = 983.47, r110 = 756.39, ron_090_ohm = 1401.6, ron_100_ohm = 983.47, ron_110_ohm = 756.39, ron_max_ohm = 1401.6

``short_ron`` at sf_lv_cold
   r090 = 2227.1, r100 = 1101.9, r110 = 720.51, ron_090_ohm = 2227.1, ron_100_ohm = 1101.9, ron_110_ohm = 720.51, ron_max_ohm = 2227.1

``short_ron`` at ss_cold_rclow
   r090 = 1640.7, r100 = 940.89, r110 = 654.93, ron_090_ohm = 1640.7, ron_100_ohm = 940.89, ron_110_ohm = 654.93, ron_max_ohm = 1640.7

``short_ron`` at ss_hot
   r090 = 1120, r100 = 847.01, r110 = 679.68, ron_090_ohm = 1120, ron_100_ohm = 847.01, ron_110_ohm = 679.68, ron_max_ohm = 1120

``short_ron`` at ss_hv_cold
   r090 = 2216.5, r100 = 1106.8, r110 = 725.94, ron_090_ohm = 2216.5, ron_100_ohm = 1106.8, ron_110_ohm = 725.94, ron_max_ohm = 2216.5

``slice_decision`` at ff_cold
   fire1 = 1.1532e-09, fire2 = 1.1153e-08, pa = 1.5564e-09, na = 1.1545e-08, pb = 1.5449e-09, nb = 1.1525e-08, ra1 = 1.7493e-09, ra2 = 1.1733e-08, rb1 = 1.7376e-09, rb2 = 1.1712e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.40324, decision_b_ns = 0.39175, ready_a_ns = 0.19292, ready_b_ns = 0.1927

``slice_decision`` at ff_hot_rchigh
   fire1 = 1.1531e-09, fire2 = 1.1153e-08, pa = 1.5778e-09, na = 1.1567e-08, pb = 1.5652e-09, nb = 1.1547e-08, ra1 = 1.7788e-09, ra2 = 1.176e-08, rb1 = 1.7664e-09, rb2 = 1.174e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.42465, decision_b_ns = 0.4121, ready_a_ns = 0.20102, ready_b_ns = 0.20112

``slice_decision`` at ff_lv
   fire1 = 1.1529e-09, fire2 = 1.1153e-08, pa = 1.7121e-09, na = 1.1688e-08, pb = 1.7272e-09, nb = 1.168e-08, ra1 = 1.9832e-09, ra2 = 1.1946e-08, rb1 = 2.0005e-09, rb2 = 1.1938e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.5592, decision_b_ns = 0.57427, ready_a_ns = 0.27102, ready_b_ns = 0.2733

``slice_decision`` at fs_hv_hot
   fire1 = 1.1531e-09, fire2 = 1.1153e-08, pa = 1.7005e-09, na = 1.1687e-08, pb = 1.633e-09, nb = 1.1615e-08, ra1 = 1.9328e-09, ra2 = 1.1909e-08, rb1 = 1.8624e-09, rb2 = 1.1834e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.54739, decision_b_ns = 0.4799, ready_a_ns = 0.23229, ready_b_ns = 0.22939

``slice_decision`` at fs_lv_cold
   fire1 = 1.1525e-09, fire2 = 1.1152e-08, pa = 1.8846e-09, na = 1.1853e-08, pb = 1.8619e-09, nb = 1.1793e-08, ra1 = 2.2084e-09, ra2 = 1.2169e-08, rb1 = 2.1851e-09, rb2 = 1.2106e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.73216, decision_b_ns = 0.70943, ready_a_ns = 0.32378, ready_b_ns = 0.32321

``slice_decision`` at sf_hv_hot
   fire1 = 1.1531e-09, fire2 = 1.1153e-08, pa = 1.6235e-09, na = 1.1608e-08, pb = 1.6143e-09, nb = 1.1591e-08, ra1 = 1.8534e-09, ra2 = 1.1829e-08, rb1 = 1.8438e-09, rb2 = 1.1811e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.47044, decision_b_ns = 0.46124, ready_a_ns = 0.22988, ready_b_ns = 0.22946

``slice_decision`` at sf_lv_cold
   fire1 = 1.1527e-09, fire2 = 1.1153e-08, pa = 1.8467e-09, na = 1.1795e-08, pb = 1.9459e-09, nb = 1.1818e-08, ra1 = 2.203e-09, ra2 = 1.2145e-08, rb1 = 2.2967e-09, rb2 = 1.2169e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.69398, decision_b_ns = 0.79319, ready_a_ns = 0.35632, ready_b_ns = 0.35081

``slice_decision`` at ss_cold_rclow
   fire1 = 1.1525e-09, fire2 = 1.1152e-08, pa = 1.9909e-09, na = 1.1942e-08, pb = 2.0524e-09, nb = 1.1922e-08, ra1 = 2.3806e-09, ra2 = 1.2329e-08, rb1 = 2.4375e-09, rb2 = 1.231e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.83845, decision_b_ns = 0.89996, ready_a_ns = 0.38971, ready_b_ns = 0.38789

``slice_decision`` at ss_hot
   fire1 = 1.1526e-09, fire2 = 1.1153e-08, pa = 1.9453e-09, na = 1.191e-08, pb = 1.9402e-09, nb = 1.1876e-08, ra1 = 2.3228e-09, ra2 = 1.2274e-08, rb1 = 2.3177e-09, rb2 = 1.2239e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.79266, decision_b_ns = 0.78756, ready_a_ns = 0.37748, ready_b_ns = 0.37748

``slice_decision`` at ss_hv_cold
   fire1 = 1.153e-09, fire2 = 1.1153e-08, pa = 1.7388e-09, na = 1.1724e-08, pb = 1.6661e-09, nb = 1.1642e-08, ra1 = 1.9963e-09, ra2 = 1.1974e-08, rb1 = 1.9202e-09, rb2 = 1.1889e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.58573, decision_b_ns = 0.51308, ready_a_ns = 0.25758, ready_b_ns = 0.25411

``slice_hold`` at ff_cold
   tau_a0_ns = 1.693, tau_a7_ns = 1.325, tau_a14_ns = 1.113, tau_b0_ns = 1.069, tau_b7_ns = 0.908, tau_b14_ns = 0.821, hold_tau_ns = 1.693

``slice_hold`` at ff_hot_rchigh
   tau_a0_ns = 2.085, tau_a7_ns = 1.756, tau_a14_ns = 1.537, tau_b0_ns = 1.491, tau_b7_ns = 1.306, tau_b14_ns = 1.188, hold_tau_ns = 2.085

``slice_hold`` at ff_lv
   tau_a0_ns = 1.805, tau_a7_ns = 1.506, tau_a14_ns = 1.328, tau_b0_ns = 1.294, tau_b7_ns = 1.127, tau_b14_ns = 1.036, hold_tau_ns = 1.805

``slice_hold`` at fs_hv_hot
   tau_a0_ns = 1.925, tau_a7_ns = 1.641, tau_a14_ns = 1.437, tau_b0_ns = 1.4, tau_b7_ns = 1.231, tau_b14_ns = 1.132, hold_tau_ns = 1.925

``slice_hold`` at fs_lv_cold
   tau_a0_ns = 1.758, tau_a7_ns = 1.399, tau_a14_ns = 1.187, tau_b0_ns = 1.147, tau_b7_ns = 0.972, tau_b14_ns = 0.873, hold_tau_ns = 1.758

``slice_hold`` at sf_hv_hot
   tau_a0_ns = 2.942, tau_a7_ns = 2.289, tau_a14_ns = 1.922, tau_b0_ns = 1.845, tau_b7_ns = 1.564, tau_b14_ns = 1.405, hold_tau_ns = 2.942

``slice_hold`` at sf_lv_cold
   tau_a0_ns = 4.114, tau_a7_ns = 2.582, tau_a14_ns = 1.896, tau_b0_ns = 1.769, tau_b7_ns = 1.402, tau_b14_ns = 1.198, hold_tau_ns = 4.114

``slice_hold`` at ss_cold_rclow
   tau_a0_ns = 3.146, tau_a7_ns = 2.136, tau_a14_ns = 1.63, tau_b0_ns = 1.54, tau_b7_ns = 1.237, tau_b14_ns = 1.074, hold_tau_ns = 3.146

``slice_hold`` at ss_hot
   tau_a0_ns = 3.01, tau_a7_ns = 2.394, tau_a14_ns = 2.033, tau_b0_ns = 1.96, tau_b7_ns = 1.666, tau_b14_ns = 1.497, hold_tau_ns = 3.01

``slice_hold`` at ss_hv_cold
   tau_a0_ns = 3.687, tau_a7_ns = 2.479, tau_a14_ns = 1.902, tau_b0_ns = 1.79, tau_b7_ns = 1.435, tau_b14_ns = 1.252, hold_tau_ns = 3.687

``trim`` at ff_cold
   estimate_scale_a = 0.9908, estimate_scale_b = 0.9652, estimate_error_mv = 0.104, step_a_mv = 1.8852, step_b_mv = 1.8042, range_mv = 62.957, fine_step_min_mv = 1.6874, fine_step_max_mv = 2.0232, overlap_mv = 5.7771

``trim`` at ff_lv
   estimate_scale_a = 0.9609, estimate_scale_b = 0.9826, estimate_error_mv = 0.271, step_a_mv = 1.8098, step_b_mv = 1.7303, range_mv = 60.381, fine_step_min_mv = 1.5132, fine_step_max_mv = 1.9733, overlap_mv = 4.9779

``trim`` at fs_hv_hot
   estimate_scale_a = 0.9945, estimate_scale_b = 0.9627, estimate_error_mv = 0.14, step_a_mv = 2.0288, step_b_mv = 1.6894, range_mv = 58.901, fine_step_min_mv = 1.5574, fine_step_max_mv = 2.212, overlap_mv = 5.3327

``trim`` at fs_lv_cold
   estimate_scale_a = 0.9888, estimate_scale_b = 0.9702, estimate_error_mv = 0.142, step_a_mv = 2.4671, step_b_mv = 1.848, range_mv = 64.416, fine_step_min_mv = 1.7639, fine_step_max_mv = 2.7374, overlap_mv = 5.7561

``trim`` at sf_hv_hot
   estimate_scale_a = 0.9674, estimate_scale_b = 0.9753, estimate_error_mv = 0.097, step_a_mv = 1.7392, step_b_mv = 1.6937, range_mv = 59.14, fine_step_min_mv = 1.6255, fine_step_max_mv = 1.8358, overlap_mv = 5.4016

``trim`` at sf_lv_cold
   estimate_scale_a = 0.9683, estimate_scale_b = 0.9616, estimate_error_mv = 0.194, step_a_mv = 1.9146, step_b_mv = 1.8537, range_mv = 64.661, fine_step_min_mv = 1.4381, fine_step_max_mv = 2.1493, overlap_mv = 5.4177

``trim`` at ss_cold_rclow
   estimate_scale_a = 0.9789, estimate_scale_b = 0.9722, estimate_error_mv = 0.102, step_a_mv = 2.1857, step_b_mv = 1.8031, range_mv = 62.937, fine_step_min_mv = 1.761, fine_step_max_mv = 2.4129, overlap_mv = 5.7456

``trim`` at ss_hot
   estimate_scale_a = 0.9617, estimate_scale_b = 0.9662, estimate_error_mv = 0.057, step_a_mv = 1.9479, step_b_mv = 1.6756, range_mv = 58.495, fine_step_min_mv = 1.6355, fine_step_max_mv = 2.0862, overlap_mv = 5.2454

``trim`` at ss_hv_cold
   estimate_scale_a = 1.0046, estimate_scale_b = 0.979, estimate_error_mv = 0.442, step_a_mv = 2.1115, step_b_mv = 1.7759, range_mv = 61.367, fine_step_min_mv = 1.7097, fine_step_max_mv = 2.3016, overlap_mv = 5.6366

Runs that failed
----------------

``trim`` at ff_hot_rchigh
   the command of bench trim had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/spec/trim/ff_hot_rchigh/command.log

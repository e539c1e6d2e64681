Crossings
=========

The locked corners put slow process at low supply and cold, and fast process at high supply and hot. The crossings below are the other ends of the specification's supply (1.62 to 1.98 V), temperature (-40 to 85 C) and passive ranges. They are run outside CI on the schematic, and every figure is kept, failures too.

This file is written by ``doc/crossings.py`` from the run ``make crossings CROSSING_BENCHES="sample_ron cdac_settle short_ron clkgen_order decap_ring slice_decision slice_hold ladder_loop trim convert"`` of 2026-12-20.

Corners: ss_hot, ss_hv_cold, ff_cold, ff_lv, sf_lv_cold, fs_lv_cold, sf_hv_hot, fs_hv_hot, ss_cold_rclow, ff_hot_rchigh.

Benches: sample_ron, cdac_settle, short_ron, clkgen_order, decap_ring, slice_decision, slice_hold, ladder_loop, trim, convert.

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
   * - largest \|code - ideal code\| over a 40 MS/s record, whole converter on transistors
     - at most 1
     - 1
     - LSB
     - ss_hot
     - 0
     - 1
     - met on the schematic
   * - largest \|code - ideal code\| over a 40 MS/s record at every corner, whole converter on transistors
     - at most 1
     - 1
     - LSB
     - ss_hot
     - 0
     - 1
     - met on the schematic
   * - smaller of the positive and negative trim reach at the comparator input, worst decision common mode
     - at least 50
     - 64.359
     - mV
     - fs_hv_hot
     - 64.359
     - 77.202
     - met on the schematic
   * - smallest fine step, signed in the trim direction, so a reversal fails
     - at least 0.8
     - 1.7409
     - mV
     - fs_hv_hot
     - 1.7409
     - 2.2582
     - met on the schematic
   * - largest fine step
     - at most 3
     - 2.6316
     - mV
     - ss_cold_rclow
     - 2.1511
     - 2.6316
     - met on the schematic
   * - least overlap between the top fine code of one coarse code and the bottom of the next; negative is a gap
     - at least 0
     - 4.8514
     - mV
     - fs_hv_hot
     - 4.8514
     - 7.2896
     - met on the schematic
   * - phase margin of the ladder's reference loop, with the string, its tap capacitors and the slices' tap switches as its load
     - at least 60
     - 67.582
     - deg
     - ff_cold
     - 67.582
     - 75.037
     - met on the schematic

Printed figures
---------------

``cdac_settle`` at ff_cold
   tsw1 = 3.8531e-08, tsw2 = 4.0223e-08, vd1 = -0.097115, ts1 = 3.8714e-08, vd2 = 0.10054, ts2 = 4.041e-08, vb0 = 5.3226e-05, vb1 = 0.80026, vt0 = 0.72254, vt1 = 1.1177, vtpmax = 1.1402, vtpmin = 1.017, vtnmax = 1.1184, vtnmin = 0.71759, iref = 6.5568e-05, idd = 3.9541e-05, cu_ff = 27.843, cp_ff = 77.802, cp_cu = 2.7943, gain = 0.98774, settle1_ns = 0.18284, settle2_ns = 0.18706, vtp_max = 1.1402, vtp_min = 1.0171, vtn_max = 1.1184, vtn_min = 0.71759, vref_uw = 52.454, vdd_uw = 78.29

``cdac_settle`` at ff_hot_rchigh
   tsw1 = 3.8517e-08, tsw2 = 4.0207e-08, vd1 = -0.10184, ts1 = 3.872e-08, vd2 = 0.10006, ts2 = 4.0497e-08, vb0 = -0.00041038, vb1 = 0.80363, vt0 = 0.73086, vt1 = 1.1327, vtpmax = 1.1677, vtpmin = 1.0268, vtnmax = 1.133, vtnmin = 0.72595, iref = 7.8824e-05, idd = 4.6588e-05, cu_ff = 38.314, cp_ff = 77.551, cp_cu = 2.0241, gain = 0.99962, settle1_ns = 0.20308, settle2_ns = 0.28961, vtp_max = 1.1677, vtp_min = 1.0268, vtn_max = 1.133, vtn_min = 0.72595, vref_uw = 63.06, vdd_uw = 92.243

``cdac_settle`` at ff_lv
   tsw1 = 3.8533e-08, tsw2 = 4.0222e-08, vd1 = -0.097186, ts1 = 3.8802e-08, vd2 = 0.10109, ts2 = 4.055e-08, vb0 = -0.00028169, vb1 = 0.80077, vt0 = 0.73294, vt1 = 1.1286, vtpmax = 1.1554, vtpmin = 1.0276, vtnmax = 1.1292, vtnmin = 0.72783, iref = 6.1265e-05, idd = 3.4131e-05, cu_ff = 27.843, cp_ff = 77.674, cp_cu = 2.7897, gain = 0.98781, settle1_ns = 0.26901, settle2_ns = 0.32799, vtp_max = 1.1554, vtp_min = 1.0276, vtn_max = 1.1292, vtn_min = 0.72783, vref_uw = 49.012, vdd_uw = 55.292

``cdac_settle`` at fs_hv_hot
   tsw1 = 3.8514e-08, tsw2 = 4.0204e-08, vd1 = -0.10028, ts1 = 3.8751e-08, vd2 = 0.10068, ts2 = 4.0504e-08, vb0 = -0.00043273, vb1 = 0.80304, vt0 = 0.72904, vt1 = 1.129, vtpmax = 1.1573, vtpmin = 1.0243, vtnmax = 1.1293, vtnmin = 0.72494, iref = 7.1209e-05, idd = 4.281e-05, cu_ff = 32.805, cp_ff = 74.838, cp_cu = 2.2813, gain = 0.99562, settle1_ns = 0.23671, settle2_ns = 0.29989, vtp_max = 1.1573, vtp_min = 1.0243, vtn_max = 1.1293, vtn_min = 0.72494, vref_uw = 56.967, vdd_uw = 84.764

``cdac_settle`` at fs_lv_cold
   tsw1 = 3.8564e-08, tsw2 = 4.0251e-08, vd1 = -0.10037, ts1 = 3.8923e-08, vd2 = 0.10091, ts2 = 4.0592e-08, vb0 = -0.0002611, vb1 = 0.8036, vt0 = 0.73366, vt1 = 1.1339, vtpmax = 1.1549, vtpmin = 1.0276, vtnmax = 1.1424, vtnmin = 0.72778, iref = 7.503e-05, idd = 2.9917e-05, cu_ff = 32.805, cp_ff = 74.751, cp_cu = 2.2786, gain = 0.99567, settle1_ns = 0.35878, settle2_ns = 0.34133, vtp_max = 1.1549, vtp_min = 1.0276, vtn_max = 1.1424, vtn_min = 0.72778, vref_uw = 60.024, vdd_uw = 48.465

``cdac_settle`` at sf_hv_hot
   tsw1 = 3.8537e-08, tsw2 = 4.0227e-08, vd1 = -0.10003, ts1 = 3.8762e-08, vd2 = 0.10088, ts2 = 4.0514e-08, vb0 = -0.00018231, vb1 = 0.80283, vt0 = 0.72867, vt1 = 1.1288, vtpmax = 1.1572, vtpmin = 1.024, vtnmax = 1.1291, vtnmin = 0.72369, iref = 7.1659e-05, idd = 4.1198e-05, cu_ff = 32.805, cp_ff = 73.009, cp_cu = 2.2256, gain = 0.99649, settle1_ns = 0.22536, settle2_ns = 0.28712, vtp_max = 1.1572, vtp_min = 1.024, vtn_max = 1.1291, vtn_min = 0.72369, vref_uw = 57.328, vdd_uw = 81.571

``cdac_settle`` at sf_lv_cold
   tsw1 = 3.8593e-08, tsw2 = 4.0281e-08, vd1 = -0.10019, ts1 = 3.8911e-08, vd2 = 0.10101, ts2 = 4.0609e-08, vb0 = -0.00015006, vb1 = 0.8033, vt0 = 0.73318, vt1 = 1.1334, vtpmax = 1.1499, vtpmin = 1.0273, vtnmax = 1.1334, vtnmin = 0.72633, iref = 6.9399e-05, idd = 2.9666e-05, cu_ff = 32.805, cp_ff = 73.32, cp_cu = 2.235, gain = 0.99634, settle1_ns = 0.31779, settle2_ns = 0.32706, vtp_max = 1.1499, vtp_min = 1.0273, vtn_max = 1.1334, vtn_min = 0.72633, vref_uw = 55.52, vdd_uw = 48.059

``cdac_settle`` at ss_cold_rclow
   tsw1 = 3.8594e-08, tsw2 = 4.0282e-08, vd1 = -0.097001, ts1 = 3.894e-08, vd2 = 0.10127, ts2 = 4.0657e-08, vb0 = -0.00011753, vb1 = 0.80073, vt0 = 0.73311, vt1 = 1.1285, vtpmax = 1.1485, vtpmin = 1.0259, vtnmax = 1.1336, vtnmin = 0.72612, iref = 6.8264e-05, idd = 2.9494e-05, cu_ff = 27.843, cp_ff = 78.203, cp_cu = 2.8087, gain = 0.98752, settle1_ns = 0.34633, settle2_ns = 0.37519, vtp_max = 1.1485, vtp_min = 1.0259, vtn_max = 1.1336, vtn_min = 0.72612, vref_uw = 54.611, vdd_uw = 47.78

``cdac_settle`` at ss_hot
   tsw1 = 3.8564e-08, tsw2 = 4.025e-08, vd1 = -0.10114, ts1 = 3.8922e-08, vd2 = 0.099998, ts2 = 4.0692e-08, vb0 = -0.0007838, vb1 = 0.80251, vt0 = 0.73667, vt1 = 1.1369, vtpmax = 1.1663, vtpmin = 1.031, vtnmax = 1.1383, vtnmin = 0.73009, iref = 7.679e-05, idd = 3.1152e-05, cu_ff = 38.314, cp_ff = 85.46, cp_cu = 2.2305, gain = 0.99641, settle1_ns = 0.35771, settle2_ns = 0.44199, vtp_max = 1.1663, vtp_min = 1.031, vtn_max = 1.1383, vtn_min = 0.73009, vref_uw = 61.432, vdd_uw = 50.467

``cdac_settle`` at ss_hv_cold
   tsw1 = 3.8556e-08, tsw2 = 4.0244e-08, vd1 = -0.10166, ts1 = 3.8797e-08, vd2 = 0.099565, ts2 = 4.0524e-08, vb0 = -0.00022797, vb1 = 0.80286, vt0 = 0.73156, vt1 = 1.1323, vtpmax = 1.1612, vtpmin = 1.0256, vtnmax = 1.1331, vtnmin = 0.72497, iref = 9.8754e-05, idd = 3.8665e-05, cu_ff = 38.314, cp_ff = 81.615, cp_cu = 2.1302, gain = 0.99797, settle1_ns = 0.2404, settle2_ns = 0.27992, vtp_max = 1.1612, vtp_min = 1.0256, vtn_max = 1.1332, vtn_min = 0.72497, vref_uw = 79.003, vdd_uw = 76.556

``clkgen_order`` at ff_cold
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8278e-08, t_conv_rise = 3.8606e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0747e-08, t_conv_fall = 5.0929e-08, t_trk_rise = 5.1112e-08, t_conv_r = 9.9058e-11, t_conv_f = 8.4003e-11, t_ckreg_r = 8.3995e-11, t_trk_f = 6.2643e-11, i_board = -2.5489e-05, clkgen_trk_fall_ps = 127.65, clkgen_conv_after_trk_ps = 328, clkgen_conv_rise_ps = 455.65, clkgen_ckreg_rise_ps = 96.46, clkgen_conv_after_ckreg_ps = 182.42, clkgen_trk_after_conv_ps = 182.32, clkgen_conv_fall_ps = 278.88, clkgen_conv_edge_ps = 99.058, clkgen_ckreg_edge_ps = 83.995, clkgen_trk_edge_ps = 62.643, clkgen_bench_power_uw = 50.468, clkgen_order_ok = 1

``clkgen_order`` at ff_hot_rchigh
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8272e-08, t_conv_rise = 3.8633e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0754e-08, t_conv_fall = 5.0944e-08, t_trk_rise = 5.1128e-08, t_conv_r = 1.1171e-10, t_conv_f = 9.8886e-11, t_ckreg_r = 8.9052e-11, t_trk_f = 7.6543e-11, i_board = -3.0081e-05, clkgen_trk_fall_ps = 122, clkgen_conv_after_trk_ps = 360.91, clkgen_conv_rise_ps = 482.91, clkgen_ckreg_rise_ps = 103.7, clkgen_conv_after_ckreg_ps = 189.64, clkgen_trk_after_conv_ps = 184.1, clkgen_conv_fall_ps = 293.34, clkgen_conv_edge_ps = 111.71, clkgen_ckreg_edge_ps = 89.052, clkgen_trk_edge_ps = 76.543, clkgen_bench_power_uw = 59.56, clkgen_order_ok = 1

``clkgen_order`` at ff_lv
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8305e-08, t_conv_rise = 3.8794e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0788e-08, t_conv_fall = 5.1036e-08, t_trk_rise = 5.1276e-08, t_conv_r = 1.3902e-10, t_conv_f = 1.1677e-10, t_ckreg_r = 1.0639e-10, t_trk_f = 8.8575e-11, i_board = -2.201e-05, clkgen_trk_fall_ps = 154.7, clkgen_conv_after_trk_ps = 488.83, clkgen_conv_rise_ps = 643.53, clkgen_ckreg_rise_ps = 138.07, clkgen_conv_after_ckreg_ps = 247.68, clkgen_trk_after_conv_ps = 239.9, clkgen_conv_fall_ps = 385.75, clkgen_conv_edge_ps = 139.01, clkgen_ckreg_edge_ps = 106.39, clkgen_trk_edge_ps = 88.575, clkgen_bench_power_uw = 35.656, clkgen_order_ok = 1

``clkgen_order`` at fs_hv_hot
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8282e-08, t_conv_rise = 3.8697e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.077e-08, t_conv_fall = 5.0989e-08, t_trk_rise = 5.1198e-08, t_conv_r = 1.1691e-10, t_conv_f = 1.0613e-10, t_ckreg_r = 8.8308e-11, t_trk_f = 8.6346e-11, i_board = -2.8031e-05, clkgen_trk_fall_ps = 131.92, clkgen_conv_after_trk_ps = 414.48, clkgen_conv_rise_ps = 546.4, clkgen_ckreg_rise_ps = 119.72, clkgen_conv_after_ckreg_ps = 218.43, clkgen_trk_after_conv_ps = 209.18, clkgen_conv_fall_ps = 338.15, clkgen_conv_edge_ps = 116.91, clkgen_ckreg_edge_ps = 88.308, clkgen_trk_edge_ps = 86.346, clkgen_bench_power_uw = 55.501, clkgen_order_ok = 1

``clkgen_order`` at fs_lv_cold
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8335e-08, t_conv_rise = 3.889e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0814e-08, t_conv_fall = 5.1107e-08, t_trk_rise = 5.1402e-08, t_conv_r = 1.3751e-10, t_conv_f = 1.1057e-10, t_ckreg_r = 1.0724e-10, t_trk_f = 7.9657e-11, i_board = -1.9674e-05, clkgen_trk_fall_ps = 184.57, clkgen_conv_after_trk_ps = 555.42, clkgen_conv_rise_ps = 739.99, clkgen_ckreg_rise_ps = 163.87, clkgen_conv_after_ckreg_ps = 293.27, clkgen_trk_after_conv_ps = 294.38, clkgen_conv_fall_ps = 457.14, clkgen_conv_edge_ps = 137.5, clkgen_ckreg_edge_ps = 107.24, clkgen_trk_edge_ps = 79.657, clkgen_bench_power_uw = 31.872, clkgen_order_ok = 1

``clkgen_order`` at sf_hv_hot
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8294e-08, t_conv_rise = 3.8717e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0763e-08, t_conv_fall = 5.0977e-08, t_trk_rise = 5.12e-08, t_conv_r = 1.2566e-10, t_conv_f = 1.0674e-10, t_ckreg_r = 1.0162e-10, t_trk_f = 8.0691e-11, i_board = -2.7012e-05, clkgen_trk_fall_ps = 143.4, clkgen_conv_after_trk_ps = 423.27, clkgen_conv_rise_ps = 566.67, clkgen_ckreg_rise_ps = 112.13, clkgen_conv_after_ckreg_ps = 214.58, clkgen_trk_after_conv_ps = 222.4, clkgen_conv_fall_ps = 326.71, clkgen_conv_edge_ps = 125.66, clkgen_ckreg_edge_ps = 101.62, clkgen_trk_edge_ps = 80.691, clkgen_bench_power_uw = 53.484, clkgen_order_ok = 1

``clkgen_order`` at sf_lv_cold
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8354e-08, t_conv_rise = 3.8986e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0817e-08, t_conv_fall = 5.1135e-08, t_trk_rise = 5.1479e-08, t_conv_r = 1.7128e-10, t_conv_f = 1.1873e-10, t_ckreg_r = 1.4635e-10, t_trk_f = 7.2336e-11, i_board = -1.9248e-05, clkgen_trk_fall_ps = 203.7, clkgen_conv_after_trk_ps = 631.82, clkgen_conv_rise_ps = 835.52, clkgen_ckreg_rise_ps = 166.49, clkgen_conv_after_ckreg_ps = 318.36, clkgen_trk_after_conv_ps = 344.1, clkgen_conv_fall_ps = 484.85, clkgen_conv_edge_ps = 171.28, clkgen_ckreg_edge_ps = 146.35, clkgen_trk_edge_ps = 72.336, clkgen_bench_power_uw = 31.181, clkgen_order_ok = 1

``clkgen_order`` at ss_cold_rclow
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8365e-08, t_conv_rise = 3.9063e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0837e-08, t_conv_fall = 5.12e-08, t_trk_rise = 5.1579e-08, t_conv_r = 1.7376e-10, t_conv_f = 1.2362e-10, t_ckreg_r = 1.4227e-10, t_trk_f = 8.1199e-11, i_board = -1.9447e-05, clkgen_trk_fall_ps = 214.72, clkgen_conv_after_trk_ps = 697.98, clkgen_conv_rise_ps = 912.7, clkgen_ckreg_rise_ps = 186.64, clkgen_conv_after_ckreg_ps = 363.43, clkgen_trk_after_conv_ps = 378.8, clkgen_conv_fall_ps = 550.07, clkgen_conv_edge_ps = 173.76, clkgen_ckreg_edge_ps = 142.27, clkgen_trk_edge_ps = 81.199, clkgen_bench_power_uw = 31.505, clkgen_order_ok = 1

``clkgen_order`` at ss_hot
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8349e-08, t_conv_rise = 3.9031e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0827e-08, t_conv_fall = 5.1171e-08, t_trk_rise = 5.152e-08, t_conv_r = 1.7049e-10, t_conv_f = 1.4127e-10, t_ckreg_r = 1.2732e-10, t_trk_f = 1.0679e-10, i_board = -2.0453e-05, clkgen_trk_fall_ps = 198.29, clkgen_conv_after_trk_ps = 682.61, clkgen_conv_rise_ps = 880.9, clkgen_ckreg_rise_ps = 176.22, clkgen_conv_after_ckreg_ps = 343.97, clkgen_trk_after_conv_ps = 349.73, clkgen_conv_fall_ps = 520.19, clkgen_conv_edge_ps = 170.49, clkgen_ckreg_edge_ps = 127.32, clkgen_trk_edge_ps = 106.79, clkgen_bench_power_uw = 33.135, clkgen_order_ok = 1

``clkgen_order`` at ss_hv_cold
   t_clk_fall = 3.815e-08, t_trk_fall = 3.8311e-08, t_conv_rise = 3.8753e-08, t_clk_rise = 5.065e-08, t_ckreg_rise = 5.0777e-08, t_conv_fall = 5.1018e-08, t_trk_rise = 5.1267e-08, t_conv_r = 1.2012e-10, t_conv_f = 9.7534e-11, t_ckreg_r = 9.9458e-11, t_trk_f = 6.8535e-11, i_board = -2.4359e-05, clkgen_trk_fall_ps = 160.49, clkgen_conv_after_trk_ps = 441.98, clkgen_conv_rise_ps = 602.47, clkgen_ckreg_rise_ps = 126.18, clkgen_conv_after_ckreg_ps = 241.24, clkgen_trk_after_conv_ps = 249.56, clkgen_conv_fall_ps = 367.42, clkgen_conv_edge_ps = 120.12, clkgen_ckreg_edge_ps = 99.458, clkgen_trk_edge_ps = 68.535, clkgen_bench_power_uw = 48.23, clkgen_order_ok = 1

``convert`` at ff_cold
   max_error_lsb = 1

``convert`` at ff_hot_rchigh
   max_error_lsb = 1

``convert`` at ff_lv
   max_error_lsb = 0

``convert`` at fs_hv_hot
   max_error_lsb = 1

``convert`` at fs_lv_cold
   max_error_lsb = 0

``convert`` at sf_hv_hot
   max_error_lsb = 1

``convert`` at sf_lv_cold
   max_error_lsb = 0

``convert`` at ss_cold_rclow
   max_error_lsb = 0

``convert`` at ss_hot
   max_error_lsb = 1

``convert`` at ss_hv_cold
   max_error_lsb = 1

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
   top_v = 1.3504, sense_v = 0.80023, gate_v = 0.86861, supply_ua = 21.322, dc_gain_db = 61.356, unity_gain_hz = 58756, tphase = -112.42, phase_margin_deg = 67.582

``ladder_loop`` at ff_hot_rchigh
   top_v = 1.3509, sense_v = 0.80054, gate_v = 1.1206, supply_ua = 19.668, dc_gain_db = 59.575, unity_gain_hz = 31292, tphase = -111.38, phase_margin_deg = 68.618

``ladder_loop`` at ff_lv
   top_v = 1.3506, sense_v = 0.80034, gate_v = 0.73744, supply_ua = 22.135, dc_gain_db = 57.669, unity_gain_hz = 39706, tphase = -106.72, phase_margin_deg = 73.284

``ladder_loop`` at fs_hv_hot
   top_v = 1.3507, sense_v = 0.80043, gate_v = 1.1418, supply_ua = 19.987, dc_gain_db = 59.658, unity_gain_hz = 34644, tphase = -108.62, phase_margin_deg = 71.375

``ladder_loop`` at fs_lv_cold
   top_v = 1.3499, sense_v = 0.79994, gate_v = 0.54454, supply_ua = 18.065, dc_gain_db = 59.258, unity_gain_hz = 30342, tphase = -105.04, phase_margin_deg = 74.965

``ladder_loop`` at sf_hv_hot
   top_v = 1.3508, sense_v = 0.80045, gate_v = 1.0447, supply_ua = 18.465, dc_gain_db = 59.657, unity_gain_hz = 40610, tphase = -111.69, phase_margin_deg = 68.311

``ladder_loop`` at sf_lv_cold
   top_v = 1.3498, sense_v = 0.79991, gate_v = 0.44773, supply_ua = 18.196, dc_gain_db = 56.287, unity_gain_hz = 36809, tphase = -108.1, phase_margin_deg = 71.904

``ladder_loop`` at ss_cold_rclow
   top_v = 1.3497, sense_v = 0.79983, gate_v = 0.47205, supply_ua = 21.251, dc_gain_db = 58.486, unity_gain_hz = 40720, tphase = -105.34, phase_margin_deg = 74.662

``ladder_loop`` at ss_hot
   top_v = 1.3502, sense_v = 0.80014, gate_v = 0.71994, supply_ua = 15.933, dc_gain_db = 57.589, unity_gain_hz = 22250, tphase = -104.96, phase_margin_deg = 75.037

``ladder_loop`` at ss_hv_cold
   top_v = 1.3501, sense_v = 0.80006, gate_v = 0.84893, supply_ua = 16.721, dc_gain_db = 61.302, unity_gain_hz = 33014, tphase = -110.16, phase_margin_deg = 69.839

``sample_ron`` at ff_cold
   trkon = 2.81e-08, trkoff = 4.0027e-07, tup = 4.131e-07..4.881e-07, ron050 = 23.897, ron090 = 24.592, ron130 = 24.684, ronmax = 24.684, ronmin = 23.897, boost = 1.6038, margin_trkn = -0.065755, margin_trkp = -0.065203, margin_trk2n = -0.029635, margin_trk2p = -0.02918, margin_trk4n = -0.029195, margin_trk4p = -0.029195, margin_trk3n = -0.028439, margin_trk3p = -0.028013, margin_swp = 0.36418, margin_inp = 0.36651, margin_cbp = -0.029635, margin_cep = -0.0073419, margin_cpp = -0.029492, margin_ctp = -0.0084908, margin_topp = -0.0033529, margin_zupp = -0.0036895, margin_zdnp = -0.0033529, margin_zkp = -0.018215, margin_zlp = -0.0064083, margin_gcp = -0.0084908

``sample_ron`` at ff_hot_rchigh
   trkon = 2.8115e-08, trkoff = 4.0026e-07, tup = 4.1312e-07..4.8812e-07, ron050 = 46.633, ron090 = 48.446, ron130 = 48.89, ronmax = 48.89, ronmin = 46.633, boost = 1.6169, margin_trkn = -0.058743, margin_trkp = -0.057675, margin_trk2n = -0.026676, margin_trk2p = -0.025966, margin_trk4n = -0.023031, margin_trk4p = -0.023031, margin_trk3n = -0.021208, margin_trk3p = -0.020617, margin_swp = 0.33713, margin_inp = 0.34215, margin_cbp = -0.026676, margin_cep = -0.0077304, margin_cpp = -0.026582, margin_ctp = -0.011388, margin_topp = -0.010431, margin_zupp = -0.011388, margin_zdnp = -0.010431, margin_zkp = -0.01545, margin_zlp = -0.0073133, margin_gcp = -0.0057666

``sample_ron`` at ff_lv
   trkon = 2.8265e-08, trkoff = 4.0029e-07, tup = 4.1326e-07..4.8826e-07, ron050 = 56.813, ron090 = 59.172, ron130 = 60.446, ronmax = 60.446, ronmin = 56.813, boost = 1.33, margin_trkn = -0.05916, margin_trkp = -0.05851, margin_trk2n = -0.026625, margin_trk2p = -0.026015, margin_trk4n = -0.026403, margin_trk4p = -0.026403, margin_trk3n = -0.025174, margin_trk3p = -0.024876, margin_swp = 0.26147, margin_inp = 0.26848, margin_cbp = -0.026625, margin_cep = -0.0068862, margin_cpp = -0.026444, margin_ctp = -0.0090424, margin_topp = -0.0088766, margin_zupp = -0.0090424, margin_zdnp = -0.0088766, margin_zkp = -0.038708, margin_zlp = -0.0059444, margin_gcp = -0.0055088

``sample_ron`` at fs_hv_hot
   trkon = 2.819e-08, trkoff = 4.0027e-07, tup = 4.1319e-07..4.8819e-07, ron050 = 50.17, ron090 = 52.018, ron130 = 52.495, ronmax = 52.495, ronmin = 50.17, boost = 1.612, margin_trkn = -0.066651, margin_trkp = -0.065699, margin_trk2n = -0.03014, margin_trk2p = -0.029479, margin_trk4n = -0.030195, margin_trk4p = -0.030195, margin_trk3n = -0.028311, margin_trk3p = -0.027896, margin_swp = 0.33922, margin_inp = 0.33922, margin_cbp = -0.03014, margin_cep = -0.0095133, margin_cpp = -0.030132, margin_ctp = -0.0092646, margin_topp = -0.0096678, margin_zupp = -0.0096678, margin_zdnp = -0.0096678, margin_zkp = -0.043474, margin_zlp = -0.0089003, margin_gcp = -0.0057813

``sample_ron`` at fs_lv_cold
   trkon = 2.84e-08, trkoff = 4.0032e-07, tup = 4.134e-07..4.884e-07, ron050 = 40.934, ron090 = 42.403, ron130 = 42.678, ronmax = 42.678, ronmin = 40.934, boost = 1.3627, margin_trkn = -0.079225, margin_trkp = -0.078338, margin_trk2n = -0.033959, margin_trk2p = -0.034104, margin_trk4n = -0.033583, margin_trk4p = -0.033583, margin_trk3n = -0.033366, margin_trk3p = -0.033196, margin_swp = 0.24205, margin_inp = 0.24205, margin_cbp = -0.033972, margin_cep = -0.0087158, margin_cpp = -0.034104, margin_ctp = -0.0064303, margin_topp = -0.0058902, margin_zupp = -0.0061272, margin_zdnp = -0.0058902, margin_zkp = -0.0418, margin_zlp = -0.0079967, margin_gcp = -0.0064303

``sample_ron`` at sf_hv_hot
   trkon = 2.8185e-08, trkoff = 4.0028e-07, tup = 4.1319e-07..4.8819e-07, ron050 = 45.979, ron090 = 47.448, ron130 = 47.611, ronmax = 47.611, ronmin = 45.979, boost = 1.6179, margin_trkn = -0.06188, margin_trkp = -0.060926, margin_trk2n = -0.026918, margin_trk2p = -0.026942, margin_trk4n = -0.024389, margin_trk4p = -0.024389, margin_trk3n = -0.022541, margin_trk3p = -0.022082, margin_swp = 0.34497, margin_inp = 0.35135, margin_cbp = -0.026975, margin_cep = -0.00796, margin_cpp = -0.026975, margin_ctp = -0.0072007, margin_topp = -0.00669, margin_zupp = -0.00669, margin_zdnp = -0.00669, margin_zkp = -0.017237, margin_zlp = -0.0075213, margin_gcp = -0.0072007

``sample_ron`` at sf_lv_cold
   trkon = 2.8463e-08, trkoff = 4.0034e-07, tup = 4.1346e-07..4.8846e-07, ron050 = 36.651, ron090 = 37.919, ron130 = 38.133, ronmax = 38.133, ronmin = 36.651, boost = 1.3625, margin_trkn = -0.074271, margin_trkp = -0.073441, margin_trk2n = -0.03247, margin_trk2p = -0.037844, margin_trk4n = -0.027291, margin_trk4p = -0.02708, margin_trk3n = -0.027291, margin_trk3p = -0.02712, margin_swp = 0.24351, margin_inp = 0.24925, margin_cbp = -0.028197, margin_cep = -0.0067293, margin_cpp = -0.037844, margin_ctp = -0.0080605, margin_topp = -0.0028772, margin_zupp = -0.0031929, margin_zdnp = -0.0028772, margin_zkp = -0.016444, margin_zlp = -0.006294, margin_gcp = -0.0080605

``sample_ron`` at ss_cold_rclow
   trkon = 2.8576e-08, trkoff = 4.0035e-07, tup = 4.1358e-07..4.8858e-07, ron050 = 47.349, ron090 = 48.995, ron130 = 49.399, ronmax = 49.399, ronmin = 47.349, boost = 1.3463, margin_trkn = -0.082858, margin_trkp = -0.081942, margin_trk2n = -0.034653, margin_trk2p = -0.038987, margin_trk4n = -0.034831, margin_trk4p = -0.034831, margin_trk3n = -0.034596, margin_trk3p = -0.034536, margin_swp = 0.25606, margin_inp = 0.26223, margin_cbp = -0.031494, margin_cep = -0.0068967, margin_cpp = -0.038987, margin_ctp = -0.0076398, margin_topp = -0.0027116, margin_zupp = -0.0029804, margin_zdnp = -0.0027116, margin_zkp = -0.04019, margin_zlp = -0.0061164, margin_gcp = -0.0076398

``sample_ron`` at ss_hot
   trkon = 2.8512e-08, trkoff = 4.0033e-07, tup = 4.1351e-07..4.8851e-07, ron050 = 64.582, ron090 = 67.085, ron130 = 67.489, ronmax = 67.489, ronmin = 64.582, boost = 1.3682, margin_trkn = -0.070125, margin_trkp = -0.069279, margin_trk2n = -0.028488, margin_trk2p = -0.030714, margin_trk4n = -0.026108, margin_trk4p = -0.026108, margin_trk3n = -0.025178, margin_trk3p = -0.024941, margin_swp = 0.23127, margin_inp = 0.23355, margin_cbp = -0.028488, margin_cep = -0.0074141, margin_cpp = -0.030714, margin_ctp = -0.0084685, margin_topp = -0.0087277, margin_zupp = -0.0087277, margin_zdnp = -0.0087277, margin_zkp = -0.042334, margin_zlp = -0.0066912, margin_gcp = -0.0055407

``sample_ron`` at ss_hv_cold
   trkon = 2.8257e-08, trkoff = 4.003e-07, tup = 4.1326e-07..4.8826e-07, ron050 = 36.747, ron090 = 38.048, ron130 = 38.182, ronmax = 38.182, ronmin = 36.747, boost = 1.621, margin_trkn = -0.075323, margin_trkp = -0.074517, margin_trk2n = -0.034113, margin_trk2p = -0.037981, margin_trk4n = -0.029537, margin_trk4p = -0.029537, margin_trk3n = -0.028025, margin_trk3p = -0.028025, margin_swp = 0.34512, margin_inp = 0.34709, margin_cbp = -0.033087, margin_cep = -0.0083253, margin_cpp = -0.037981, margin_ctp = -0.0078525, margin_topp = -0.0039063, margin_zupp = -0.0042684, margin_zdnp = -0.0039063, margin_zkp = -0.032549, margin_zlp = -0.0076603, margin_gcp = -0.0078525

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
   fire1 = 1.1505e-09, fire2 = 1.115e-08, pa = 1.4622e-09, na = 1.1462e-08, pb = 1.4539e-09, nb = 1.1454e-08, ra1 = 1.73e-09, ra2 = 1.1718e-08, rb1 = 1.7221e-09, rb2 = 1.171e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.31172, decision_b_ns = 0.30377, ready_a_ns = 0.26784, ready_b_ns = 0.26812

``slice_decision`` at ff_hot_rchigh
   fire1 = 1.1505e-09, fire2 = 1.115e-08, pa = 1.4814e-09, na = 1.1479e-08, pb = 1.4685e-09, nb = 1.1466e-08, ra1 = 1.7831e-09, ra2 = 1.177e-08, rb1 = 1.7706e-09, rb2 = 1.1757e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.33096, decision_b_ns = 0.31806, ready_a_ns = 0.30163, ready_b_ns = 0.30206

``slice_decision`` at ff_lv
   fire1 = 1.1505e-09, fire2 = 1.115e-08, pa = 1.5749e-09, na = 1.1573e-08, pb = 1.5723e-09, nb = 1.1569e-08, ra1 = 2.0046e-09, ra2 = 1.199e-08, rb1 = 2.0018e-09, rb2 = 1.1986e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.42446, decision_b_ns = 0.42187, ready_a_ns = 0.42972, ready_b_ns = 0.42948

``slice_decision`` at fs_hv_hot
   fire1 = 1.1505e-09, fire2 = 1.115e-08, pa = 1.541e-09, na = 1.1541e-08, pb = 1.5121e-09, nb = 1.1513e-08, ra1 = 1.9006e-09, ra2 = 1.1884e-08, rb1 = 1.8718e-09, rb2 = 1.1855e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.39094, decision_b_ns = 0.36218, ready_a_ns = 0.35966, ready_b_ns = 0.35964

``slice_decision`` at fs_lv_cold
   fire1 = 1.1504e-09, fire2 = 1.115e-08, pa = 1.6529e-09, na = 1.1652e-08, pb = 1.6339e-09, nb = 1.1628e-08, ra1 = 2.167e-09, ra2 = 1.2148e-08, rb1 = 2.1471e-09, rb2 = 1.2123e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.50256, decision_b_ns = 0.48352, ready_a_ns = 0.51409, ready_b_ns = 0.51327

``slice_decision`` at sf_hv_hot
   fire1 = 1.1505e-09, fire2 = 1.115e-08, pa = 1.5109e-09, na = 1.1511e-08, pb = 1.4997e-09, nb = 1.15e-08, ra1 = 1.8562e-09, ra2 = 1.1843e-08, rb1 = 1.8451e-09, rb2 = 1.1832e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.36058, decision_b_ns = 0.34932, ready_a_ns = 0.34534, ready_b_ns = 0.34542

``slice_decision`` at sf_lv_cold
   fire1 = 1.1504e-09, fire2 = 1.115e-08, pa = 1.6617e-09, na = 1.1662e-08, pb = 1.6642e-09, nb = 1.1656e-08, ra1 = 2.2223e-09, ra2 = 1.2208e-08, rb1 = 2.2249e-09, rb2 = 1.2202e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.51149, decision_b_ns = 0.51383, ready_a_ns = 0.56063, ready_b_ns = 0.56068

``slice_decision`` at ss_cold_rclow
   fire1 = 1.1503e-09, fire2 = 1.115e-08, pa = 1.738e-09, na = 1.1735e-08, pb = 1.7234e-09, nb = 1.1723e-08, ra1 = 2.3761e-09, ra2 = 1.2361e-08, rb1 = 2.3618e-09, rb2 = 1.2349e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.58768, decision_b_ns = 0.57303, ready_a_ns = 0.63815, ready_b_ns = 0.63841

``slice_decision`` at ss_hot
   fire1 = 1.1504e-09, fire2 = 1.115e-08, pa = 1.7143e-09, na = 1.1711e-08, pb = 1.6999e-09, nb = 1.1694e-08, ra1 = 2.3316e-09, ra2 = 1.2307e-08, rb1 = 2.3168e-09, rb2 = 1.229e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.56394, decision_b_ns = 0.54953, ready_a_ns = 0.61732, ready_b_ns = 0.61684

``slice_decision`` at ss_hv_cold
   fire1 = 1.1505e-09, fire2 = 1.115e-08, pa = 1.5652e-09, na = 1.1563e-08, pb = 1.537e-09, nb = 1.1534e-08, ra1 = 1.9354e-09, ra2 = 1.1921e-08, rb1 = 1.9073e-09, rb2 = 1.1891e-08, swap_a = 1, swap_b = 1, decision_a_ns = 0.41476, decision_b_ns = 0.38655, ready_a_ns = 0.37018, ready_b_ns = 0.37027

``slice_hold`` at ff_cold
   tau_a0_ns = 1.173, tau_a7_ns = 0.92, tau_a14_ns = 0.762, tau_b0_ns = 0.729, tau_b7_ns = 0.631, tau_b14_ns = 0.583, hold_tau_ns = 1.173

``slice_hold`` at ff_hot_rchigh
   tau_a0_ns = 1.537, tau_a7_ns = 1.313, tau_a14_ns = 1.138, tau_b0_ns = 1.1, tau_b7_ns = 0.978, tau_b14_ns = 0.895, hold_tau_ns = 1.537

``slice_hold`` at ff_lv
   tau_a0_ns = 1.25, tau_a7_ns = 1.058, tau_a14_ns = 0.925, tau_b0_ns = 0.895, tau_b7_ns = 0.793, tau_b14_ns = 0.736, hold_tau_ns = 1.25

``slice_hold`` at fs_hv_hot
   tau_a0_ns = 1.388, tau_a7_ns = 1.19, tau_a14_ns = 1.04, tau_b0_ns = 1.009, tau_b7_ns = 0.897, tau_b14_ns = 0.835, hold_tau_ns = 1.388

``slice_hold`` at fs_lv_cold
   tau_a0_ns = 1.247, tau_a7_ns = 1.004, tau_a14_ns = 0.847, tau_b0_ns = 0.813, tau_b7_ns = 0.696, tau_b14_ns = 0.624, hold_tau_ns = 1.247

``slice_hold`` at sf_hv_hot
   tau_a0_ns = 2.098, tau_a7_ns = 1.681, tau_a14_ns = 1.401, tau_b0_ns = 1.34, tau_b7_ns = 1.155, tau_b14_ns = 1.051, hold_tau_ns = 2.098

``slice_hold`` at sf_lv_cold
   tau_a0_ns = 2.903, tau_a7_ns = 1.851, tau_a14_ns = 1.351, tau_b0_ns = 1.26, tau_b7_ns = 1.013, tau_b14_ns = 0.865, hold_tau_ns = 2.903

``slice_hold`` at ss_cold_rclow
   tau_a0_ns = 2.147, tau_a7_ns = 1.483, tau_a14_ns = 1.154, tau_b0_ns = 1.062, tau_b7_ns = 0.864, tau_b14_ns = 0.749, hold_tau_ns = 2.147

``slice_hold`` at ss_hot
   tau_a0_ns = 2.199, tau_a7_ns = 1.772, tau_a14_ns = 1.495, tau_b0_ns = 1.435, tau_b7_ns = 1.239, tau_b14_ns = 1.118, hold_tau_ns = 2.199

``slice_hold`` at ss_hv_cold
   tau_a0_ns = 2.68, tau_a7_ns = 1.842, tau_a14_ns = 1.402, tau_b0_ns = 1.315, tau_b7_ns = 1.077, tau_b14_ns = 0.93, hold_tau_ns = 2.68

``trim`` at ff_cold
   estimate_scale_a = 0.9393, estimate_scale_b = 0.9719, estimate_error_mv = 0.015, step_a_mv = 2.2153, step_b_mv = 1.9937, range_mv = 69.765, fine_step_min_mv = 1.9979, fine_step_max_mv = 2.344, overlap_mv = 6.1329

``trim`` at ff_hot_rchigh
   estimate_scale_a = 0.9359, estimate_scale_b = 0.9374, estimate_error_mv = 0.006, step_a_mv = 2.1289, step_b_mv = 1.9009, range_mv = 66.524, fine_step_min_mv = 1.9014, fine_step_max_mv = 2.2146, overlap_mv = 5.8403

``trim`` at ff_lv
   estimate_scale_a = 0.9307, estimate_scale_b = 0.9636, estimate_error_mv = 0.007, step_a_mv = 2.301, step_b_mv = 2.0134, range_mv = 70.438, fine_step_min_mv = 2.0257, fine_step_max_mv = 2.4245, overlap_mv = 6.2499

``trim`` at fs_hv_hot
   estimate_scale_a = 0.9632, estimate_scale_b = 0.9717, estimate_error_mv = 0.077, step_a_mv = 2.233, step_b_mv = 1.8417, range_mv = 64.359, fine_step_min_mv = 1.7409, fine_step_max_mv = 2.186, overlap_mv = 4.8514

``trim`` at fs_lv_cold
   estimate_scale_a = 0.9636, estimate_scale_b = 0.9855, estimate_error_mv = 0.005, step_a_mv = 2.6245, step_b_mv = 2.1043, range_mv = 73.639, fine_step_min_mv = 1.9666, fine_step_max_mv = 2.618, overlap_mv = 5.4109

``trim`` at sf_hv_hot
   estimate_scale_a = 0.9442, estimate_scale_b = 0.9585, estimate_error_mv = 0.149, step_a_mv = 2.0484, step_b_mv = 1.8617, range_mv = 64.923, fine_step_min_mv = 1.9061, fine_step_max_mv = 2.1511, overlap_mv = 5.8539

``trim`` at sf_lv_cold
   estimate_scale_a = 0.9717, estimate_scale_b = 0.9519, estimate_error_mv = 0.005, step_a_mv = 2.3828, step_b_mv = 2.206, range_mv = 77.202, fine_step_min_mv = 2.2582, fine_step_max_mv = 2.5927, overlap_mv = 7.2896

``trim`` at ss_cold_rclow
   estimate_scale_a = 0.9661, estimate_scale_b = 0.9821, estimate_error_mv = 0.008, step_a_mv = 2.6045, step_b_mv = 2.1906, range_mv = 76.661, fine_step_min_mv = 2.0887, fine_step_max_mv = 2.6316, overlap_mv = 5.9157

``trim`` at ss_hot
   estimate_scale_a = 0.962, estimate_scale_b = 0.9551, estimate_error_mv = 0.004, step_a_mv = 2.3205, step_b_mv = 1.9851, range_mv = 69.458, fine_step_min_mv = 1.89, fine_step_max_mv = 2.2854, overlap_mv = 5.4129

``trim`` at ss_hv_cold
   estimate_scale_a = 0.9933, estimate_scale_b = 0.9556, estimate_error_mv = 0.002, step_a_mv = 2.4096, step_b_mv = 2.062, range_mv = 72.16, fine_step_min_mv = 1.9614, fine_step_max_mv = 2.4016, overlap_mv = 5.5585

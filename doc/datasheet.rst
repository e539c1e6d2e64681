gauge-unrolled-sar datasheet
============================

gauge-unrolled-sar is a 6-bit, 40 MS/s loop-unrolled SAR ADC on SKY130. The input is sampled on the top plates of a binary differential CDAC by a bootstrapped switch. Six identical strong-arm slices then make one decision each, drive their own CDAC bit directly and fire the next slice through their ready output, so no SAR register sits in the conversion loop. Each slice carries a coarse and a fine calibration pair, fed through its own tap switches from one resistor ladder, so the offset of every comparator can be nulled in production test.

Every figure on this page names the bench that made it and says its view. A schematic figure comes from transistor-level ngspice with the kit's models, junction areas and estimated wire loads. An extracted figure comes from the drawn comparator slice, extracted with its wiring capacitance by signoff, with the ladder and its loop on their schematics. The slice is the one drawn block. Every bench of signoff/sar.toml, the whole converter included, simulates the extracted slice in all six positions, and the behavioural model is not written yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - in
     - differential input, 1.6 Vpp full scale around 0.9 V
   * - CLK
     - in
     - conversion clock, high while tracking, 50% duty
   * - CAL
     - in
     - test mode, shorts the CDAC top plates
   * - TRIM1[6:0] .. TRIM6[6:0]
     - in
     - trim code of each slice, {sign, coarse[2:0], fine[2:0]}
   * - DOUT[5:0]
     - out
     - output code, one clock of latency
   * - VREF
     - supply
     - 0.8 V reference
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operation
---------

While CLK is high the converter tracks. The falling CLK edge takes the sample and, after the clock generator's delay, CONV fires slice 1. Slice k decides, switches bit k of the CDAC and raises READY, which fires slice k+1. The rising CLK edge clocks the six decisions into the output register and ends the conversion, and CONV then falls so that every slice resets at once. DOUT = 32 BIT1 + 16 BIT2 + ... + BIT6, and +0.8 V differential reads code 63.

Bit 1 moves only one side of the CDAC and lifts the common mode from 0.9 to 1.1 V, and bits 2 to 5 move charge between the sides at that level. Slice 1 therefore decides at 0.9 V with ladder window A, and slices 2 to 6 at 1.1 V with window B.

Test mode
---------

In test mode the tester nulls the offset of every comparator at the common mode that it sees in operation. The tester holds VINP and VINN at 0.9 V, and the test-mode sequencer sar_testseq (rtl/sar_testseq.sv, clocked by CLK) raises CAL. CAL shorts the CDAC top plates through sar_short, makes bit 1 raise one 16 Cu half on each side whatever slice 1 decides, and holds bits 2 to 5 at their reset levels. The top plates then follow the operating common modes, 0.9 V at decision 1 and 1.1 V at decisions 2 to 6, with no differential step, so each slice decides on the sign of its own offset. The sequencer counts the ones of each output bit over 64 conversions, and the tester reads the six counts on the scan port and moves the trim codes until each count crosses 32.

.. list-table:: sar_testseq ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - CLK, the conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - begins a 64-conversion count, ignored while busy
   * - dout[5:0]
     - in
     - the converter's DOUT
   * - cal
     - out
     - to the converter's CAL pin
   * - busy, done
     - out
     - status
   * - scan_en
     - in
     - shifts the count registers while idle
   * - scan_out[5:0]
     - out
     - one count a lane, lane k for slice k+1, MSB first

Every action of the sequencer happens on a rising CLK edge, and DOUT holds the conversion that ended one edge earlier. Edges are numbered from the edge that samples start.

.. list-table:: sequencer timing
   :header-rows: 1

   * - Rising CLK edge after start
     - Action
   * - 0
     - start sampled while idle, busy and cal asserted, done cleared, counts cleared
   * - 1
     - DOUT of a conversion made before cal, discarded
   * - 2
     - DOUT of the first conversion with the top plates shorted, discarded
   * - 3 to 66
     - ones of DOUT[5-k] added to count k, 64 conversions
   * - 66
     - busy and cal deasserted, done asserted
   * - with scan_en high, edges 1 to 7 of the scan
     - after scan edge j, scan_out[k] holds bit 7-j of count k

After every change of the trim codes the tester must wait five hold time constants of the trim gates before it asserts start, so that the hold capacitors have settled through the tap switches. The hold time constant is at most 3.68 ns (ss_cold, slice_hold), and the tester waits 50 ns, five times the 10 ns that the slice is designed to. The tester's search runs along the signed line t = -35 to +35 fine steps, keeps the two codes that bracket the crossing of 32 ones, chooses the one whose count is nearer 32 and breaks a tie toward the smaller correction (gauge/search.py). A table that never crosses, is cut short or cannot be read is an error.

Trim
----

The correction of a slice is t = s (4 coarse + fine) fine steps, where s is +1 for sign 0. A positive t raises the threshold that VTP - VTN must pass for a 1. The coarse and fine pairs have a quarter and a sixteenth of the input pair's W/L at a length of 0.2 um, where the fine step varies least over process and temperature.

The trim voltages come from one res_high_po string of 108 equal units from VSS to TOP (sar_ladder). The reference loop (sar_ladref) compares tap 64 (SENSE) with VREF and drives TOP through a PMOS pass device from VDD, so every tap is a fixed fraction of VREF at every supply and resistor corner. The tap step is 12.5 mV, window A (slice 1) runs from 0.913 to 1.088 V, window B (slices 2 to 6) from 1.113 to 1.288 V, and TOP sits at 1.350 V. Each window tap carries a 3.2 pF MIM capacitor. The loop's amplifier is a low-threshold NMOS pair biased from a resistor into a diode, so it has no start-up state other than the working one, and its compensation is a 10 pF Miller capacitor from the pass gate to TOP.

Each slice reaches its taps through 64 low-threshold PMOS switches (3 um by 0.35 um) in an n-well on TW, which is tied to TOP, and each trim gate holds its voltage on a 5 by 5 um MIM capacitor. A copy of each calibration device, with source and drain on a node that rises as the tail falls, keeps the trim gate's charge the same in reset and in the decision, so that the decisions do not ripple the taps.

Layout
------

The slice is drawn by ``layout/sar_slice.py`` (``make layout``, which writes build/gds/sar_slice.gds) and is 46.8 by 111.7 um (5,223 um2). From the VSS rail up it holds the tail, the input pair (eight 0.84 um fingers a side, interdigitated about one centroid, a dummy at each end) with the calibration pairs mirrored about its centre, the latch and reset devices, the ready, bit and trim inverters, and the 64 tap switches in their own well on TW, with the four hold capacitors above them. VDD, VSS and TW run from edge to edge on first metal, and VTP, VTN and CONV on second metal, so that six slices abut. The ladder taps LAD14 to LAD0 are second-metal pins inside the cell, because straps from edge to edge would join window A of slice 1 to window B of slice 2. ``tests/test_layout.py`` reads the built GDS and fails if a LAD shape reaches the cell boundary.

.. figure:: sar_slice.png

   The drawn slice, rendered from build/gds/sar_slice.gds by ``layout/picture.py`` (``make picture``).

Performance
-----------

Figures by view. The extracted rows come from ``signoff run signoff/sar.toml`` in CI, which simulates the drawn slice, extracted with its wiring capacitance, in all six positions of every bench, with the ladder, loop and other blocks on their schematics (signoff's own table calls these rows "on the schematic", because the other blocks are not drawn). The trim range of the slice configuration comes from ``signoff run signoff/sar_slice.toml``, also in CI. Offset and trim figures are the worst of six slices. signoff run does not measure the goals (train and hold time constant), so their figures come from ``signoff sim`` runs of those benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - View
     - Corner
     - Bench
   * - Largest code error, 2.5 MHz at -1 dBFS
     - 1 LSB
     - at most 1 LSB
     - extracted slice
     - tt, ss_cold, ff_hot
     - convert
   * - Residual offset after the tester search
     - 2.15 mV (ss_cold)
     - at most 4.5 mV
     - extracted slice
     - tt, ss_cold, ff_hot, 8 samples each
     - offset
   * - Untrimmed offset, worst and rms of 144 slice draws
     - 40.9 mV, 13.8 mV
     - quoted (sigma budget 12 mV)
     - extracted slice
     - tt, ss_cold, ff_hot, 8 samples each
     - offset
   * - Trim range
     - 59.4 mV (60.7 at tt, 62.7 at ss_cold)
     - at least 50 mV
     - extracted slice
     - ff_hot
     - trim
   * - Fine step
     - 1.39 to 2.40 mV
     - 0.8 to 3 mV
     - extracted slice
     - tt, ss_cold
     - trim
   * - Coarse/fine overlap
     - 4.74 mV
     - at least 0
     - extracted slice
     - tt
     - trim
   * - Trim range, slice configuration
     - 59.4 mV (60.7 at tt, 62.7 at ss_cold)
     - at least 50 mV
     - extracted slice
     - ff_hot
     - trim in signoff/sar_slice.toml
   * - Phase margin of the reference loop
     - 68.7 deg (71.0 at tt, 74.3 at ss_cold)
     - at least 60 deg
     - extracted slice (as load)
     - ff_hot
     - ladder_loop
   * - Last decision to next sampling edge, 40 MS/s
     - 5.59 ns
     - at least 2 ns
     - extracted slice
     - ss_cold
     - timing
   * - Last decision to next sampling edge, 50 MS/s
     - 5.60 ns
     - at least 2 ns (stretch)
     - extracted slice
     - tt
     - timing50
   * - Spur from 30 mVpp, 3.125 MHz supply ripple
     - -47.9 dBFS
     - at most -44 dBFS
     - extracted slice
     - tt
     - ripple
   * - SNDR, 4.375 MHz at -1 dBFS, 64 points, ripple on
     - 37.1 dB
     -  
     - extracted slice
     - tt
     - ripple
   * - Power from VDD and VREF, ladder included, 40 MS/s
     - 561 uW
     - at most 600 uW
     - extracted slice
     - tt
     - power
   * - Trim drift in a 40 MS/s train, worst slice
     - 0.145 mV (0.095 at tt, 0.136 at ff_hot)
     - at most 0.3 mV (goal)
     - extracted slice
     - ss_cold
     - ``signoff sim signoff/sar.toml train``
   * - Decision memory in the same train
     - 0.079 mV (0.020 at tt and at ff_hot)
     - at most 0.3 mV (goal)
     - extracted slice
     - ss_cold
     - ``signoff sim signoff/sar.toml train``
   * - Hold time constant of the trim gates
     - 3.68 ns (2.29 at tt, 1.81 at ff_hot)
     - at most 10 ns (goal)
     - extracted slice
     - ss_cold
     - ``signoff sim signoff/sar.toml slice_hold``
   * - Ladder and loop current
     - 18.2 uA
     - at most 30 uA
     - schematic
     - tt (16.2 at ss_cold, 20.8 at ff_hot)
     - slice_ladder

.. figure:: convert_tt.png

   Codes of the convert record against the ideal 6-bit quantizer, extracted slice at tt, from the CI run of ``signoff run signoff/sar.toml`` (commit 23950d5), plotted by ``doc/plots.py``. The codes spread wider than the ideal quantizer's, one code out near both ends: a gain of 1.030 at tt (see the design notes). ``make plots`` remakes it from a fresh ``signoff sim`` run.

.. figure:: ripple_tt.png

   Spectrum of the ripple record, extracted slice at tt, from the same CI run, plotted by ``doc/plots.py``. The ripple falls in bin 5, and the row judges bins 2, 5 and 12.

Crossings
---------

``make crossings`` runs each block's shortest bench, the trim, train and convert benches once at ten crossings of the specification's supply, temperature and passive ranges, outside CI, and doc/crossings.rst keeps every figure. The recorded run (schematic, without the train bench) was made with the input pair written as 16 fingers of 0.42 um, before it was redrawn as 8 of 0.84 um, and before the slice's ready path, fire gate and clock drivers were resized for the drawn wiring; it has not been repeated since. Every trim row, the loop's phase margin and the convert rows were met at every crossing: the fine step ran from 1.74 mV (fs_hv_hot) to 2.63 mV (ss_cold_rclow), the range was at least 64.4 mV, the phase margin at least 67.6 degrees (ff_cold) and the largest code error 1 LSB. The hold time constant was at most 2.90 ns (sf_lv_cold). The train bench was run at ss_hv_cold alone (``signoff sim benches/crossings.toml train --corner ss_hv_cold``), where it gave 0.005 mV of drift and 0.001 mV of memory.

Block figures
-------------

Block benches (``make blocks``). The CDAC and slice benches load their blocks with kit-device estimates of the neighbouring blocks. The rows marked extracted are ``signoff sim signoff/sar.toml BENCH`` runs of the drawn slice as it is now, made on 2026-12-20; every other row is a schematic run. The ladder and loop rows are from runs of the present design. The sampler and CDAC rows were measured before their isolated p-well capacitances were added (sample_track then gave -75.9 dBc of tracking distortion and cdac_settle 0.26 ns for bit 1 at tt), and the CDAC rows before its 18 fF gain capacitors were removed.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
     - Bench
   * - sar_sample
     - on-resistance over 0.5 to 1.3 V, largest
     - 46.3 ohm
     - 48.3 ohm
     - 49.3 ohm
     - under 100 ohm
     - sample_ron
   * - sar_sample
     - tracking distortion at 19.4 MHz after gain and phase
     - -74.1 dBc
     - -77.3 dBc
     - -72.3 dBc
     - under -50 dBc
     - sample_track
   * - sar_sample
     - tracking error at 19.4 MHz, held minus source
     - -37.3 dBc
     - -38.4 dBc
     - -37.4 dBc
     - 
     - sample_track
   * - sar_sample
     - worst gate voltage over VDD, boosted network
     - 7.4 mV
     - 7.0 mV
     - 8.9 mV
     - none
     - sample_ron
   * - sar_cdac
     - bit-1 settling to 6 mV
     - 0.25 ns
     - 0.40 ns
     - 0.19 ns
     - 0.6 ns
     - cdac_settle
   * - sar_cdac
     - bit-2 settling to 6 mV
     - 0.29 ns
     - 0.38 ns
     - 0.25 ns
     - 0.4 ns
     - cdac_settle
   * - sar_cdac
     - VTP - VTN after bit 1 in test mode
     - 0.008 mV
     - -0.32 mV
     - 0.06 mV
     - 
     - cdac_cal
   * - sar_short
     - on-resistance over 0.9 to 1.1 V, largest
     - 961 ohm
     - 1641 ohm
     - 780 ohm
     - under 2 kohm
     - short_ron
   * - sar_slice (extracted)
     - decision for 12.5 mV at 0.9 V common mode
     - 0.55 ns
     - 0.83 ns
     - 0.42 ns
     - 1.0 ns at ss_cold
     - slice_decision
   * - sar_slice (extracted)
     - decision for 12.5 mV at 1.1 V common mode
     - 0.54 ns
     - 0.89 ns (over its budget)
     - 0.41 ns
     - 0.7 ns at ss_cold
     - slice_decision
   * - sar_slice (extracted)
     - decision to READY
     - 0.22 ns
     - 0.33 ns
     - 0.16 ns
     - 
     - slice_decision
   * - sar_slice (extracted)
     - input capacitance in reset, after the decision
     - 18.0, 22.8 fF
     - 18.0, 23.6 fF
     - 18.1, 22.2 fF
     - 6 fF (over its budget)
     - slice_input
   * - sar_ladder, sar_ladref
     - string and loop current
     - 18.2 uA
     - 16.2 uA
     - 20.8 uA
     - 30 uA
     - slice_ladder
   * - sar_ladder
     - window A and B centres
     - 1.000, 1.200 V
     - 1.000, 1.200 V
     - 1.000, 1.200 V
     - 
     - slice_ladder
   * - sar_ladref
     - phase margin of the loop
     - 71.2 deg
     - 74.4 deg
     - 68.9 deg
     - at least 60 deg
     - ladder_loop
   * - sar_slice (extracted)
     - hold time constant, lowest tap of window A
     - 2.29 ns
     - 3.68 ns
     - 1.81 ns
     - 10 ns
     - slice_hold
   * - sar_clkgen
     - CLK fall to CONV rise
     - 629 ps
     - 913 ps
     - 483 ps
     - 
     - clkgen_order
   * - sar_clkgen
     - CKREG rise to CONV fall
     - 243 ps
     - 363 ps
     - 190 ps
     - at least 150 ps
     - clkgen_order
   * - sar_outreg
     - setup time, clock to output
     - 43, 209 ps
     - 57, 389 ps
     - 34, 141 ps
     - 
     - clkgen_register
   * - sar_decap
     - VREF droop for one bit-1 packet
     - 2.8 mV
     - 2.6 mV
     - 2.8 mV
     - 3 mV
     - decap_ring
   * - sar_decap
     - VDD peak to peak for a 2.2 mA step
     - 16.6 mV
     - 13.8 mV
     - 20.0 mV
     - 30 mV
     - decap_ring

Not yet measured
----------------

The test mode (sequencer, tester run on the whole converter) and the behavioural model (SNDR near Nyquist, DNL, INL, agreement with the transistors) are not built yet, so their rows stand open in ``signoff/pending``. The drawn slice's wiring leaves the converter's gain high: 1.030 at tt, 1.021 at ss_cold and 1.038 at ff_hot, by a least-squares fit of code against the sampled input on the records of the CI run of 23950d5 (a one-off script, not a bench of the project), so the CDAC's 3% gain budget is missed at ff_hot (codes one step out near both ends of the convert record) and the slice's input capacitance at 18 to 23 fF against its 6 fF budget. On the extracted slice the decision at the 1.1 V common mode takes 0.89 ns at ss_cold against its 0.7 ns budget, and the untrimmed offset is 13.8 mV rms against a 12 mV sigma budget; the converter's rows are met regardless, and all three stand in ``signoff/pending``. The sampler's gate oxide is not yet within VDD everywhere: the boosted network exceeds VDD by 5 to 9 mV at the start of tracking, and the sampler's clock nodes by 31 to 83 mV on their own edges.

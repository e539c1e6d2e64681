gauge-unrolled-sar datasheet
============================

gauge-unrolled-sar is a 6-bit, 40 MS/s loop-unrolled SAR ADC on SKY130. The input is sampled on the top plates of a binary differential CDAC by a bootstrapped switch. Six identical strong-arm slices then make one decision each, drive their own CDAC bit directly and fire the next slice through their ready output, so no SAR register sits in the conversion loop. Each slice carries a coarse and a fine calibration pair, fed through its own tap switches from one resistor ladder, so the offset of every comparator can be nulled in production test.

Every figure on this page names the bench that made it and says its view. A schematic figure comes from transistor-level ngspice with the kit's models, junction areas and estimated wire loads. An extracted figure comes from the drawn comparator slice, extracted with its wiring capacitance by signoff, with the ladder and its loop on their schematics. The slice is the one drawn block. Every bench of signoff/sar.toml, the whole converter included, simulates the extracted slice in all six positions. A model figure comes from the behavioural model, whose parameters come from block runs on the extracted slice at the same corner.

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

After every change of the trim codes the tester must wait five hold time constants of the trim gates before it asserts start, so that the hold capacitors have settled through the tap switches. The hold time constant is at most 3.68 ns (ss_cold, extracted slice, a signoff sim run of slice_hold at 23950d5), and the tester waits 50 ns, five times the 10 ns that the slice is designed to. The tester's search runs along the signed line t = -35 to +35 fine steps, keeps the two codes that bracket the crossing of 32 ones, chooses the one whose count is nearer 32 and breaks a tie toward the smaller correction (gauge/search.py). A table that never crosses, is cut short or cannot be read is an error.

Trim
----

The correction of a slice is t = s (4 coarse + fine) fine steps, where s is +1 for sign 0. A positive t raises the threshold that VTP - VTN must pass for a 1. The coarse and fine pairs have a quarter and a sixteenth of the input pair's W/L at a length of 0.2 um, where the fine step varies least over process and temperature.

The trim voltages come from one res_high_po string of 108 equal units from VSS to TOP (sar_ladder). The reference loop (sar_ladref) compares tap 64 (SENSE) with VREF and drives TOP through a PMOS pass device from VDD, so every tap is a fixed fraction of VREF at every supply and resistor corner. The tap step is 12.5 mV, window A (slice 1) runs from 0.913 to 1.088 V, window B (slices 2 to 6) from 1.113 to 1.288 V, and TOP sits at 1.350 V. Each window tap carries a 3.2 pF MIM capacitor. The loop's amplifier is a low-threshold NMOS pair biased from a resistor into a diode, so it has no start-up state other than the working one, and its compensation is a 10 pF Miller capacitor from the pass gate to TOP.

Each slice reaches its taps through 64 low-threshold PMOS switches (3 um by 0.35 um) in an n-well on TW, which is tied to TOP, and each trim gate holds its voltage on a 5 by 5 um MIM capacitor. A copy of each calibration device, with source and drain on a node that rises as the tail falls, keeps the trim gate's charge the same in reset and in the decision, so that the decisions do not ripple the taps.

Layout
------

The slice is drawn by ``layout/sar_slice.py`` (``make layout``, which writes build/gds/sar_slice.gds) and is 46.8 um wide and 112.8 um high from rail edge to rail edge, and its shapes have a bounding box of 5,223 um2 (46.8 by 111.7 um, as the signoff run of signoff/sar_slice.toml reports it). From the VSS rail up it holds the tail, the input pair (eight 0.84 um fingers a side, interdigitated about one centroid, a dummy at each end) with the calibration pairs mirrored about its centre, the latch and reset devices, the ready, bit and trim inverters, and the 64 tap switches in their own well on TW, with the four hold capacitors above them. VDD, VSS and TW run from edge to edge on first metal, and VTP, VTN and CONV on second metal, so that six slices abut. The ladder taps LAD14 to LAD0 are second-metal pins inside the cell, because straps from edge to edge would join window A of slice 1 to window B of slice 2. ``tests/test_layout.py`` reads the built GDS and fails if a LAD shape reaches the cell boundary.

.. figure:: sar_slice.png

   The drawn slice, rendered from build/gds/sar_slice.gds by ``layout/picture.py`` (``make picture``).

Behavioural model
-----------------

The behavioural model (``model/``) converts a sampled record as the transistors do, one decision a slice, and serves for the records that are too long for ngspice: the 4096-point spectrum near Nyquist, DNL and INL. The model bench (``benches/model.py``) first runs the blocks at its corner through the same header and netlist as every other bench, with the extracted slice, and takes every parameter from those runs:

- the charge that each CDAC half moves when its driver switches, with the top plates held, and the top-plate capacitance matrix from an .ac run of both plates with the sampler, the short, the six slices and the ladder, which gives the top-plate parasitic Cp and the converter's gain;
- kT/C of the sampling capacitance;
- each slice's untrimmed offset and fine step at its own common mode, from a fixed-seed mismatch draw of the six slices, and the tester's search on the model's own count tables, which leaves each slice a residual offset;
- the comparator noise, an estimate: the input pair's channel noise from a .noise run of one drawn finger biased as during integration, and the pair's gm integrated over the integration window of a transient decision;
- the sampler's gain, lag and curvature at 19.365 MHz and its supply coupling, from a short transient of the sampler with the 30 mVpp, 3.125 MHz ripple on.

The kit's mismatch is switched on in the bench's own decks at fixed seeds 11 and 12. Each draw covers the six slices and every CDAC unit, which is its own instance in sar_cdac, and the bench prints the drawn offsets and the spread of every CDAC half so that a draw that came out zero is seen. It reports the worst SNDR, DNL and INL over the two draws. DNL and INL come from the histogram of a noiseless ramp, INL against the end-point line.

.. list-table:: model parameters from the model bench in the CI run of 455453a (extracted slice)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - top-plate parasitic Cp, VTP and VTN
     - 139.8, 142.5 fF
     - 143.6, 146.4 fF
     - 139.0, 141.2 fF
   * - CDAC gain, and sampler gain
     - 1.039, 0.995
     - 1.032, 0.995
     - 1.050, 0.995
   * - kT/C noise, rms
     - 61.7 uV
     - 50.6 uV
     - 72.8 uV
   * - comparator noise estimate at 0.9 V and 1.1 V, rms
     - 385, 469 uV
     - 290, 363 uV
     - 474, 570 uV
   * - sampler supply coupling, held VTP - VTN per volt of board ripple
     - -0.00069
     - -0.00055
     - -0.00056
   * - CDAC half spread against nominal, rms, seeds 11 and 12
     - 0.09%, 0.16%
     - 0.25%, 0.12%
     - 0.09%, 0.11%

The model leaves out the comparators' own supply sensitivity (its supply coupling is the sampler's), incomplete CDAC settling, the change of Cp as slices decide, clock jitter, and the trim drift and decision memory of the train bench. The agreement bench runs the whole converter for 2 + 64 conversions at 18.125 MHz and -1 dBFS at tt with the ripple off, then the model with its noise terms off on the same sampled source, with the nominal slices' offsets at trim code 0 and the CDAC and sampler of its own block runs. In that run 11 of the 64 model codes read one code higher than the transistors'; the cause was not traced.

Performance
-----------

The characterization table gives each figure at the three signoff corners: tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). The view says what was simulated. "Extracted slice" means the whole converter or the slice bench with the drawn slice, extracted with its wiring capacitance, in all six positions and every other block on its schematic (signoff's own table calls these rows "on the schematic", because the other blocks are not drawn). "Model" means the behavioural model of ``model/``, whose parameters come from block runs that the model bench makes at the same corner on the extracted slice. Every figure comes from the CI run of ``signoff run signoff/sar.toml`` (commit 455453a) unless the bench column names another run. Offset and trim figures are the worst of the six slices, and offset figures also the worst of 8 fixed-seed mismatch samples a corner. A dash marks a corner at which the row does not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - View
     - Bench
   * - Largest code error, 2.5 MHz at -1 dBFS
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - at most 1 LSB
     - extracted slice
     - convert
   * - Residual offset after the tester search
     - 1.84 mV
     - 2.15 mV
     - 1.68 mV
     - at most 4.5 mV
     - extracted slice
     - offset
   * - Untrimmed offset, largest (quoted)
     - 40.3 mV
     - 39.7 mV
     - 40.9 mV
     - none (sigma budget 12 mV)
     - extracted slice
     - offset
   * - Trim range
     - 60.7 mV
     - 62.7 mV
     - 59.4 mV
     - at least 50 mV
     - extracted slice
     - trim
   * - Fine step, smallest and largest
     - 1.39, 2.02 mV
     - 1.78, 2.40 mV
     - 1.59, 1.88 mV
     - 0.8 to 3 mV
     - extracted slice
     - trim
   * - Coarse/fine overlap
     - 4.74 mV
     - 5.69 mV
     - 5.48 mV
     - at least 0
     - extracted slice
     - trim
   * - Trim range, slice configuration
     - 60.7 mV
     - 62.7 mV
     - 59.4 mV
     - at least 50 mV
     - extracted slice
     - trim in signoff/sar_slice.toml
   * - Phase margin of the reference loop
     - 71.0 deg
     - 74.3 deg
     - 68.7 deg
     - at least 60 deg
     - schematic loop, extracted slices as load
     - ladder_loop
   * - Last decision to next sampling edge, 40 MS/s
     - -
     - 5.59 ns at the code centres 0, 15, 16, 31, 32, 47, 48 and 63; an input nearer a code edge leaves less
     - -
     - at least 2 ns
     - extracted slice
     - timing
   * - Last decision to next sampling edge, 50 MS/s
     - 5.60 ns
     - -
     - -
     - at least 2 ns (stretch)
     - extracted slice
     - timing50
   * - Spur from 30 mVpp, 3.125 MHz supply ripple
     - -47.9 dBFS
     - -
     - -
     - at most -44 dBFS
     - extracted slice
     - ripple
   * - SNDR of the ripple record, 4.375 MHz, 64 points
     - 37.1 dB
     - -
     - -
     - 
     - extracted slice
     - ripple
   * - Power from VDD and VREF, ladder included, 40 MS/s
     - 561 uW
     - -
     - -
     - at most 600 uW
     - extracted slice
     - power
   * - SNDR at 19.365 MHz, -1 dBFS, ripple on, after trim, 4096 points
     - 37.2 dB
     - 36.7 dB
     - 37.3 dB
     - at least 34 dB (stretch 35.5)
     - model
     - model
   * - DNL, largest
     - 0.20 LSB
     - 0.16 LSB
     - 0.12 LSB
     - quoted
     - model
     - model
   * - INL, largest, end-point line
     - 0.16 LSB
     - 0.20 LSB
     - 0.14 LSB
     - quoted
     - model
     - model
   * - SNDR at 18.125 MHz, 64 points, transistors and model
     - 37.0 dB, 37.3 dB
     - -
     - -
     - 
     - extracted slice and model
     - agreement
   * - Agreement of the model with the transistors
     - 0.25 dB
     - -
     - -
     - within 1.5 dB
     - extracted slice and model
     - agreement
   * - Test-mode lanes off their predicted count
     - 0
     - -
     - -
     - 0
     - extracted slice, sequencer RTL in d_cosim
     - testmode
   * - Failed checks of the sequencer testbench
     - 0
     - -
     - -
     - 0
     - RTL in Icarus
     - logic
   * - Sequencer outputs unknown after reset
     - 0
     - -
     - -
     - 0
     - RTL in Icarus
     - logic
   * - Routing and DRC violations of the sequencer
     - 0
     - -
     - -
     - 0
     - routed sequencer, sky130hd
     - flow
   * - Worst setup and hold slack of the sequencer, 5% derate
     - 9.61 ns (slow), 0.18 ns (fast)
     - -
     - -
     - at least 0
     - routed sequencer, sky130hd slow and fast
     - flow
   * - Walden figure of merit, P / (2^ENOB fs)
     - 238 fJ per step (ENOB 5.88, 561 uW)
     - -
     - -
     - 
     - transistor power, model ENOB
     - power and model
   * - Trim drift in a 40 MS/s train, worst slice (goal)
     - 0.095 mV
     - 0.145 mV
     - 0.136 mV
     - at most 0.3 mV
     - extracted slice
     - ``signoff sim signoff/sar.toml train`` at 23950d5
   * - Decision memory in the same train (goal)
     - 0.020 mV
     - 0.079 mV
     - 0.020 mV
     - at most 0.3 mV
     - extracted slice
     - ``signoff sim signoff/sar.toml train`` at 23950d5
   * - Hold time constant of the trim gates (goal)
     - 2.29 ns
     - 3.68 ns
     - 1.81 ns
     - at most 10 ns
     - extracted slice
     - ``signoff sim signoff/sar.toml slice_hold`` at 23950d5


The Walden figure of merit is computed from the transistor power at tt (power bench) and the ENOB of the model's SNDR at tt, (SNDR - 1.76 dB) / 6.02 dB, stated as such. It is 250 fJ per step with the model's SNDR at ss_cold. The model's SNDR in the table is the worse of two mismatch draws, and the ripple record's SNDR is that of a 64-point record at 4.375 MHz. signoff run does not measure the goals (train and hold time constant), so their figures come from ``signoff sim`` runs of the extracted slice at commit 23950d5; the slice has not changed since.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt, 4096 points at 19.365 MHz and -1 dBFS with the supply ripple on, after the tester's search, from the model bench (``make plots``, a ``signoff sim signoff/sar.toml model --corner tt`` run of the tree committed as 455453a), plotted by ``doc/plots.py``. View: model.

.. figure:: trim_transfer.png

   Threshold of slice 1 (window A, 0.9 V) and of the other slices (window B, 1.1 V) over the signed trim line at ss_cold and ff_hot, from the trim bench on the extracted slice (``make plots``, ``signoff sim signoff/sar.toml trim`` runs of the tree committed as 455453a). View: extracted slice.

.. figure:: ladder_loop.png

   Gain and phase of the reference loop broken at SENSE, with the six extracted slices' tap switches and wells as load, from the ladder_loop bench at the three corners (``make plots``, runs of the same tree). View: schematic loop, extracted slices as load.

Crossings
---------

``make crossings`` runs each block's shortest bench, the trim, train and convert benches once at ten crossings of the specification's supply, temperature and passive ranges, outside CI, and doc/crossings.rst keeps every figure. The recorded run (schematic, without the train bench) was made with the input pair written as 16 fingers of 0.42 um, before it was redrawn as 8 of 0.84 um, and before the slice's ready path, fire gate and clock drivers were resized for the drawn wiring; it has not been repeated since. Every trim row, the loop's phase margin and the convert rows were met at every crossing: the fine step ran from 1.74 mV (fs_hv_hot) to 2.63 mV (ss_cold_rclow), the range was at least 64.4 mV, the phase margin at least 67.6 degrees (ff_cold) and the largest code error 1 LSB. The hold time constant was at most 2.90 ns (sf_lv_cold). The train bench was run at ss_hv_cold alone (``signoff sim benches/crossings.toml train --corner ss_hv_cold``), where it gave 0.005 mV of drift and 0.001 mV of memory.

Block figures
-------------

Block benches (``make blocks``). The CDAC and slice benches load their blocks with kit-device estimates of the neighbouring blocks. The rows marked extracted are ``signoff sim signoff/sar.toml BENCH`` runs of the drawn slice as it is now, made on 2026-12-20; every other row is a schematic run. The ladder and loop rows are from runs of the present design. The sampler and CDAC rows were measured before their isolated p-well capacitances were added (sample_track then gave -75.9 dBc of tracking distortion and cdac_settle 0.26 ns for bit 1 at tt), and the CDAC rows before its 18 fF gain capacitors were removed and before its array was written as one instance a unit.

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

Budgets not met
---------------

Every row of the specification is met, and the following block budgets of the design are not. They stand in ``signoff/pending``.

The drawn slice's wiring leaves the converter's gain high. The model bench's block runs give a CDAC gain of 1.039 at tt, 1.032 at ss_cold and 1.050 at ff_hot, and with the sampler's 0.995 a converter gain of 1.034, 1.027 and 1.044, against the CDAC's 3% budget. A least-squares fit of code against the sampled input on the convert records of the CI run of 23950d5 (a one-off script, not a bench of the project) gave 1.030, 1.021 and 1.038. Codes are one step out near both ends of the convert record, and the convert rows are met at 1 LSB. The slice's input capacitance is 18 to 23 fF against its 6 fF budget. On the extracted slice the decision at the 1.1 V common mode takes 0.89 ns at ss_cold against its 0.7 ns budget, and the untrimmed offset is 13.8 mV rms against a 12 mV sigma budget. The sampler's gate oxide is not yet within VDD everywhere: the boosted network exceeds VDD by 5 to 9 mV at the start of tracking, and the sampler's clock nodes by 31 to 83 mV on their own edges. In test mode, VTP - VTN at the FIRE edges of slices 3 to 6 holds 0.45 to 0.50 mV against the 0.2 mV that the plan allows (testmode bench), so a null found in test mode can sit that far from the one in operation.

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

Late decisions
--------------

A residue within microvolts of a slice's threshold regenerates slowly, and its decision can come later than the register edge. The clock generator therefore gives two instants timed from CONV by long-channel stages, so that they follow the slices' speed: EARLY, after slice 5's ordinary decision, and DEADLINE, about five slice times later and before CKREG. The output register (sar_outreg, kit cells) takes READY1 to READY5 at EARLY and the state of READY6 at DEADLINE. A conversion whose slice 6 is undecided at DEADLINE is late, and it takes the threshold code of the first slice that was undecided at EARLY: the bits decided before it, a 1 in its place and 0 after it, which is within 1 LSB of the true code. CKREG rises about 1.5 to 2.2 ns after the rising CLK edge, so that the late flag settles before the register takes the word, and tracking at 40 MS/s lasts about 9.5 ns.

.. list-table:: instants after the falling CLK edge at 40 MS/s (late bench, signoff sim on the working tree, extracted slice)
   :header-rows: 1

   * - Corner
     - EARLY
     - DEADLINE
     - CKREG
   * - tt
     - 4.80 ns
     - 8.84 ns
     - 14.02 ns
   * - ss_cold
     - 7.29 ns
     - 12.45 ns
     - 14.73 ns
   * - ff_hot
     - 3.51 ns
     - 7.00 ns
     - 13.66 ns

At ss_cold a residue is late when it leaves slice 1 undecided for more than the hang budget H = DEADLINE - FIRE1 - 5 slice times, about 6.6 ns. The late bench gave 3.37 ns from FIRE to READY at 50 uV from the threshold and 4.4 to 5.0 ns at 3.9 uV, a regeneration time constant near the null of about 0.52 ns, so the residue that just misses the deadline is about 50 uV exp(-(6.6 - 3.37) / 0.52) = 0.1 uV. With inputs spread evenly over 1.6 V and 63 thresholds, about 8.6e-6 of the conversions are late at ss_cold (about 340 a second at 40 MS/s), and each of them converts within 1 LSB. At tt and ff_hot the time constant near the null is about ten times shorter and late conversions are negligible. The rate of arbiter failures, where the late flag itself is still undecided at CKREG, depends on the resolution time constant of the kit flip-flop at ss_cold, which no bench of the project measures yet (signoff/pending: sar_outreg_arbiter). No swept decision of the late bench reached EARLY or DEADLINE, so the late path has been shown only with READY held low (signoff/pending: late_past_deadline).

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

After power-up the tester must wait for the ladder: from the start of a 10 us VDD ramp every tap is within 1 mV of its final value after at most 33.7 us at the signoff corners and 31.0 us at the crossings (ladder_wake), and the tester waits 50 us before its first count. After every change of the trim codes the tester must wait five hold time constants of the trim gates before it asserts start, so that the hold capacitors have settled through the tap switches. The hold time constant is at most 4.1 ns over the signoff corners and crossings (slice_hold, extracted slice), and the tester waits 50 ns, five times the 10 ns that the slice is designed to. CAL also holds the output register's late flag off, because every slice sits near its null in test mode and decides slowly. The tester's search runs along the signed line t = -35 to +35 fine steps, keeps the two codes that bracket the crossing of 32 ones, chooses the one whose count is nearer 32 and breaks a tie toward the smaller correction (gauge/search.py). A table that never crosses, is cut short or cannot be read is an error.

Trim
----

The correction of a slice is t = s (4 coarse + fine) fine steps, where s is +1 for sign 0. A positive t raises the threshold that VTP - VTN must pass for a 1. The coarse and fine pairs have a quarter and a sixteenth of the input pair's W/L at a length of 0.2 um, where the fine step varies least over process and temperature.

The trim voltages come from one res_high_po string of 108 equal units from VSS to TOP (sar_ladder). The reference loop (sar_ladref) compares tap 64 (SENSE) with VREF and drives TOP through a PMOS pass device from VDD, so every tap is a fixed fraction of VREF at every supply and resistor corner. The tap step is 12.5 mV, window A (slice 1) runs from 0.913 to 1.088 V, window B (slices 2 to 6) from 1.113 to 1.288 V, and TOP sits at 1.350 V. Each window tap carries a 3.2 pF MIM capacitor. The loop's amplifier is a low-threshold NMOS pair with 150 kohm source resistors, biased from a resistor into a diode, so it has no start-up state other than the working one. Its compensation is a 5 pF Miller capacitor from the pass gate that reaches TOP through a 250 kohm lead resistor, with a second 5 pF capacitor from the pass gate to VDD. At the 3.125 MHz supply ripple the second capacitor holds the pass gate to VDD, so the pass device stays a current source and a slice at full code moves its threshold 0.33 to 0.40 mVpp for 30 mVpp on the board (ladder_ripple).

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

Each slice's threshold also moves with the supply ripple on its trim gates: the model bench takes the ripple of every window tap from an .ac of the ladder and its loop from the board supply at 3.125 MHz, and multiplies the gate differentials at the slice's chosen code by its coarse and fine trim gains, measured at that code in a short slice run. The model leaves out the comparators' own supply sensitivity apart from their trim gates, incomplete CDAC settling, the change of Cp as slices decide, clock jitter, and the trim drift and decision memory of the train bench. The agreement bench runs the whole converter for 2 + 64 conversions at 18.125 MHz and -1 dBFS at tt with the ripple off, then the model with its noise terms off on the same sampled source, with the nominal slices' offsets at trim code 0 and the CDAC and sampler of its own block runs. In that run 11 of the 64 model codes read one code higher than the transistors'; the cause was not traced.

Performance
-----------

The characterization table gives each figure at the three signoff corners: tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). "Extracted slice" means the whole converter or the slice bench with the drawn slice, extracted with its wiring capacitance, in all six positions and every other block on its schematic (signoff's own table calls these rows "on the schematic", because the other blocks are not drawn). "Model" means the behavioural model of ``model/``, whose parameters come from block runs that the model bench makes at the same corner on the extracted slice. No whole CI run of the present cells has completed: unless the bench column names another run, each figure comes from a ``signoff sim signoff/sar.toml BENCH`` run on the working tree of 2026-12-21, with the cells committed with this page. Offset and trim figures are the worst of the six slices, and offset figures also the worst of the fixed-seed mismatch samples. A dash marks a corner at which the row does not run.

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
     - not run
     - not run
     - at most 1 LSB
     - extracted slice
     - convert
   * - Converter gain, least-squares fit of code against input
     - 1.030
     - not run
     - not run
     - within 1.5% of 1 (plan)
     - extracted slice
     - convert
   * - Residual offset after the tester search
     - 1.91 mV
     - 2.38 mV
     - 1.76 mV (2 of 8 samples)
     - at most 4.5 mV
     - extracted slice
     - offset, CI run of f78b474 (stopped before ff_hot ended)
   * - Untrimmed offset, largest (quoted)
     - 38.2 mV
     - 37.4 mV
     - 29.6 mV (2 of 8 samples)
     - none (sigma budget 12 mV)
     - extracted slice
     - offset, CI run of f78b474
   * - Trim range
     - 60.7 mV
     - 62.8 mV
     - 59.4 mV
     - at least 50 mV
     - extracted slice
     - trim on a copy with the present slice and the earlier reference loop
   * - Fine step, smallest and largest
     - 1.65, 2.02 mV
     - 1.77, 2.39 mV
     - 1.58, 1.88 mV
     - 0.8 to 3 mV
     - extracted slice
     - the same runs
   * - Coarse/fine overlap
     - 5.48 mV
     - 5.66 mV
     - 5.46 mV
     - at least 0
     - extracted slice
     - the same runs
   * - Phase margin of the reference loop
     - 77.7 deg
     - 79.0 deg
     - 76.9 deg
     - at least 60 deg
     - schematic loop, extracted slices as load
     - ladder_loop
   * - Threshold ripple of a slice at full code, 30 mVpp at 3.125 MHz
     - 0.33 mVpp
     - 0.33 mVpp
     - 0.40 mVpp
     - at most 1 mVpp (project row)
     - schematic loop, extracted slices
     - ladder_ripple
   * - Wake of the ladder from a 10 us VDD ramp to 1 mV
     - 24.2 us
     - 33.7 us
     - 18.2 us
     - at most 50 us (project row)
     - schematic loop, extracted slices as load
     - ladder_wake
   * - Last decision to next sampling edge, 40 MS/s
     - -
     - 4.60 ns
     - -
     - at least 2 ns
     - extracted slice
     - timing
   * - Last decision to next sampling edge, 50 MS/s
     - 5.44 ns
     - -
     - -
     - at least 2 ns (stretch)
     - extracted slice
     - timing50
   * - Largest code error of a decision swept through its threshold
     - 0 LSB
     - 1 LSB
     - 1 LSB
     - at most 1 LSB (project row)
     - extracted slice
     - late
   * - Spur from 30 mVpp, 3.125 MHz supply ripple, every slice at code 0
     - -47.2 dBFS
     - -
     - -
     - at most -44 dBFS
     - extracted slice
     - ripple, a run made during the reference-loop change
   * - Power from VDD and VREF, ladder included, 40 MS/s
     - not run
     - -
     - -
     - at most 600 uW
     - extracted slice
     - power
   * - SNDR at 19.365 MHz, -1 dBFS, ripple on, after trim, 4096 points
     - 37.3 dB
     - 36.7 dB
     - 37.4 dB
     - at least 34 dB (stretch 35.5)
     - model
     - model (ss_cold and ff_hot before the threshold-ripple term)
   * - DNL, largest
     - 0.10 LSB
     - 0.18 LSB
     - 0.09 LSB
     - quoted
     - model
     - model (the same runs)
   * - INL, largest, end-point line
     - 0.12 LSB
     - 0.18 LSB
     - 0.10 LSB
     - quoted
     - model
     - model (the same runs)
   * - Agreement of the model with the transistors, 64 points at 18.125 MHz
     - not run
     - -
     - -
     - within 1.5 dB
     - extracted slice and model
     - agreement
   * - Test-mode lanes off their predicted count
     - not run
     - -
     - -
     - 0
     - extracted slice, sequencer RTL in d_cosim
     - testmode
   * - Failed checks of the sequencer testbench, outputs unknown after reset
     - 0, 0
     - -
     - -
     - 0, 0
     - RTL in Icarus
     - logic, CI run of 455453a (the sequencer is unchanged)
   * - Routing and DRC violations, setup and hold slack of the sequencer, 5% derate
     - 0, 9.61 ns (slow), 0.18 ns (fast)
     - -
     - -
     - 0, at least 0
     - routed sequencer, sky130hd slow and fast
     - flow, CI run of 455453a
   * - Trim drift in a 40 MS/s train, worst slice
     - 0.091 mV
     - not run
     - 0.085 mV
     - at most 0.3 mV (plan)
     - extracted slice
     - train, outside signoff run
   * - Decision memory in the same train
     - 0.018 mV
     - not run
     - 0.019 mV
     - at most 0.3 mV (plan)
     - extracted slice
     - train, outside signoff run
   * - Hold time constant of the trim gates, worst of the ten crossings
     - 4.11 ns (sf, 1.62 V, -40 C)
     - -
     - -
     - at most 10 ns (project row)
     - extracted slice
     - slice_hold in make crossings

The trim figures come from two nominal slices, one a window, with every fine code at coarse 0 and 7, every coarse code at fine 0 and the overlap of each coarse code with the next, not from every code of every slice. The model's SNDR is the worse of two mismatch draws. The train's figures come from the train bench with the train shortened to six conversions, run by signoff sim at ff_hot and ss_cold and, at tt, by the bench's own commands with signoff's environment.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt, 4096 points at 19.365 MHz and -1 dBFS with the supply ripple on, after the tester's search, from the model bench (``make plots``, a ``signoff sim signoff/sar.toml model --corner tt`` run of the tree committed as 455453a), plotted by ``doc/plots.py``. View: model.

.. figure:: trim_transfer.png

   Threshold of slice 1 (window A, 0.9 V) and of the other slices (window B, 1.1 V) over the signed trim line at ss_cold and ff_hot, from the trim bench on the extracted slice (``make plots``, ``signoff sim signoff/sar.toml trim`` runs of the tree committed as 455453a). View: extracted slice.

.. figure:: ladder_loop.png

   Gain and phase of the reference loop broken at SENSE, with the six extracted slices' tap switches and wells as load, from the ladder_loop bench at the three corners (``make plots``, runs of the same tree). View: schematic loop, extracted slices as load.

Crossings
---------

``make crossings`` runs the shorter benches once at ten crossings of the specification's supply, temperature and passive ranges, outside CI, and doc/crossings.rst keeps every figure. The recorded run (2026-12-21, the extracted slice as it is now, with the CONV rail moved off the fine-MSB bit wire and the reference loop with its lead resistor) covers trim, slice_hold, slice_decision, ladder_loop, ladder_wake, ladder_ripple, short_ron, decap_ring and cdac_settle. At nine crossings the fine step ran from 1.44 mV (sf_lv_cold) to 2.74 mV (fs_lv_cold) and the range was at least 58.5 mV (ss_hot); at ff_hot_rchigh the trim bench ran out of its 20 minutes on the shared cores and gave no figure. The phase margin was at least 76.8 degrees, the wake at most 31.0 us, the threshold ripple at most 0.65 mVpp and the hold time constant at most 4.1 ns (sf_lv_cold). The short's on-resistance (2.23 kohm at sf_lv_cold), bit-2 settling at ss_hot (0.441 ns) and the smallest fine step at sf_lv_cold miss their block budgets and stand in signoff/pending. convert, train, clkgen_order, sample_ron and late were not run at the crossings with the present cells.

Block figures
-------------

Block benches of ``make blocks``, each run this time with ``signoff sim signoff/sar.toml BENCH`` on the working tree of 2026-12-21 (the cells committed with this page), extracted slice and every other block on its schematic. The CDAC and sampler benches carry the six extracted slices' input wiring (13.6 fF on VTP and 14.0 fF on VTN each) and a gate a slice on the top plates, and slice_decision loads READY with the next slice's fire gate and 10.7 fF of wire. An empty cell is a corner that was not run. sample_ron, short_ron at the signoff corners, slice_input and clkgen_register were not rerun on the present cells, and their earlier figures are not repeated here. Hold time constants, trim and the train are in the performance table.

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
     - tracking distortion at 19.4 MHz after gain and phase
     - -76.0 dBc
     -
     -
     - under -50 dBc
     - sample_track
   * - sar_sample
     - tracking gain
     - 0.995
     -
     -
     -
     - sample_track
   * - sar_cdac
     - top-plate parasitic Cp, and Cu
     - 138.9, 32.8 fF
     - 145.4, 38.3 fF
     - 146.1, 27.8 fF
     -
     - cdac_settle
   * - sar_cdac
     - CDAC gain (62 Cu + Cp) / 64 Cu
     - 1.035
     - 1.028
     - 1.051
     - within 1.5% with the sampler (over its budget)
     - cdac_settle
   * - sar_cdac
     - bit-1 settling to 6 mV
     - 0.26 ns
     - 0.39 ns
     - 0.20 ns
     - 0.6 ns
     - cdac_settle
   * - sar_cdac
     - bit-2 settling to 6 mV
     - 0.30 ns
     - 0.40 ns
     - 0.26 ns
     - 0.4 ns
     - cdac_settle
   * - sar_cdac
     - VTP - VTN after bit 1 in test mode
     - 0.047 mV
     -
     -
     -
     - cdac_cal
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
     - decision to READY, next fire gate and 10.7 fF of wire as load
     - 0.26 ns
     - 0.39 ns
     - 0.20 ns
     -
     - slice_decision
   * - sar_ladder, sar_ladref
     - string and loop current
     - 19.0 uA
     - 16.8 uA
     - 21.7 uA
     - 30 uA
     - slice_ladder
   * - sar_ladref
     - phase margin and crossover of the loop
     - 77.7 deg, 65 kHz
     - 79.0 deg, 54 kHz
     - 76.9 deg, 79 kHz
     - at least 60 deg
     - ladder_loop
   * - sar_ladref
     - threshold ripple of a slice at full code, 30 mVpp at 3.125 MHz
     - 0.33 mVpp
     - 0.33 mVpp
     - 0.40 mVpp
     - 1 mVpp
     - ladder_ripple
   * - sar_ladref
     - wake from VDD at 0 V until every tap is within 1 mV
     - 24.2 us
     - 33.7 us
     - 18.2 us
     - 50 us
     - ladder_wake
   * - sar_clkgen
     - supply power in the order bench
     - 63.1 uW
     - 48.2 uW
     -
     -
     - clkgen_order
   * - sar_decap
     - VREF droop for one bit-1 packet
     -
     - 2.65 mV
     - 2.79 mV
     - 3 mV
     - decap_ring
   * - sar_decap
     - VDD peak to peak for a 2.2 mA step
     -
     - 13.8 mV
     - 20.0 mV
     - 30 mV
     - decap_ring

Power by block at tt comes from one trial run of the power bench (561.0 uW in all, on the cells of commit a40b81f, before this page's changes) with a 0 V sense source in each block's supply, on a copy of sar_core outside the project: six slices and the slice-6 dummy load 300 uW, CDAC drivers 64 uW, CDAC charge from VREF 53 uW, sampler 62 uW, clock generator 41 uW, output register 9 uW, ladder and loop 33 uW. The late-decision logic adds about 22 uW to the clock generator (clkgen_order) and six flip-flops to the register. The block benches do not yet give power by block (signoff/pending: power_by_block).

Budgets not met
---------------

The following budgets of the plan are not met, and the following parts are not built. Each stands in ``signoff/pending`` with its figure.

- The converter's gain is 1.030 at tt by the fit of convert, and 1.023 to 1.046 over the corners by cdac_settle with the sampler, against 1.5%. The unit capacitor must grow about 1.75 times, which breaks the power row unless the slice's input and clocked wiring is redrawn first (design notes, the unit capacitor table). The CDAC's top-plate route has no wire estimate yet.
- The slice's input capacitance (18.0 to 23.6 fF against 6 fF), its decision at the 1.1 V common mode at ss_cold (0.89 ns against 0.7 ns) and its untrimmed offset sigma (13.8 mV against 12 mV) are over their budgets.
- Bit-2 settling is 0.40 ns at ss_cold and 0.44 ns at ss_hot against 0.4 ns, the short reaches 2.23 kohm at two crossings against 2 kohm, and the ladder's smallest fine step is 1.44 mV at sf, 1.62 V, -40 C against 1.5 mV.
- The sampler's gate oxide exceeds VDD by 5 to 9 mV at track entry, and its clock nodes by up to 83 mV on their own edges.
- In test mode the top plates differ by up to 0.5 mV at the FIRE edges, and a trial with equal draws showed test-mode decisions more than one fine step from the static thresholds.
- sar_core holds about 1,450 MOSFETs against 1,200, and the arbiter failure rate of the late-decision register is not characterized.
- The ripple row is judged with every slice at code 0, test mode does not yet run with a 5 ns tracking phase, the train is measured outside CI, the power by block comes from a trial run, and a whole CI run exceeds its CPU budget.

# gauge-unrolled-sar

gauge-unrolled-sar is a 6-bit, 40 MS/s loop-unrolled SAR ADC on SKY130 for a multi-channel receiver SoC, where it digitizes a frequency-multiplexed baseband beside the digital demodulator. Six strong-arm comparator slices each make one decision a conversion and drive their own CDAC bit, and each slice's ready signal fires the next, so no SAR register sits in the loop. The output register captures the ready signals at a deadline, and a conversion whose last decision comes too late takes the late slice's threshold code, within 1 LSB of the true code. Every slice has coarse and fine calibration pairs fed from one shared resistor ladder, which a reference loop holds at fixed fractions of VREF. In the production test mode the CDAC top plates are shorted so that a tester can null the offset of every comparator at the common mode it sees in operation.

```
            rsrc                                                    VREF -- package -- 0.8 V reference
 VINP --/\/\--+   sar_sample         VTP ---+-----------+-----+        |
              +-- bootstrapped  --          | sar_cdac  |     |    drivers on VREF
 VINN --/\/\--+   CMOS switches      VTN ---+-----------+ sar_short (CAL)   ^ SWP, SWN[5:1]
                  (TRK)                     |                              |
 CLK --/\/\-- sar_clkgen -- TRK, CONV, CKREG, EARLY, DEADLINE               |
                                            v                              |
            CONV -> slice 1 -READY-> slice 2 -> ... -> slice 6 ------------+
                     |  ^               ^   (tap-switch wells TW on TOP)
                     |  +- TRIM1[6:0]   +- window A (slice 1) or B (slices 2 to 6)
                     |                     of sar_ladder (VSS to TOP) <- TOP, SENSE -> sar_ladref (VREF)
                     +- BIT1..BIT6, READY1..READY6 -> sar_outreg (late slice's threshold code) -> DOUT[5:0] -> sar_testseq
```

## Results

The view says where a figure comes from: the extracted slice (the drawn comparator slice with its extracted wiring capacitance in all six positions, every other block on its schematic: transistor-level ngspice with the SKY130 models, junction areas and estimated wire loads), the model (the behavioural model of `model/`, whose parameters come from block runs on the extracted slice at the same corner), or the logic (the sequencer's RTL, or its routed netlist). Offset and trim are the worst over six slices, and the offset rows also the worst over 8 fixed-seed mismatch samples a corner. No whole CI run of the present commit has completed yet: the figures come from the run named in the last column, each a `signoff sim` run of the bench on the working tree of 2026-12-21 (the cells of this commit, except where the column names an earlier commit), or from the part of a CI run of f78b474 that finished before it was stopped.

| figure | value | limit | view | corner | run and bench |
|---|---|---|---|---|---|
| largest code error, 2.5 MHz at -1 dBFS | 1 LSB | at most 1 LSB | extracted slice | tt (ss_cold and ff_hot: CONVERT_CORNERS) | convert |
| converter gain, least-squares fit of code against input | 1.030 | within 1.5% of 1 (plan, not met) | extracted slice | tt | convert |
| residual offset after the tester search | 2.38 mV | at most 4.5 mV | extracted slice | ss_cold (1.91 at tt; 1.76 at ff_hot, 2 of 8 samples) | offset, CI run of f78b474 |
| untrimmed offset (quoted) | 38.2 mV | none (sigma budget 12 mV) | extracted slice | tt (37.4 at ss_cold) | offset, CI run of f78b474 |
| trim range, fine step, overlap (two nominal slices, fine steps at coarse 0 and 7) | 59.4 mV, 1.58 to 2.39 mV, 5.46 mV | at least 50 mV, 0.8 to 3 mV, at least 0 | extracted slice | tt, ss_cold, ff_hot | trim, with the present slice and the earlier reference loop |
| trim at the ten crossings | range at least 58.5 mV, fine step 1.44 to 2.74 mV | as above | extracted slice | nine crossings (ff_hot_rchigh gave no figure) | make crossings, doc/crossings.rst |
| phase margin of the ladder's reference loop | 76.9 deg | at least 60 deg | schematic loop, extracted slices as load | ff_hot (77.7 at tt, 79.0 at ss_cold) | ladder_loop |
| threshold ripple of a slice at full code, 30 mVpp at 3.125 MHz | 0.40 mVpp | at most 1 mVpp (project row) | schematic loop, extracted slices | ff_hot (0.33 at tt and ss_cold) | ladder_ripple |
| wake of the ladder after a 10 us VDD ramp | 33.7 us | at most 50 us (project row) | schematic loop, extracted slices as load | ss_cold (24.2 at tt, 18.2 at ff_hot) | ladder_wake |
| last decision to next sampling edge, 40 MS/s | 4.60 ns | at least 2 ns | extracted slice | ss_cold | timing |
| last decision to next sampling edge, 50 MS/s (stretch) | 5.44 ns | at least 2 ns | extracted slice | tt | timing50 |
| code error of a decision swept through its threshold | 1 LSB | at most 1 LSB (project row) | extracted slice | ss_cold and ff_hot (0 at tt) | late |
| spur from 30 mVpp supply ripple, every slice at code 0 | -47.2 dBFS | at most -44 dBFS | extracted slice | tt | ripple, a run made during the reference-loop change, before the deadline logic was final |
| power from VDD and VREF at 40 MS/s | 596.1 uW | at most 600 uW | extracted slice | tt | power |
| SNDR at 19.365 MHz, -1 dBFS, ripple on, after trim, 4096 points | 36.7 dB | at least 34 dB (stretch 35.5) | model | ss_cold (37.3 at tt, 37.4 at ff_hot) | model; tt with the threshold-ripple term, ss_cold and ff_hot before it |
| model against transistors, SNDR of 64 points at 18.125 MHz | AGREEMENT | within 1.5 dB | extracted slice and model | tt | agreement |
| test-mode counts off their prediction, 64 conversions | TESTMODE | 0 | extracted slice, sequencer RTL in d_cosim | tt | testmode |
| trim drift and decision memory in a 40 MS/s train | 0.085 mV, 0.019 mV | at most 0.3 mV each (plan, outside signoff run) | extracted slice | ff_hot (0.091, 0.018 at tt; ss_cold: TRAIN_SS) | train |
| hold time constant of the trim gates | 4.11 ns | at most 10 ns (project row) | extracted slice | sf, 1.62 V, -40 C, the worst of the ten crossings | slice_hold, make crossings |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic (RTL in Icarus) | | logic, CI run of 455453a (the sequencer is unchanged) |
| sequencer routing and DRC violations, setup and hold slack | 0, 9.61 ns, 0.18 ns | 0, at least 0 | logic (routed, sky130hd) | slow, fast | flow, CI run of 455453a |
| DRC errors and LVS of the drawn slice | 0, match | 0, match | layout | | signoff run signoff/sar_slice.toml --only drc,lvs |

CI_PARAGRAPH

Only the last line of `signoff run` decides sign-off, and only SIGNOFF PASS is signed off. While rows of `signoff/pending` stand, the converter's run ends SIGNOFF OPEN.

## Use

Two commands set up a fresh machine and run the work:

| command | what it does |
|---|---|
| `make convert` | installs the Python packages, runs one conversion record (2 + 16 conversions of a 2.5 MHz sine at -1 dBFS) of the whole converter at typical and prints the codes |
| `make test` | installs the Python packages, draws the slice, runs the unit tests (`python3 -m pytest tests`), then `signoff run` on every configuration in `signoff/` (signoff/sar.toml for the converter, signoff/sar_slice.toml for the drawn slice) |

`make layout` draws the comparator slice into build/gds/sar_slice.gds (`make test` does it first), `make picture` renders it to doc/sar_slice.png, `make blocks` runs the block benches at every corner, `make crossings` runs the shortest bench of each block and the trim, train and convert benches at ten crossings of the supply, temperature and passive ranges into doc/crossings.rst, `make plots` remakes the plots of the datasheet from fresh runs (the model at tt, trim at ss_cold and ff_hot, the reference loop at every corner), and `signoff sim signoff/sar.toml BENCH --corner tt` runs one bench at one corner. The datasheet is doc/datasheet.rst, and signoff/pending lists every figure and part not met or not built yet.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command, which runs the benches at every corner and judges each figure against the locked limits |
| ngspice 45 | every circuit simulation |
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models, MIM capacitors, res_high_po and the sky130_fd_sc_hd cells of the register |
| Python 3 with numpy and pytest | bench post-processing, the tester's trim search and the unit tests |
| matplotlib | the datasheet's plots (`make plots` only) |
| KLayout (Python module klayout.db) | draws the slice and renders its picture |
| Magic and netgen | DRC, extraction and LVS of the drawn slice, run by signoff |
| Icarus Verilog 13 | the sequencer's testbench and reset test, and the sequencer inside ngspice (d_cosim) in the test-mode run |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys | synthesis, place and route and timing of the sequencer on sky130hd |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and sar_core, which wires them |
| rtl/ | the test-mode sequencer sar_testseq (SystemVerilog) |
| flow/ | the sequencer's configuration and constraints for the OpenROAD flow |
| model/ | the behavioural model of the converter |
| layout/ | the klayout.db script that draws sar_slice, and the script that renders it |
| benches/ | ngspice decks of the whole converter, the slice command benches and their post-processing, and block benches under benches/blocks |
| gauge/ | measurement code (waveforms, spectrum, SNDR, power, decision margin) and the tester's trim search |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, with the inputs they read in tests/cases, the sequencer's testbenches in tests/logic and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, crossings and bench run times |

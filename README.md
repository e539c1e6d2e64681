# gauge-unrolled-sar

gauge-unrolled-sar is a 6-bit, 40 MS/s loop-unrolled SAR ADC on SKY130 for a multi-channel receiver SoC, where it digitizes a frequency-multiplexed baseband beside the digital demodulator. Six strong-arm comparator slices each make one decision a conversion and drive their own CDAC bit, and each slice's ready signal fires the next, so no SAR register sits in the loop. Every slice has coarse and fine calibration pairs fed from one shared resistor ladder, which a reference loop holds at fixed fractions of VREF. In the production test mode the CDAC top plates are shorted so that a tester can null the offset of every comparator at the common mode it sees in operation.

```
            rsrc                                                    VREF -- package -- 0.8 V reference
 VINP --/\/\--+   sar_sample         VTP ---+-----------+-----+        |
              +-- bootstrapped  --          | sar_cdac  |     |    drivers on VREF
 VINN --/\/\--+   CMOS switches      VTN ---+-----------+ sar_short (CAL)   ^ SWP, SWN[5:1]
                  (TRK)                     |                              |
 CLK --/\/\-- sar_clkgen -- TRK, CONV, CKREG|                              |
                                            v                              |
            CONV -> slice 1 -READY-> slice 2 -> ... -> slice 6 ------------+
                     |  ^               ^   (tap-switch wells TW on TOP)
                     |  +- TRIM1[6:0]   +- window A (slice 1) or B (slices 2 to 6)
                     |                     of sar_ladder (VSS to TOP) <- TOP, SENSE -> sar_ladref (VREF)
                     +- BIT1..BIT6 -> sar_outreg (CKREG) -> DOUT[5:0] -> sar_testseq (CAL, scan_out[5:0])
```

## Results

The view says where a figure comes from: the extracted slice (the drawn comparator slice with its extracted wiring capacitance in all six positions, every other block on its schematic: transistor-level ngspice with the SKY130 models, junction areas and estimated wire loads), the model (the behavioural model of `model/`, whose parameters come from block runs on the extracted slice at the same corner), or the logic (the sequencer's RTL, or its routed netlist). Offset and trim are the worst over six slices, and the offset rows also the worst over 8 fixed-seed mismatch samples a corner. Every figure comes from the CI run of `signoff run` on the configuration named, commit 455453a, unless the last column says otherwise.

| figure | value | limit | view | corner | run and bench |
|---|---|---|---|---|---|
| largest code error, 2.5 MHz at -1 dBFS | 1 LSB | at most 1 LSB | extracted slice | tt, ss_cold, ff_hot | signoff/sar.toml, convert |
| residual offset after the tester search | 2.15 mV | at most 4.5 mV | extracted slice | ss_cold (1.84 at tt, 1.68 at ff_hot) | signoff/sar.toml, offset |
| untrimmed offset (quoted) | 40.9 mV | none (sigma budget 12 mV) | extracted slice | ff_hot (tt, ss_cold, ff_hot) | signoff/sar.toml, offset |
| trim range | 59.4 mV | at least 50 mV | extracted slice | ff_hot (60.7 at tt, 62.7 at ss_cold) | signoff/sar.toml, trim |
| fine step | 1.39 to 2.40 mV | 0.8 to 3 mV | extracted slice | tt, ss_cold | signoff/sar.toml, trim |
| coarse/fine overlap | 4.74 mV | at least 0 | extracted slice | tt | signoff/sar.toml, trim |
| trim range, slice configuration | 59.4 mV | at least 50 mV | extracted slice | ff_hot (60.7 at tt, 62.7 at ss_cold) | signoff/sar_slice.toml, trim |
| DRC errors and LVS of the drawn slice | 0, match | 0, match | layout | | signoff/sar_slice.toml |
| phase margin of the ladder's reference loop | 68.7 deg | at least 60 deg | schematic loop, extracted slices as load | ff_hot (71.0 at tt, 74.3 at ss_cold) | signoff/sar.toml, ladder_loop |
| last decision to next sampling edge, 40 MS/s | 5.59 ns at the code centres 0, 15, 16, 31, 32, 47, 48 and 63; an input nearer a code edge leaves less | at least 2 ns | extracted slice | ss_cold | signoff/sar.toml, timing |
| last decision to next sampling edge, 50 MS/s (stretch) | 5.60 ns | at least 2 ns | extracted slice | tt | signoff/sar.toml, timing50 |
| spur from 30 mVpp supply ripple | -47.9 dBFS | at most -44 dBFS | extracted slice | tt | signoff/sar.toml, ripple |
| power from VDD and VREF at 40 MS/s | 561 uW | at most 600 uW | extracted slice | tt | signoff/sar.toml, power |
| SNDR at 19.365 MHz, -1 dBFS, ripple on, after trim, 4096 points | 36.7 dB | at least 34 dB (stretch 35.5) | model | ss_cold (37.2 at tt, 37.3 at ff_hot) | signoff/sar.toml, model |
| DNL and INL, largest | 0.20, 0.20 LSB | quoted | model | tt, ss_cold | signoff/sar.toml, model |
| model against transistors, SNDR of 64 points at 18.125 MHz | 0.25 dB (37.0 and 37.3 dB) | within 1.5 dB | extracted slice and model | tt | signoff/sar.toml, agreement |
| test-mode counts off their prediction, 64 conversions | 0 of 6 | 0 | extracted slice, sequencer RTL in d_cosim | tt | signoff/sar.toml, testmode |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic (RTL in Icarus) | | signoff/sar.toml, logic |
| sequencer routing and DRC violations | 0 | 0 | logic (routed, sky130hd) | | signoff/sar.toml, flow |
| sequencer setup and hold slack, 5% derate | 9.61 ns, 0.18 ns | at least 0 | logic (routed, sky130hd) | slow, fast | signoff/sar.toml, flow |
| Walden figure of merit, P / (2^ENOB fs) | 238 fJ per step | | transistor power, model ENOB | tt | power and model |
| trim drift and decision memory in a 40 MS/s train (goals) | 0.145 mV, 0.079 mV | at most 0.3 mV each | extracted slice | ss_cold (drift 0.095 at tt, 0.136 at ff_hot) | `signoff sim signoff/sar.toml train` at 23950d5, outside signoff run |
| hold time constant of the trim gates (goal) | 3.68 ns | at most 10 ns | extracted slice | ss_cold (2.29 at tt, 1.81 at ff_hot) | `signoff sim ... slice_hold` at 23950d5, outside signoff run |

A whole CI run (`.ci/run` on a clean clone with an empty HOME, commit 455453a, this machine's 8 cores, no other simulation on them) took 4,556 s of wall time for `make test`, and used 351 min of user and 3.1 min of system CPU (5.9 CPU-hours). pytest passed 253 tests. signoff/sar.toml ended SIGNOFF OPEN: spec 19 of 19 items passed in 3,483 s, the three planted faults were caught in 756 s, and only the three goals stand open, on signoff/pending as 'tool:' rows because signoff run does not run the benches that measure them. signoff/sar_slice.toml ended SIGNOFF PASS. The wall time is over the 30 minutes aimed at and within CI's 120, and the CPU time is over the 4 CPU-hours aimed at: the three 64-conversion runs (ripple, agreement, testmode) each take about 32 minutes of one core and start only after the offset samples, because signoff starts the benches in the order of the rows of the locked limits file, and the model bench and its planted fault take about 8 CPU-min a corner each (doc/bench_times.rst).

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

Bench run times
===============

Each bench below was timed with ``/usr/bin/time`` around ``signoff sim signoff/sar.toml BENCH --corner CORNER`` on this machine, one core for each ngspice run. The times are user CPU seconds of the whole run, ngspice and post-processing together. The whole-converter decks run at reltol = 1e-4 and trtol = 30 with KLU and a 50 ps maximum step, and the slice benches at reltol = 1e-4 with KLU and a 50 ps step. The first rows are runs of 2026-12-20 on the extracted slice as it is now, with seven other runs on the cores; the rows marked schematic are the earlier runs on the schematic slice.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Work
     - Limit in sar.toml
   * - convert
     - tt
     - 454 s
     - 18 conversions (25 s each), with the first ladder
     - 20 min
   * - offset
     - tt
     - 250 s a sample (2 samples, 505 s)
     - 6 slices: 10-step bisection, both ends of the trim line, a window of 4 codes decided to 5.5 ns, repeat and 9-step bisection
     - 20 min
   * - train
     - tt, ss_cold, ff_hot
     - 1745 to 1805 s (17 minutes of wall time)
     - thresholds, gains and trim gains of six slices, then two 12-conversion trains at 40 MS/s
     - 45 min
   * - convert, schematic
     - tt
     - 284 s
     - 18 conversions (16 s each)
     - 
   * - offset, schematic
     - tt, ss_cold, ff_hot
     - 95 to 102 s a sample
     - as above, the window decided to 3.5 ns
     - 
   * - train, schematic
     - tt, ff_hot
     - 1020 to 1046 s
     - as above
     - 

The extracted slice adds about 1,380 wiring capacitances to each of the six slices, and a conversion costs 25 CPU-s against the 20 aimed at; an offset sample costs 4.2 CPU-min against the 2.5 aimed at, and the train bench 30 CPU-min a corner against 5. Before the truncation tolerance was loosened, convert took 514 s at tt on the schematic (29 s a conversion), and the offset bench took 263 s a sample, when it decided every one of the 71 codes of the trim line. The train bench runs every operating-point decision of its last conversion at a 1 ps step.

Whole run
---------

``.ci/run`` on a clean clone with an empty HOME (commit 23950d5, the extracted slice in all six positions of every bench of signoff/sar.toml) took 3,530 s of wall time on this machine's 8 cores. ``make test`` used 204 min of user and 1.7 min of system CPU, as the shell's ``times`` reports for its children, which is within the 4 CPU-hours aimed at. During its first 8 minutes four ngspice runs outside CI (two train benches) shared the cores, and one more during the following 25 minutes (block benches of the slice). signoff/sar.toml spent 2,800 s on its rows and 467 s on the planted fault, and signoff/sar_slice.toml 253 s on its trim rows.

The wall time is over the 30 minutes aimed at. The ripple bench ran for 1,675 s, but signoff started it 1,123 s into the spec stage, after convert, the 24 offset samples and trim: it started the benches in the order of the rows of the locked limits file, not in the order of sar.toml, so listing ripple first did not make it start first. From the start of each run to its last output, in that CI run: convert 666 s at tt and 691 s at ss_cold, power 484 s, timing 294 s at ss_cold, an offset sample 266 to 349 s, trim 350 s at tt, every run sharing the cores with seven others. signoff run does not run the train and slice_hold benches (see signoff/pending), so their cost is not in these figures.

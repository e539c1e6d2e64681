Bench run times
===============

Each bench below was timed with ``/usr/bin/time`` around ``signoff sim signoff/sar.toml BENCH --corner CORNER`` on this machine, one core for each ngspice run. The times are user CPU seconds of the whole run, ngspice and post-processing together. The whole-converter decks run at reltol = 1e-4 and trtol = 30 with KLU and a 50 ps maximum step, and the slice benches at reltol = 1e-4 with KLU and a 50 ps step. The convert, offset and train rows are runs of 2026-12-20 on the extracted slice, with seven other runs on the cores. The CDAC row compares the two forms of the array side by side. The model, agreement, testmode, flow and logic rows come from the CI run of 455453a, as each bench printed its own CPU time. The rows marked schematic are the earlier runs on the schematic slice.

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
   * - convert, CDAC units as separate instances
     - tt
     - 545 s against 531 s
     - the same 18 conversions with the array written as 124 unit instances and with m, run side by side on the same load; the codes are equal
     - 20 min
   * - model
     - tt, ss_cold, ff_hot
     - 499, 461 and 584 s
     - CDAC half charges and top-plate .ac, comparator noise (.noise of one finger and one transient decision), a 20-conversion sampler transient with ripple, then two mismatch draws of six slices (offset, trim transfer, count tables, residual bisection) and of every CDAC unit; the model itself takes seconds
     - 20 min
   * - agreement
     - tt
     - 1,887 s
     - 66 conversions of the whole converter (about 27 s each), nominal slices at code 0, CDAC and sampler runs, then the model
     - 60 min
   * - testmode
     - tt
     - 33 CPU-min (2.6 for the slice runs, 30.4 for the converter)
     - nulls from slice runs, then 76 clocks of the whole converter with the sequencer in d_cosim: 2 + 64 conversions and the scan
     - 60 min
   * - flow
     - none
     - 251 s (216 s of wall time, 2 threads)
     - synthesis, floorplan, placement, clock tree, routing, final reports at the slow and fast corners and KLayout DRC of the sequencer
     - 15 min
   * - logic
     - none
     - about 1 s
     - the sequencer's testbench and reset test in Icarus
     - 2 min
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

``.ci/run`` on a clean clone with an empty HOME (commit 455453a, with the model, agreement, testmode, logic and flow benches and three planted faults) took 4,556 s of wall time for ``make test`` on this machine's 8 cores, with no other simulation on them. ``make test`` used 351 min of user and 3.1 min of system CPU, as the shell's ``times`` reports for its children, which is 5.9 CPU-hours against the 4 aimed at. signoff/sar.toml spent 3,483 s on its rows and 756 s on the planted faults (the model fault reruns the model bench at three corners, two at a time), and signoff/sar_slice.toml 308 s on its trim rows.

From the CI run's files, signoff started the benches in the order of the rows of the locked limits file, not in the order of sar.toml: the 24 offset samples and the three convert corners first (the last offset sample ended 19 minutes into the spec stage), then trim, timing, logic, model, flow and power, and only then ripple, agreement and testmode, which ended about 51, 55 and 57 minutes into it. Listing the three 64-conversion benches first in sar.toml therefore did not make them start first. Each of them costs about 32 minutes of one core, since a whole-converter conversion costs about 27 CPU-s on the extracted slice against the 20 aimed at.

The earlier CI run of 23950d5, before the model, the test-mode run and the sequencer, took 3,530 s and 204 min of user CPU.

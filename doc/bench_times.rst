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

The extracted slice adds about 1,380 wiring capacitances to each of the six slices, and a conversion costs 25 CPU-s against the 20 aimed at; an offset sample costs 4.2 CPU-min against the 2.5 aimed at, and the train bench 30 CPU-min a corner against 5. Before the truncation tolerance was loosened, convert took 514 s at tt on the schematic (29 s a conversion), and the offset bench took 263 s a sample, when it decided every one of the 71 codes of the trim line. Until the changes of the next section, the train bench ran every operating-point decision of its passes for thresholds and gains at a 1 ps step from 2 ns before the CONV edge.

Slice searches
--------------

The offset, model and train benches were timed before and after the changes below at tt, old and new one after the other on the same cells and seeds, with other workers' runs on the cores (a load of five to eight on eight cores), so the times move by about 20% from run to run. The old runs are the benches of commit a40b81f, the new ones the benches as they stand, each pair on the same cells.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and run
     - Before
     - After
     - Figures, before and after
   * - offset
     - tt, 2 samples, ``signoff sim ... offset --samples 2 -j 1``
     - 567 s (284 s a sample)
     - 461 s (230 s a sample)
     - samples 1 and 2: residual_mv 1.445 and 1.914 mV, untrimmed_mv 14.160 and 29.199 mV, before and after
   * - offset
     - ss_cold and ff_hot, 2 samples each, after only
     -
     - 336 s and 503 s
     - residual_mv 1.680 and 1.836 mV at ss_cold, 1.367 and 1.758 mV at ff_hot
   * - model
     - tt, ``signoff sim ... model``
     - 528 s
     - 414 s
     - sndr_db 37.249, dnl_lsb 0.1129, inl_lsb 0.1219, the same to the last digit
   * - model
     - ss_cold and ff_hot, after only
     -
     - 373 s and 549 s
     - sndr_db 36.712 and 37.362 dB, dnl_lsb 0.1845 and 0.0867, inl_lsb 0.1797 and 0.1036
   * - train
     - tt, the bench's own commands with signoff's environment
     - 2,591 s (26 minutes of wall time)
     - 1,788 s (30 minutes of wall time)
     - drift_mv 0.0945 and 0.0905, memory_mv 0.0198 and 0.0182, every slice's memory within 0.003 mV

In the offset and model benches every search on one netlist and mismatch draw now runs in one ngspice process in pipe mode, which loads the netlist once and takes the control lines of each step from the bench, so that the bench reads each step's decisions before it chooses the next. The window of decisions around the null that the trim line predicts shrank from four codes to two, with the codes decided so far kept from one walk to the next, and the residual bisection starts from the repeated decision's side of the null (six steps over 5 mV in place of nine over +/-20 mV, to the same 0.078 mV). The operating point of each decision goes to gmin stepping at once (noopiter), since plain Newton never converged on six extracted slices and spent its 100 iterations first. An offset sample now makes 23 to 27 decisions against 28 to 32, and a decision costs 5 to 10 CPU-s with its operating point (about 45% of it), so a sample cannot reach the 50 CPU-s aimed at by fewer processes. Loading the netlist is not the lever either: it takes about 2 s in signoff's environment (ngbehavior = hsa and ng_nomodcheck), against 26 s in a plain ngspice.

Slice 6 of the second offset sample at tt sits 0.04 mV from its null at t = -6. Its decision there came out 1 in the old run and 0 in the new one, so the search chose t = -5 (1.680 mV) in one and t = -6 (0.039 mV) in the other. The worst of the sample, slice 1 at 1.914 mV, did not move.

The train bench's passes for thresholds and gains now run in one process, start 0.3 ns after the operating point in place of 2 ns, and stop 0.1 ns after the latest pre-regeneration point of the first pass, still on a 1 ps step. That takes a decision of the centred pass from 3,514 to 883 time points with the same pre-regeneration differentials to the last printed digit, and the two passes from 7.8 to 2.3 minutes of wall time. The two histories run as two copies of the fixture in one circuit, with the 2 ps breakpoints through the last conversion, and the train is six conversions long in place of twelve. In a 12-conversion trial at tt the trim gates of the slice with the largest drift (slice 3) moved 11 uV after the sixth conversion, which is 4 uV at the input, while slice 1 (window A) kept creeping by about 5 uV a conversion, 1.5 uV at the input. Twelve conversions without the breakpoints gave 0.0957 mV of drift and six gave 0.0920 mV, so most of the 4% that drift_mv lost comes from the shorter train. The new train run at tt was the bench's own code run outside signoff with signoff's environment and the whole record written out, to follow the gates from conversion to conversion.

The train corner still costs about 30 CPU-min, because the breakpoints through the last conversion cost most of it for both copies. Without them the two copies share one time grid, and the train took 539 s in all, but the memory figure came out 0.098 mV (slice 6) against 0.020 mV, so the breakpoints stay. Neither the train nor the offset and model benches reach their budgets (4 CPU-min a train corner, 50 CPU-s an offset sample, 4 CPU-min a model corner).

Whole run
---------

``.ci/run`` on a clean clone with an empty HOME (commit 455453a, with the model, agreement, testmode, logic and flow benches and three planted faults) took 4,556 s of wall time for ``make test`` on this machine's 8 cores, with no other simulation on them. ``make test`` used 351 min of user and 3.1 min of system CPU, as the shell's ``times`` reports for its children, which is 5.9 CPU-hours against the 4 aimed at. signoff/sar.toml spent 3,483 s on its rows and 756 s on the planted faults (the model fault reruns the model bench at three corners, two at a time), and signoff/sar_slice.toml 308 s on its trim rows.

From the CI run's files, signoff started the benches in the order of the rows of the locked limits file, not in the order of sar.toml: the 24 offset samples and the three convert corners first (the last offset sample ended 19 minutes into the spec stage), then trim, timing, logic, model, flow and power, and only then ripple, agreement and testmode, which ended about 51, 55 and 57 minutes into it. Listing the three 64-conversion benches first in sar.toml therefore did not make them start first. Each of them costs about 32 minutes of one core, since a whole-converter conversion costs about 27 CPU-s on the extracted slice against the 20 aimed at.

The earlier CI run of 23950d5, before the model, the test-mode run and the sequencer, took 3,530 s and 204 min of user CPU.

New benches and the deadline logic
----------------------------------

The late bench took 667 s at tt, 648 to 718 s at ss_cold and 773 s at ff_hot (its own printed CPU, signoff sim on the working tree with other runs on the cores), against the 2 CPU-min planned. ladder_wake and ladder_ripple take about 50 and 55 CPU-s a corner. The deadline logic (twelve more kit flip-flops and gates, and the long-channel EARLY and DEADLINE stages) makes a whole-converter conversion about 22% dearer: convert at tt took 839 user seconds with the cells of a40b81f and 1,020 with the present cells, run side by side on the same load of about ten runs on eight cores, where each run is about 1.8 times slower than on a machine with one run a core.

Whole run of f78b474
--------------------

A whole ``.ci/run`` of f78b474 was started on a clean clone with an empty HOME, while five other simulations shared the eight cores. The three convert corners ran out of their 20 minutes, and the testmode bench stopped at once on a call that the cheaper slice searches had changed (mended in the next commit, with the agreement bench, which had the same call). The run was stopped after 37 minutes, when the 24 offset samples had finished (the worst residual 2.38 mV) and ripple, trim, timing, timing50 and power were still running, so it gives no whole-run CPU or wall time. The bench limits were then raised to 40 minutes for the whole-converter benches of 18 conversions and 90 minutes for those of 64, to leave room for a loaded machine. From the per-bench figures above, a whole run is estimated at about 8 CPU-hours (the 5.9 of 455453a, plus about 1.5 for the train at three corners, 0.6 for the late bench and 0.5 for the dearer conversions, less about 0.5 saved in the slice searches), against the 3 planned. Scaled from the 76 minutes of 455453a, that is about 100 minutes on eight cores, inside CI's 120 with little margin, and it would not fit on two (signoff/pending: ci_cpu_budget).

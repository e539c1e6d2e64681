Bench run times
===============

Each bench below was timed with ``/usr/bin/time`` around ``signoff sim signoff/sar.toml BENCH --corner CORNER`` on this machine, one core for each ngspice run. The times are user CPU seconds of the whole run, ngspice and post-processing together, on the schematic. The whole-converter decks run at reltol = 1e-4 and trtol = 30 with KLU and a 50 ps maximum step, and the slice benches at reltol = 1e-4 with KLU and a 50 ps step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Work
     - Limit in sar.toml
   * - convert
     - tt
     - 284 s
     - 18 conversions (16 s each), with the first ladder
     - 20 min
   * - offset
     - tt
     - 102 s a sample
     - 6 slices: 10-step bisection, both ends of the trim line, a window of 4 codes, repeat and 9-step bisection
     - 20 min
   * - offset
     - ss_cold, ff_hot
     - 95 s a sample
     - as at tt
     - 20 min
   * - train
     - tt
     - 1046 s
     - thresholds, gains and trim gains of six slices, then two 12-conversion trains at 40 MS/s
     - 20 min
   * - train
     - ff_hot
     - 1020 s
     - as at tt
     - 20 min

Before the truncation tolerance was loosened, convert took 514 s at tt (29 s a conversion), and the offset bench took 263 s a sample, when it decided every one of the 71 codes of the trim line. The ripple bench runs 68 conversions and is the longest single run, so it is listed first in sar.toml and starts first. The train bench costs about 17 CPU-min a corner, against the 5 CPU-min aimed at, because every operating-point decision of its last conversion runs at a 1 ps step.

Whole run
---------

@WHOLE@

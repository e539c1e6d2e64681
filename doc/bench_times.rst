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

``.ci/run`` on a clean clone with an empty HOME (commit 2906ceb) took 2,055 s of wall time on this machine's 8 cores. ``make test`` used 104 min of user and 1.1 min of system CPU, as the shell's ``times`` reports for its children, which is within the 4 CPU-hours aimed at. During its first 11 minutes, two runs outside CI (the train bench at ss_cold and signoff/sar_slice.toml) shared the cores. signoff/sar.toml spent 1,504 s on its rows and 271 s on the planted fault, and signoff/sar_slice.toml about 10 minutes, most of it the trim bench on the extracted slice at three corners. signoff run does not run the train and slice_hold benches (see signoff/pending), so their cost is not in these figures.

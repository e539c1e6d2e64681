Bench run times
===============

Each bench was timed once with ``/usr/bin/time`` around ``signoff sim signoff/sar.toml BENCH --corner CORNER``, on one core of this machine for each ngspice run. The times are user CPU seconds of the whole run, ngspice and post-processing together, on the schematic. The whole-converter decks run at reltol = 1e-4 with KLU and a 50 ps maximum step, and the slice benches at reltol = 1e-4 with KLU and a 50 ps step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Work
     - Limit in sar.toml
   * - convert
     - tt
     - 514 s
     - 18 conversions (29 s each)
     - 20 min
   * - convert
     - ss_cold
     - 534 s
     - 18 conversions
     - 20 min
   * - convert
     - ff_hot
     - 519 s
     - 18 conversions
     - 20 min
   * - power
     - tt
     - 486 s
     - 18 conversions
     - 20 min
   * - timing
     - ss_cold
     - 308 s
     - 9 conversions and a half period
     - 20 min
   * - timing50
     - tt
     - 279 s
     - 9 conversions and a half period
     - 20 min
   * - ripple
     - tt
     - 1828 s
     - 68 conversions
     - 60 min
   * - offset
     - tt
     - 263 s a sample
     - 6 slices, 91 decisions each (10-step bisection, 71 codes, repeat and 9-step bisection)
     - 20 min
   * - trim
     - tt
     - 252 s
     - 2 windows, every code of the trim tables
     - 20 min
   * - trim
     - ss_cold
     - 244 s
     - as at tt
     - 20 min
   * - trim
     - ff_hot
     - 240 s
     - as at tt
     - 20 min

A whole-converter conversion costs about 29 s of one core, above the 15 to 25 s budgeted. The tighter tolerance that the slices need (see the design notes) costs about twice the time at the default, and KLU wins back 45% of it.

The offset row runs 8 mismatch samples at each of three corners, so the offset bench costs about 105 CPU-min in a whole signoff run, the largest share. The ripple bench is the longest single run and sets the least wall time of a signoff run. The block benches (``make blocks``) took 11 CPU-min for all eleven at three corners.

On this machine's 8 cores, ``make test`` in .ci/run on a clean clone took 2,498 s. Its signoff run spent 2,162 s on the specification rows and 331 s on the planted fault. The ripple run starts after the 24 offset samples in signoff's queue, and for its last 25 minutes it runs alone, so the whole run is about 12 minutes above the 30 minutes aimed at.

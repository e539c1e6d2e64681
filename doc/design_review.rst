Design review
=============

The architecture was reviewed against the specification before any circuit was designed. Concrete cases were worked through it (ordinary operation, limits and mode changes, and the budgets) by reading and arithmetic, and the device figures behind the two switch findings were checked with an ngspice operating point on the ss models at -40 C and 1.62 V. Every finding below was fixed in the architecture before design started, and no limit of the specification was eased.

Pending keys refer to rows of ``signoff/pending``. Benches are those of ``signoff/sar.toml``, block benches are run by ``make blocks``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain CMOS transmission gate is off near mid-rail at ss_cold. At 0.9 V the NMOS threshold is 0.91 V against 0.72 V of gate drive and the PMOS threshold 1.02 V against 0.90 V, so samples near vcm repeat the previous one.
     - serious
     - sar_sample is a bootstrapped switch with a constant gate-source voltage, built from 1.8 V devices with every oxide within VDD.
     - block bench sample_ron at tt, ss_cold and ff_hot; convert at ss_cold
   * - 2
     - The top-plate parasitic is 2.5 to 5 units, not one. With 53 fF on 20 fF units the gain is 0.95 and a -1 dBFS peak converts 2 LSB high.
     - serious
     - A 64 Cu node made of 62 Cu and about 2 Cu of parasitics, Cu of 30 to 35 fF, no switch dummies, gain within 3% at every corner.
     - block bench cdac_settle (Cp and gain); convert at tt and ff_hot
   * - 3
     - Trim gates biased from a VDD-scaled midpoint while the decision common mode runs from 0.9 to 1.2 V give a fine-step spread of 3.5 to 11 across corners against the 2.1 that range and step allow.
     - serious
     - Only decision 1 moves the common mode, two tap windows on one string hung from VREF to VDD, each window centred at or above its common mode.
     - trim at tt, ss_cold and ff_hot, both windows
   * - 4
     - CDAC pull-ups to VREF made of low-threshold PMOS have about 0.05 V of overdrive at ss_cold, so settling the MSB needs 0.35 to 1.3 mm of width and its gate power breaks the power row.
     - serious
     - Low-threshold NMOS pull-up with its gate swung to VDD, and a small low-threshold PMOS keeper with its n-well on VREF.
     - block bench cdac_settle at ss_cold; power at tt
   * - 5
     - An inverter on VREF driven by a signal that rises on the decision pulls bits 1 and 2 down instead of up, so every input converts to 0 or 63.
     - serious
     - The reset level and move of every CDAC half are fixed in the switching table of the CDAC.
     - convert at tt; planted fault ``bit3_sides``
   * - 6
     - In test mode the switched CDAC side leads and the short must drag the other along, leaving about 8 mV at decision 2 at ss_cold against 0.2 mV allowed.
     - serious
     - In test mode bit 1 raises one half on each side and bits 2 to 5 hold, so no differential step forms and the short needs only 2 kohm.
     - block bench cdac_cal; pending ``sar:spec:testmode_counts``
   * - 7
     - A search that sweeps coarse codes at fine 0 loses nulls between 28 and 35 fine steps, and with counts of only 0 and 64 a pick of the count nearest 32 has no winner.
     - serious
     - Linear search along the whole signed line, one canonical code a correction, choice between the two bracketing codes, ties toward the smaller correction, failure when the table never crosses.
     - tests/test_search.py; offset at every corner
   * - 8
     - About 40 ms a timepoint for the whole converter puts the 64-conversion runs past a 30-minute run limit, a bisection trim table at 768 codes takes hours a corner, and serial scan adds 40% to the test-mode run.
     - serious
     - At most 1,200 MOSFETs, slice benches that count decisions, two-point trim tables checked by decisions, six scan lanes, 60-minute limits on the long runs, full tables as make targets.
     - doc/bench_times.rst
   * - 9
     - With 64 points and the input at bin 7, bins 2, 5 and 12 hold quantization harmonics, and some input phases put bin 5 at -41 dBFS with no ripple at all.
     - minor
     - The ripple bench sets the input phase where an ideal 6-bit quantizer leaves those bins below -52 dBFS, and prints the ideal figure.
     - ripple at tt (ideal_spur_dbfs); tests/test_quantizer.py
   * - 10
     - Read against the falling clock edge, the decision margin is at least 12.5 ns and can never fail, while decisions in the last nanosecond before the register edge would be lost.
     - serious
     - The margin is taken to the rising clock edge that ends the conversion and clocks the register.
     - timing at ss_cold; timing50 at tt
   * - 11
     - The error budget was written in uV^2 where mV^2 was meant.
     - minor
     - Corrected in the architecture.
     - none needed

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
     - block bench cdac_cal; testmode, which prints VTP - VTN at every FIRE edge in test mode (0.45 to 0.50 mV on slices 3 to 6 at tt, pending ``sar_cdac_testmode_residue``)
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

Second round
------------

The landed schematic was then reviewed from its netlists and from runs outside CI: the trim bench at crossings of the supply and temperature ranges, and a whole-converter run at ss_cold with slices 1 and 2 at full trim codes and their trim gates and ladder taps saved. The revised architecture (referenced ladder, trim in operation, crossings, layout) went with the specification to one reviewer who had no part in it and worked by reading and arithmetic. Findings 12 to 16 come from the runs and netlists, 17 to 20 from that reading. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The string hung from VREF to VDD, so the fine step followed the supply (1.8 times over 1.62 to 1.98 V at ff and 85 C). The locked corners hid it. ff, 1.62 V, 85 C gave 41.7 mV of range, sf, 1.62 V, -40 C gave 48.4 mV, and ff, 1.98 V, -40 C a 3.01 mV step.
     - serious
     - The string runs from VSS to TOP, and sar_ladref holds one of its taps at a fixed fraction of VREF through a PMOS pass device, so the tap step and the window centres no longer move with VDD.
     - trim at tt, ss_cold and ff_hot; ``make crossings`` (doc/crossings.rst)
   * - 13
     - With slices 1 and 2 at full codes at ss_cold, the window taps sagged up to 16 mV over eight conversions, window A closed by about 6%, and the fine-gate differential of slice 1 moved 7.6 mV (about 0.5 mV at the input). The slice benches start from an operating point and see none of it.
     - serious
     - A MIM capacitor on every window tap, hold capacitors sized against the kick, and a train bench fired in the converter's order.
     - train goals drift_mv and memory_mv at tt, ss_cold and ff_hot
   * - 14
     - With exactly 0 V at the input at ss_cold the codes alternated 32, 31, 32, 31, so each decision left a memory for the next.
     - serious
     - As 13.
     - train goal memory_mv
   * - 15
     - The sampler and the CDAC drivers left out their p-well to deep n-well junctions (about 17 fF a side in the sampler).
     - minor
     - Each isolated p-well carries the kit's p-well to deep n-well diode, sized from an estimate of the well.
     - sample_track; convert
   * - 16
     - Each CDAC half was one instance with m, and copies made with m share one mismatch draw, so no run can show unit mismatch.
     - minor
     - Separate unit instances, together with the behavioural model.
     - model, which prints the drawn spread of every CDAC half (0.09% to 0.25% rms in the CI run of 455453a)
   * - 17
     - A loop bench opened at the amplifier output, its highest-impedance node, takes the pass gate off the amplifier and moves its pole from about 0.3 to 5 MHz, so it reads 19 to 28 degrees more margin than the loop has. That node is no port either.
     - serious
     - The loop is two cells, sar_ladref and sar_ladder, joined by SENSE and TOP. The bench breaks SENSE at the amplifier's input, a gate fed from a string node, with the pass gate left on the amplifier.
     - block bench ladder_loop at tt, ss_cold and ff_hot (row ladder_stability)
   * - 18
     - Low-threshold PMOS tap switches with their well on VDD are cut off at the low taps of window A (0.35 to 3.4 Mohm for 1 um at ss, 1.98 V and -40 C), so the hold node settles in microseconds, rectifies the kick, and a 12-conversion train shows only part of the drift.
     - serious
     - The switches' well is TW, tied to the string top, and the windows, switch sizes and hold capacitors are chosen for a hold time constant of at most 10 ns at the worst tap, corner and crossing. The train runs at least five time constants, and the tester waits five after each code change.
     - block bench slice_hold at every corner and crossing; train
   * - 19
     - LAD straps running from edge to edge would join window A of slice 1 to window B of slice 2 where the slices abut, and no trim would remain. Nothing checks the join, since sar_core is not drawn.
     - serious
     - LAD14 to LAD0 are pins inside the slice, reached by the core's routing. Only the rails, TW, VTP, VTN and CONV run from edge to edge.
     - tests/test_layout.py on the built GDS
   * - 20
     - At 29 s a conversion and 4.4 CPU-min an offset sample, a whole signoff run of the finished design is about 7 CPU-hours, at least 53 minutes on 8 cores and three and a half hours on 2, against CI's 120 minutes.
     - minor
     - The benches aim at 4 CPU-hours for a whole run, and the long whole-converter benches are listed first so that they start first.
     - doc/bench_times.rst

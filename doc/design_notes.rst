Design notes
============

Each note records a design failure met while the blocks were built, its cause and its fix. Figures are from runs of the benches named in each note, on the schematic unless the note names the extracted slice.

CDAC
----

Bit 1 settled too slowly at ss_cold
   Bit 1 took 0.88 ns to settle to 6 mV at ss_cold against 0.6 ns. With its body at VSS and its source near 0.8 V, the low-threshold NMOS pull-up had almost no overdrive (23 uA at 20 mV for 10 um). Its body is now tied to its source in an isolated p-well, which gives 58 uA, and bit 1 settles in 0.40 ns (cdac_settle).

Bit-1 step disturbed the lower bits
   The bit-1 step kicks the VREF-held bottom plates of bits 2 to 5, which recovered slowly through the same weak pull-ups. The same body-to-source connection cured it.

Bit 2 settled too slowly
   Bit 2 took 0.56 ns against 0.4 ns because a 2/4 inverter drove a 24 um pull-up gate, the opposite pull-down and the next inverter. A tapered chain (NAND, then 2/4, 6/12 and 8/16 inverters) brings it to 0.38 ns.

Bench clock inverted
   The first cdac_settle run had the TRK source inverted, so the top plates floated and the gain read 0.19. The bench was corrected.

Comparator slice and ladder
---------------------------

Fine step far from a quarter of the coarse step at the corners
   With standard-threshold devices the fine step at ss was 0.99 mV, where a quarter of the coarse step gave 1.76 mV. The kit scales each MOSFET's corner threshold shift by the instance's own W and W L, so the narrow fine pair moved about 2.8 times as far as the input pair. All three pairs became low-threshold devices, where the ratio is about two.

Trim range short at ss_cold
   The fine step still spread by 2.4 between ss_cold and ff_hot, against the 2.1 that the range and step limits allow together. Vs follows VDD - VREF (1.44 times between the corners), and the trim pairs' share of the gain rose with the window centres. A wider tail (5 to 10 um) brought the spread to 2.4, and the trim bench gave 49.1 mV of range at ss_cold. The calibration pairs now sit at twice the input pair's length with a quarter and a sixteenth of its W/L, so their corner shift is smaller than the input pair's, and the ladder grew from 67 to 72 units. The range at ss_cold is 58.9 mV and the largest fine step at ff_hot 2.57 mV (trim).

Ready delay too long
   Four long-channel stages gave 1.1 ns from decision to READY at ss_cold. Two stages give 0.64 ns, which still covers the 0.40 ns that bit 1 takes to settle there.

Decisions wrong at a coarse time step
   Thresholds found with a 40 ps maximum step were off by up to 7 mV at the ends of the trim range, and a 10 ps step at the default reltol still missed a 5 ps reference by 2.2 mV. The slice benches run a 50 ps step at reltol = 1e-4, which lands within 0.1 mV of the reference.

Offset bench too slow
   The first offset bench took 8.4 CPU-min a sample with 12-step bisections. Ten- and nine-step bisections, one ngspice session for the whole sweep of 71 codes and KLU bring it to 4.4 CPU-min a sample, with the same figures as without KLU.

Offset bench still the largest share of a signoff run
   At 4.4 CPU-min a sample, the 24 offset samples took about 105 CPU-min of each signoff run. The count table is now built from each slice's threshold at code 0 and its thresholds at both ends of the trim line (from the pre-regeneration differential at two inputs), and only a window of four codes around the predicted null is decided. The window moves when its decisions do not bracket the null. Two samples at tt took 205 CPU-s together (1.7 CPU-min a sample), with residuals of 2.46 and 1.99 mV.

READY late near the null at ss_cold
   Six of eight ss_cold samples failed because READY had not risen 2.2 ns after firing, since a decision close to the null regenerates slowly. Decisions whose READY is checked now run for 3.5 ns.

Repeated decision at the null
   The first whole signoff run failed one ss_cold sample because slice 5 decided 0 at its chosen code in the sweep and 1 when the second session repeated that code. Its residual offset was 0.12 mV, so another history of decisions was enough to tip it. The repeat must now agree only where the residual exceeds 0.3 mV, four steps of the residual bisection.

Balanced operating point
   An AC input-capacitance measurement with CONV high found the latch balanced with both outputs low. The input capacitance is taken from the charge drawn by a 10 mV step in a transient instead.

Untrimmed offset led by the latch
   The latch NMOS (1.5 um) set most of the untrimmed offset. At 3 um the worst slice of one seed fell from 18.8 to 11.9 mV, for under 10 ps of decision time at ss_cold. Widening the latch PMOS made no difference.

Fine step followed the supply
   The string hung from VREF to VDD, so its step followed VDD - VREF, and the crossings of the supply and temperature ranges missed the trim rows (41.7 mV of range at ff, 1.62 V, 85 C, a 3.01 mV step at ff, 1.98 V, -40 C). The string now runs from VSS to TOP, and sar_ladref holds its tap 64 of 108 at VREF, so the step is 12.5 mV at every corner.

Fine step too large at ss_cold with the referenced string
   The calibration pairs had been drawn at 0.3 um to cancel the growth of the old VDD-scaled step. With the step fixed, that length left the fine step 1.5 times larger at ss_cold than at ff_hot, and ss_cold gave 3.67 mV (trim). Probes over all 13 corners showed that 0.15 um reverses the trend and 0.2 um is flattest. The pairs now keep their W/L at 0.2 um, and the trim bench gives 1.74 to 2.63 mV over the locked corners and the crossings.

Phase margin fell as the tap capacitors grew
   Window A's tap capacitors put a pole between TOP and SENSE, and with 3.2 pF on each tap the loop's margin fell to 55.8 degrees at ff_hot (ladder_loop). Halving the amplifier's tail current moves the crossover down to 22 to 59 kHz, and the margin is 67.6 degrees or more over the 13 corners.

Tap switches too slow at the low taps
   With 0.42 um switches the hold time constant at the 0.9 V tap was 19 ns at ss_cold, four switches of about 53 kohm in series on 85 fF. Every tap and sign-swap switch is now 3 um wide, which gives 2.7 ns there and 2.9 ns at the worst crossing (slice_hold).

Trim drift from the tap ripple
   Each trim gate takes its pair's channel charge from its tap when the tail falls and returns it at reset, and the higher taps give more. The taps were still recovering at the next FIRE edge, which left 0.68 mV of drift at the input with the first pairs and 0.35 mV with the smaller ones (train). A copy of each pair device with source and drain on a node that rises as the tail falls now holds the same charge in reset that the pair holds in the decision, so the gate charge no longer changes between the phases.

Trim drift from supply ringing in the train
   With the charge dummies in, the train still gave 0.33 mV of drift at tt and 0.32 mV at ff_hot, because every window B gate sat about 1 mV high. The bench decoupled VDD with 5 pF, and the VDD ringing after each decision, rectified by the pass device of sar_ladref near weak inversion, lifted TOP faster than the 25 to 60 kHz loop could pull it back. Fed like the converter, through the package with sar_decap on VDD and VREF, the train gives 0.007 mV of drift at tt and 0.010 mV at ff_hot.

Sampler and short
-----------------

Standard bootstrap over-stressed the switch oxide
   With the switch body at VSS, its gate-to-body voltage reaches Vin + VDD, up to 3.1 V. The switch's p-well is now biased from the bootstrap capacitor's bottom plate, so gate-to-body equals the stored voltage.

P-well to deep n-well diode stalled the transient
   The kit's p-well to deep n-well diode stopped the transient with "timestep too small" at ss_cold and ff_hot, probably through its tiny series resistance, so the first sampler left the junction out. Put back as the kit's diode on the sampler's two wells and the CDAC followers' twenty, it stopped cdac_settle at its first step and left sample_track unfinished after 10 minutes at tt. Each well now carries the capacitance that the same diode model gives at 0.9 V of reverse bias (21 fF a side in the sampler, 12 to 76 fF in the CDAC). sample_track at tt then gave -75.9 dBc of tracking distortion and cdac_settle 0.26 ns for bit 1.

Start-up kick crowbarred the bootstrap capacitor
   A kick transistor gated straight from TRK pulled the capacitor's top down through the gate-discharge cascode and dragged the bottom plate to -0.4 V. Gating the kick from a delayed TRK, holding the bottom plate with a PMOS at high inputs and widening the recharge PMOS from 2 to 8 um cut the worst gate stress at tt from 2.10 V to 1.98 V.

Bootstrap bottom plate dipped below ground
   The bottom plate floated while the kick charged the gate and dipped to -0.23 V, so the kick device saw 1.98 V at tt. A device on a delayed copy of TRK now holds the plate until the kick is done, and the kick is two series devices that turn off before the plate rises.

Kick gated from TRK coupled onto TRK
   With TRK as the kick gate, TRK rose to 1.70 V at ss_cold by coupling and briefly crowbarred the cascode. The kick is gated from the internal delayed clock instead.

No margin for ringing and input steps
   With a 520 fF bootstrap capacitor boosted to 0.9 VDD, input steps and package ringing pushed the switch's gate-drain voltage over VDD. A 400 fF capacitor gives about 0.87 VDD, and the gate-drain voltage with real input steps stays within 1.52 to 1.72 V.

Gate dragged below ground at track entry
   The worst stress was at the start of tracking, not at hold entry. The release of the gate discharge and the kick coupled into the floating gate, which fell 50 to 55 mV below ground. A second discharge path held by a delayed signal, swapped kick devices, wider bottom-plate holds and two small compensation devices bring the excess over VDD inside the boosted network to 5 to 9 mV (sample_ron).

Delay devices coupled back into their own nodes
   A long-channel inverter and MOS capacitors used as delays coupled their gate charge back and overshot to 1.94 V. The delays are now minimum inverters loaded by MIM capacitors.

Wider compensation devices cost linearity
   Doubling the compensation devices took the boosted-network excess to 5 mV but made the turn-off depend on the signal, and the tracking distortion at tt fell from -74 to -60 dBc. They were returned to 1 um.

Track bench too slow
   sample_track took 880 s with a 5 ps print step, which capped the time step. A 0.1 ns print step gives 35 to 42 s with the same result.

Unequal junctions on the top plates
   A single short-switch device with two fingers puts its shared middle diffusion on one plate only, so VTP and VTN saw different junction capacitance. The short is now two mirrored devices.

Clock generator and decoupling
------------------------------

CLK to CONV too slow
   The first clock generator had a NAND and an inverter on the TRK path and 0.5 um delay chains, which gave 966 ps from CLK to CONV at tt. TRK now comes from a NOR straight off the receiver, the TRK-to-CONV chain is three 0.25 um inverters and the CKREG-to-CONV chain is one minimum inverter.

TRK-to-CONV order margin at ff_hot
   With minimum-length inverters, CONV rose only 205 ps after TRK fell at ff_hot. A channel length of 0.25 um in that chain gives 278 ps (clkgen_order).

CONV too close behind the switch at ff_hot
   With the real sampler, CONV rose only 93 ps after the switch was off at ff_hot, below the 100 ps that the timing budget asks for. Two more 0.25 um inverters in the TRK-to-CONV chain give 182 ps at ff_hot (sample_track), and CLK to CONV at ss_cold grows from 746 to 913 ps (clkgen_order).

Package resonance barely damped
   The package inductance resonated with the decoupling near 366 MHz at a Q near 10, and 10 mV was still on VDD 5 ns after a 2 mA step. RC damping legs (100 pF MOS through 4.5 ohm of res_high_po on VDD, 40 pF MIM through 7 ohm on VREF) bring the peak impedance from 40 to 50 ohm down to 8 to 15 ohm (decap_ring).

MOS decap wired backwards
   The first VDD MOS decap had its gate on VSS. It was found by reading the netlist before any run and corrected.

Benches
-------

Loop measure read as a parameter
   A ``.meas ... when vdb(a)=vdb(b)`` in the first ladder_loop deck was read as a parameter expression and stopped the run. The measures are taken inside ``.control`` on vectors.

False decision memory from the time grid
   The pre-regeneration differential grows tenfold in 40 ps, so two runs on different 10 ps grids differed by up to 2 mV and the first train read 0.65 mV of memory that was not there. The operating-point decisions of the train run at a 1 ps step, with breakpoints 2 ps apart through the last conversion, and the memory reads 0.02 to 0.07 mV.

Chained decisions corrupted the gain
   Near its threshold slice 1 regenerates slowly and delays the slices after it, which changed the measured gain of slice 6 from -3.2 to -1.2 V/V. The train takes thresholds and gains from the six slices fired at once from CONV.

Offset window walked past a null on its edge
   The first CI run of the windowed offset bench failed three of 24 samples with "no crossing found". A null between two windows was never bracketed, because a window of ones moved up to a window of zeros and back. Each step now shares its end code with the last window, up to six steps, and the three samples pass.

Drawn slice not judged with the ladder listed
   With sar_ladder and sar_ladref listed in the trim bench of signoff/sar_slice.toml, signoff reported the trim row as not measured, since those cells have no layout. The bench there lists the slice alone and includes the ladder schematics itself when the netlist lacks them.

Measures inside the control section
   A ``.meas`` with ``param=`` fails in a deck run from ``.control`` ("insertnumber fails"), and ``.meas`` results are not vectors there. Measures are written inside ``.control`` with ``let`` and ``echo``.

Parameter sweeps rejected
   ``alterparam x = ${v}p`` is rejected by ngspice and ``strcut`` does not exist, which broke the first clock-generator sweeps. Loop values are written in plain exponent form and node names are built with ``$k``.

Private runs without the simulator settings
   Slice decks run by hand without signoff's ``.spiceinit`` (``ngbehavior=hsa``) gave meaningless pre-regeneration values. Every slice run now goes through ``signoff sim``, whose command benches load those settings.

Vectors lost between transients
   A ``let`` vector disappears once a new transient plot becomes current, which broke the first code tables of the offset bench. Values that must survive several transients are kept in the ``const`` plot or in shell variables.

Slices regenerated the wrong way in the whole converter
   At ff_hot the first convert run gave errors of 8 LSB. A slice fired with 73 mV on its inputs and regenerated against it, because a 50 ps maximum step at the default reltol integrates the strong-arm too coarsely. The whole-converter decks now set reltol = 1e-4, which gives the right decision at the same step (a 10 ps step did too, at three times the cost), and KLU, which takes 45% off the run time. A conversion now costs about 30 s of one core, 20% above the 15 to 25 s budgeted.

Whole-converter runs over the CPU budget
   A conversion cost 29 CPU-s against the 20 aimed at, and the maximum step was not the lever (50, 100 and 200 ps gave 609, 543 and 517 CPU-s for the same record). ngspice's truncation-error tolerance was. For the 18 conversions of convert at tt, trtol = 14 gave 434 CPU-s and trtol = 30 gave 284 CPU-s (16 CPU-s a conversion), against 514 CPU-s at the default. With trtol = 30 the codes equal those of a 10 ps reference step at tt, convert at ff_hot still gave 1 LSB, and the decision margin at ss_cold moved from 6.325 to 6.297 ns. Looser abstol and vntol saved only 4%.

VREF droop over budget
   With 81 pF of MIM on VREF, one bit-1 charge packet (0.4 pC) drooped VREF by 3.5 to 3.8 mV against the 3 mV budget. 112 pF with a 56 pF damping leg through 6 ohm gives 2.6 to 2.8 mV at every corner (decap_ring).

Converter gain 1% low
   The ripple record at tt read a gain of 0.991 (a least-squares fit of code against the sampled input), so inputs just past a code edge near full scale converted one code low and the quantization pattern raised the bin-5 spur to -44.0 dBFS. The sampler loses 0.5% of the input and Cp came out near 1.8 Cu where 2 Cu was planned. An 18 fF MIM on each top plate brings the node to about 64.3 Cu. The fitted gain is now 1.004 at every corner (convert), and the ripple spur fell to -49.3 dBFS (ripple).

Layout of the slice
-------------------

MIM spacing
   The via3 landings of the hold-node wires sat 0.8 um from the capacitors' bottom plate and broke capm.2b and capm.11. They moved 1.5 um below it.

End dummies kept by LVS
   Input-pair end dummies with the gate on VSS and source and drain on the tail were extracted as one more low-threshold device. With all three terminals on the tail, netgen drops them.

First metal spacing
   Via landings of one net on neighbouring columns sat 0.10 um apart. They are bridged.

Systematic offset from unequal wiring
   The first extracted slice decided at -18 to -27 mV at tt against 0.003 mV on the schematic. VTP to tail was 6.3 fF against 2.4 fF on VTN, xp to CONV 1.8 fF against 0.1 fF, and gcp carried 26.8 fF against 19.2 fF on gcn, and about 1 fF of imbalance on xp and xn moved the threshold by 5 to 10 mV. Mirrored track and trunk positions, equal lengths within each pair, mirrored right-half devices, the tail on the centre line and clock-type wires kept four slots from the drain, output and hold nodes bring it to -1.4 to -3.2 mV.


Narrow input fingers weaker than the schematic
   With every wiring capacitance removed, the extracted slice still gave fine steps near 3.1 mV in window A at ss_cold, rising to 4.2 mV at coarse 7, against 2.5 mV on the schematic. Magic extracts the sixteen drawn fingers of the input pair as sixteen devices of 0.42 um, which the kit's models make much weaker than one device of 6.72 um with nf = 16 (0.90 against 2.85 uA at ss_cold, 0.7 V gate and 0.3 V drain). The trim pairs then had about 20% more weight and a bent transfer, and the trim bench's estimate missed its decisions by 2.5 mV. The pair is now eight fingers of 0.84 um a side, in the layout and in the schematic. The calibration pairs keep the same gap between their nf form and their drawn fingers, so the trim figures of a schematic run are a little optimistic and the extracted ones are the signed-off figures.

Trim bits beside the output nodes
   The op and on trunks ran next to the TRIM1, trim1b and trim2b trunks, about 0.8 to 1 fF each, which left about 0.3 mV a code bit and uneven fine steps. Output and drain trunks now keep four slots clear of every wire but the tail. Moving them left on and xn 0.3 to 0.5 fF heavier than op and xp, and the code-0 threshold went to -9 to -13 mV, so short second-metal balance tabs were added on op and xp. The extracted trim bench then gives fine steps of 1.84 to 2.20 mV at tt, 1.94 to 2.62 mV at ss_cold and 1.78 to 2.00 mV at ff_hot.

Ready delay and clock too slow on the drawn slice
   With the extracted slice in all six positions of the converter, slices 5 and 6 never decided at tt (convert gave codes in steps of four and 3 LSB of error), and slices 4 to 6 never decided at ss_cold. slice_decision on the extracted slice at ss_cold gave 1.40 ns from fire to decision and 2.94 ns from decision to READY, against 0.58 and 0.64 ns on the schematic. The drawn wiring put about 15 fF on each of done, dly1 and dly2 (dly1 and dly2, which swing in opposite directions, shared 4.8 fF), 29 fF on fireb and 31 fF on ck. Removing the wiring capacitances of one group at a time in the extracted netlist showed the causes: without those of done, dly1, dly2 and READY the ready time fell to 0.72 ns, without those of fireb, ck and ckd the decision time fell to 0.91 ns. The weak long-channel delay stages (0.42/0.5 um pull-downs) and the 0.84 um stacked pull-down of fireb had been sized for the schematic's bare gate loads, and an attempt with minimum-length delay stages alone still left slice 6 without a decision at ss_cold. The fireb pull-down stack is now 2.52 um, the ck driver 6 um in two fingers and the SWP and SWN pull-ups 4 um in two; the two delay stages are gone (see the power note below), and READY is one inverter after the ready gate, whose drawn wire sets the delay. slice_decision on the extracted slice at ss_cold now gives 0.83 to 0.89 ns and 0.33 ns, and timing at ss_cold a margin of 5.59 ns.

Power over its row with the drawn wiring
   With the extracted slices the power bench at tt gave 662 uW against the 600 uW row (355 uW on the schematic slice). Removing every wiring capacitance of the slices from the extracted netlist gave 402 uW, so the wiring cost 260 uW, about 0.8 uW for each femtofarad switched once a conversion in each of the six slices. One group at a time: fireb and ck 75 uW, dly1 and dly2 42 uW, ckd 38 uW, tail 35 uW, CONV 26 uW. The fixes: the two delay stages removed (626 uW); the clock-type tracks drawn symmetric only in the rows of the pairs and no further than their terminals elsewhere; CONV edge to edge in one row only; the fire and clock trunks a slot apart; the fire gate and the clock drivers' n devices moved under their p devices, so that fireb and FIRE stay local; the ck driver 6 um instead of 9 and its pull-down 1.5 um. fireb went from 32 to 17 fF, ck from 34 to 21 fF, ckd from 41 to 30 fF, CONV from 25 to 12 fF and FIRE from 14 to 6 fF, and power came to 561 uW at tt.

Converter gain 2 to 4% high with the drawn slices
   The extracted slices add about 14 fF of wiring each on VTP and VTN (4.1 fF of it to xp and 3.9 fF to the tail, from the input pair's stubs), 83 fF a side for six. The top-plate parasitic then came to about 4.3 Cu where 2 Cu was planned, the codes spread out (convert at tt 53 for 52 and 2 for 3, 2 LSB at ff_hot), and the 18 fF gain capacitors that had brought the schematic to a gain of 1.00 now pushed it further up. They are removed; convert then gives 1 LSB at every corner, with codes still one step out near both ends. The rest of the gain error stays, 1.030 at tt, 1.021 at ss_cold and 1.038 at ff_hot by a least-squares fit of code against the sampled input on the records of the CI run of 23950d5 (a one-off script, not a bench of the project): the unit capacitor would have to double to absorb it.

Slow regeneration near the null on the extracted slice
   The offset bench on the extracted slice at ss_cold stopped in six of eight samples with READY low at 3.5 ns: decisions at the window codes that fell within about 0.2 mV of the null hung with op and on near 0.7 V, where both latch devices are near threshold at 1.62 V and -40 C. A sweep of the input in slice_decision gave a regeneration time constant of about 0.34 ns there, and 3.6 ns from fire to READY at 0.2 mV from the null. The decisions whose READY the bench checks now run to 5.5 ns. Low-threshold latch devices halved the time constant in a trial on the extracted netlist but were not taken, because their mismatch would move the untrimmed offset.

Hold bench kicked before the decided slices settled
   slice_hold on the extracted slice at tt failed: the gate nodes of the decided slices were 1 to 5 mV from their taps when the kick came at 2 ns, because the extracted slice reaches its decided state in the transient rather than at the operating point, and the regeneration kicks its trim gates. The kick now comes at 30 ns, ten hold time constants later.

Train bench over its time limit on the extracted slice
   ``signoff sim signoff/sar.toml train`` stopped at its 20-minute limit at tt and ss_cold with the extracted slices, which cost about 30 CPU-min a corner against 17 on the schematic, and the cores were shared. Its limit is now 45 minutes; the runs that gave the goal figures took 17 minutes each.

Test mode and model
-------------------

Bridges to the sequencer halved the time step
   With one XSPICE bridge in the whole-converter deck, ngspice lowers the truncation tolerance to 1 for the whole run ("Reducing trtol to 1 for xspice 'A' devices"), and 190 ns of the test-mode deck took 485 CPU-s instead of 200 in trial runs of that deck at tt, which would have put the 76-clock run near 81 CPU-min, past its 60-minute limit. The testmode bench sets xtrtol = 30 before the transient, the truncation tolerance that every whole-converter deck uses.

Top plates not exactly equal in test mode
   In the testmode bench at tt (CI run of 455453a, extracted slice), VTP - VTN at the FIRE edges of slices 3 to 6 reaches 0.45 to 0.50 mV in magnitude, where the plan allowed 0.2 mV. At slice 2's FIRE edge a spike of up to 6.1 mV and shorter than 100 ps comes with the READY1 edge (-0.36 mV 0.1 ns before the edge and +0.29 mV 0.1 ns after, in a trial run of the same deck), and its value moved with the truncation tolerance in those trials. The extracted top-plate parasitic is 139.8 fF on VTP and 142.5 fF on VTN (model bench at tt), and that difference alone leaves the two plates about 0.24 mV apart when bit 1 raises one half on each side. The cause of the rest was not traced. The residue would move a null found in test mode by about as much. No count changed, since the tester's codes in that run sit at least one fine step from each null, and 0.5 mV added to the worst residual offset of 2.15 mV stays within 4.5 mV. It stands in signoff/pending.


Comparator noise from .noise at the reset operating point
   With CONV held high the slice's operating point has the input pair in triode at 2.7 uA and 8 mV across it, and a .noise run there (a trial of the model bench at tt, extracted slice) gave 14 mV at the input, which says nothing about a decision. The model bench now takes the channel noise of the input pair from a .noise run of one drawn finger biased as during integration (source on the discharged tail, drain halfway to the pre-regeneration point), which gives an excess noise factor of 1.28 to 1.44, and integrates the pair's gm over the integration window of a transient decision. The input-referred noise is then 4 k T gamma over the integral of gm, an estimate, 0.39 mV at the 0.9 V common mode and 0.47 mV at 1.1 V at tt (model bench in the CI run of 455453a, extracted slice).

Mismatch seed ignored
   The model bench's first draws, in trial runs at tt, came out the same for every seed, because ngspice keeps the first seed option that it reads and the header sets seed = 1. The seed option now goes before the header, and MC_MM_SWITCH = 1 after it, since ngspice keeps the last definition of a parameter.

Residual offset from the pre-regeneration estimate
   In a mismatch draw of a trial run of the model bench, the first residual offsets, read from the pre-regeneration differential at the chosen code, missed the real decisions by up to 16 mV. The residual is now a four-step bisection on decisions over +/-3.2 mV (0.4 mV resolution), checked against the count table's sign, which also brought the bench at ff_hot from 648 to 565 CPU-s in those trial runs.

One unit fewer too small a fault for the model row
   A CDAC half written with one unit fewer left the model's SNDR above 34 dB wherever it was placed (36.8 dB in bit 1 and 35.3 dB in bit 2, the model with the parameters of a tt run of the model bench), so it cannot serve as the planted fault of the model row. The planted fault writes bit 3's VREF half on the P side with two units, as a bit-4 half is, and the model bench on the patched copy gives 31.2 to 31.3 dB at the three corners (faults stage of the CI run of 455453a).

Stale flow reports
   The flow's make reused the reports of an earlier run in the same folder, so a failed step could leave the slack of the run before it. The flow bench now empties its own work folder before it starts, and its slack must agree within 5 ps with the flow's own final totals.

KLayout DRC on four threads
   The platform's KLayout deck for sky130hd sets four threads, against the one that every run on the shared cores gets. The flow bench writes a copy with one thread into its run folder and passes it to the flow.

Changes taken back out
----------------------

Convert at ff_hot broke with three changes together
   Commits f78b474 to 388561e added a deadline for late decisions (EARLY and DEADLINE from sar_clkgen, a register of kit cells that gives a late slice's threshold code), a reference loop whose pass gate follows VDD at the ripple frequency (a 5 pF Miller capacitor through a 250 kohm lead resistor, 5 pF from the pass gate to VDD), and a slice layout with the CONV rail moved off the fine-MSB bit wire. With all three, convert at ff_hot gave 2 LSB at the negative peak of the record (code 1 for an ideal 3), against 1 LSB before. signoff sim runs of convert at ff_hot on copies of the tree gave 2 LSB with the earlier layout, 2 LSB with the earlier clock generator, register and core, and 3 LSB with the earlier reference loop, while the tree of a40b81f gave 1 LSB, so no single change was the cause. With a converter gain of about 1.04 at ff_hot that sample sits near a code edge, and small shifts of the slices' thresholds move it across. The changes were taken back out of the tree and stay in the history, and the gain (the unit capacitor and the slice's input wiring) must be closed before they return.

Fine step bent at fine code 4 at a crossing
   The trim bench on the extracted slice at sf, 1.62 V and -40 C gave a largest fine step of 3.35 mV against the 3 mV limit, in window B between fine codes 3 and 4. Decisions swept across codes 2 to 5 gave steps of 1.83, 2.29 and 1.91 mV, so the bend was real. Trial runs on copies of the extracted netlist traced it to the fine-MSB bit wires: without the couplings of TRIM2 and trim2b the step was 1.79 mV, and without the 1.3 fF between trim2b and CONV alone 2.04 mV. The CONV rail ran edge to edge beside trim2b, so each rising CONV edge kicked the gates of the fine-MSB tap switches, and those that were on passed the kick into the fine hold nodes. Moving CONV to the first track after the pairs (0.03 fF to trim2b, commit f78b474) gave 2.13 mV there in a trial run of the trim bench, but that layout is among the changes taken back out above, so the miss stands.

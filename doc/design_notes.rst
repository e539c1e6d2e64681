Design notes
============

Each note records a design failure met while the blocks were built, its cause and its fix. Figures are from schematic runs of the block benches named in each note.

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

Sampler and short
-----------------

Standard bootstrap over-stressed the switch oxide
   With the switch body at VSS, its gate-to-body voltage reaches Vin + VDD, up to 3.1 V. The switch's p-well is now biased from the bootstrap capacitor's bottom plate, so gate-to-body equals the stored voltage.

P-well to deep n-well diode stalled the transient
   The kit's p-well to deep n-well diode stopped the transient with "timestep too small" at ss_cold and ff_hot, probably through its tiny series resistance. It is left out of the sampler, and the cell says so.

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
   With the real sampler, CONV rose only 93 ps after the switch was off at ff_hot, below the 100 ps the timing plan asks for. Two more 0.25 um inverters in the TRK-to-CONV chain give 182 ps at ff_hot (sample_track), and CLK to CONV at ss_cold grows from 746 to 913 ps (clkgen_order).

Package resonance barely damped
   The package inductance resonated with the decoupling near 366 MHz at a Q near 10, and 10 mV was still on VDD 5 ns after a 2 mA step. RC damping legs (100 pF MOS through 4.5 ohm of res_high_po on VDD, 40 pF MIM through 7 ohm on VREF) bring the peak impedance from 40 to 50 ohm down to 8 to 15 ohm (decap_ring).

MOS decap wired backwards
   The first VDD MOS decap had its gate on VSS. It was found by reading the netlist before any run and corrected.

Benches
-------

Measures inside the control section
   A ``.meas`` with ``param=`` fails in a deck run from ``.control`` ("insertnumber fails"), and ``.meas`` results are not vectors there. Measures are written inside ``.control`` with ``let`` and ``echo``.

Slices regenerated the wrong way in the whole converter
   At ff_hot the first convert run gave errors of 8 LSB. A slice fired with 73 mV on its inputs and regenerated against it, because a 50 ps maximum step at the default reltol integrates the strong-arm too coarsely. The whole-converter decks now set reltol = 1e-4, which gives the right decision at the same step (a 10 ps step did too, at three times the cost), and KLU, which takes 45% off the run time. A conversion now costs about 30 s of one core, 20% above the 15 to 25 s of the plan.

VREF droop over budget
   With 81 pF of MIM on VREF, one bit-1 charge packet (0.4 pC) drooped VREF by 3.5 to 3.8 mV against the 3 mV budget. 112 pF with a 56 pF damping leg through 6 ohm gives 2.6 to 2.8 mV at every corner (decap_ring).

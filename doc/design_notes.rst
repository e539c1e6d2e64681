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

Unequal junctions on the top plates
   A single short-switch device with two fingers puts its shared middle diffusion on one plate only, so VTP and VTN saw different junction capacitance. The short is now two mirrored devices.

Clock generator and decoupling
------------------------------

CLK to CONV too slow
   The first clock generator had a NAND and an inverter on the TRK path and 0.5 um delay chains, which gave 966 ps from CLK to CONV at tt. TRK now comes from a NOR straight off the receiver, the TRK-to-CONV chain is three 0.25 um inverters and the CKREG-to-CONV chain is one minimum inverter.

TRK-to-CONV order margin at ff_hot
   With minimum-length inverters, CONV rose only 205 ps after TRK fell at ff_hot. A channel length of 0.25 um in that chain gives 278 ps (clkgen_order).

Package resonance barely damped
   The package inductance resonated with the decoupling near 366 MHz at a Q near 10, and 10 mV was still on VDD 5 ns after a 2 mA step. RC damping legs (100 pF MOS through 4.5 ohm of res_high_po on VDD, 40 pF MIM through 7 ohm on VREF) bring the peak impedance from 40 to 50 ohm down to 8 to 15 ohm (decap_ring).

MOS decap wired backwards
   The first VDD MOS decap had its gate on VSS. It was found by reading the netlist before any run and corrected.

Benches
-------

Measures inside the control section
   A ``.meas`` with ``param=`` fails in a deck run from ``.control`` ("insertnumber fails"), and ``.meas`` results are not vectors there. Measures are written inside ``.control`` with ``let`` and ``echo``.

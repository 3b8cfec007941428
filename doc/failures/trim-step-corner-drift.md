# Trim step tracked the threshold, not the ratio

The first amplifier's trim step was 0.6 mV at ss_cold and 1.8 mV at ff_hot for 1.15 mV at tt, a spread of three to one (schematic, the amplifier alone with ideal input sources, in a scratch testbench that the project does not keep).

Cause: a MOS-gate unit with its channel at VSS adds capacitance only while the internal node is above its threshold. At ss_cold the internal node spends most of its swing below that threshold, at ff_hot almost none of it, so the same code moved the flip point very differently.

Fix: the units and the fixed bank are 1 um long, whose lower threshold keeps them inverted over more of the swing, and the fixed bank makes the trim a ratio. The step still moves with corner, by less, and the offset bench prints it at every corner.

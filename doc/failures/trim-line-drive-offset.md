# Offset from the trim line drivers

Among the trim units compared for the step ratio (TRIM STEP in the design file) was an NMOS and a PMOS gate on each internal node with both channels on one decode line. With each line taken straight from its NAND, the amplifier without mismatch (nominal die) showed 2.8 mV of offset at code 0 at tt, and its flip points at codes of either sign were no longer symmetric about the one at code 0 (schematic, one amplifier with its read loads, run outside signoff).

Cause: at code 0 the sign input holds one PMOS of every xp-side NAND on and none of the xn side's, so the xp lines had twice the pull-up of the xn lines. The PMOS gates draw their inversion charge from the line while the internal node falls, so the weaker lines drooped and the two internal nodes saw different capacitance.

Fix: every line was driven by two inverters after its NAND, with the same last stage (1/0.5 um) on every line. The nominal die then flipped at 0.04 mV at code 0, within the 0.1 mV resolution of the search. The unit was not adopted because it slows the decision at ss_cold, but any unit with a PMOS part needs these drivers. The NMOS unit in use draws almost no current from a line held at VDD, so the same asymmetry leaves it 0.2 mV at code 0 on the same bench.

That unit was not kept (the trim candidates are compared in the TRIM STEP section of `design/design.spice`), so the drivers are not in the amplifier either. Any later unit with a PMOS part needs them.

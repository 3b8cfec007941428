# Output latch too slow to flip at ss_cold

A decided amplifier still read as undecided at ss_cold in the offset bench (schematic, run by hand outside signoff on one mismatch sample): the NOR latch took more than 15 ns to flip from 1 to 0, and Q was still moving when it was read.

Cause: each NOR gate pulls up through two series PMOS of 0.6 um, which at 0.55 V and 0 C is far weaker than the single NMOS it must overcome, and the isolation inverters (0.3/0.15 um) were slow to drive the NOR inputs.

Fix: the series PMOS are 2 um and the isolation inverters 0.6/0.3 um, identical on both sides.

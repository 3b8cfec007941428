# Core drawn as one row loaded its internal nodes with 80 to 140 fF of wire

The first drawn core placed the eight amplifier halves in one row (A B C D D C B A, about 390 um long) with every terminal taken to one shared Metal3 channel. Its extraction (`signoff extract`, capacitance only) gave 80 to 140 fF of wire on xp and xn, 75 to 110 fF on outp and outn and about 6 pF in all, against roughly 30 fF of device load on each internal node. The trim is a ratio of MOS-gate capacitance on those nodes, so a wire load of that size would cut the trim step to about a quarter and slow every decision.

Cause: each half carried about 60 devices, so the two halves of amplifier A lay some 300 um apart, and their common nodes ran the length of the row at 0.5 um pitch beside other tracks, crossed by the stubs of every other net.

Fix: the core is drawn in three tiers. Only the input pair and the tail are split into halves, on a centroid tier in the order A B C D D C B A between the end dummies. Every other device of an amplifier stays whole in its own body, two bodies above that tier and two below, joined to it by Metal5 lines in an empty lane at the middle of each body. The matched pairs run side by side between VSS shields. The extracted wire is now 43 to 47 fF on xp and xn, 19 fF on outp and outn and 1.9 pF in all, and the core is 148 by 105 um. That is still more than the device load on xp and xn, and SAE_INT carries 138 fF of wire.

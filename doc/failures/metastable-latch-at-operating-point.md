# Output latch metastable after the operating point

Some comparisons of the offset bench read Q at about half of VDD although the amplifier had decided (schematic, runs by hand outside signoff on single mismatch samples).

Cause: each comparison starts from a DC operating point with the amplifier in reset, where both latch inputs are 0. The NOR latch then has three DC solutions, and the solver sometimes returned the metastable one (Q near 0.29 V). A noiseless transient never leaves it unless the amplifier sets the latch.

Fix: a nodeset starts every comparison from Q = 0, so a decision of 1 must flip the latch and a decision of 0 holds it.

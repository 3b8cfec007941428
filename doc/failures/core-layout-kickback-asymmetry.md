# Tail drawn beside one input gave the extracted core 7 mV of offset

Without mismatch, amplifier 0 of the extracted core flipped at +7.0 mV, where the schematic core flips at +0.16 mV (core_offset bench, tt, mismatch off, run by hand outside signoff).

Cause: each centroid half held the input half, the tail half and the mirrored other input half in that order. The gate stub of inp then ran between two stubs of the tail net, and that of inn beside the SAE_INT gate stub of the tail device. The extraction gave inp 1.0 fF more coupling to the tail and inn 0.8 fF more to SAE_INT, and both nets move by hundreds of mV as the amplifier fires, so the kickback onto the two inputs differed. With those couplings taken out of the netlist the offset fell to 1.7 mV.

Fix: a device that is its own mirror image in the netlist (the tail) is split once more, and its two quarters take the middle of each half, the second one mirrored, so each input sees the mirror image of what the other sees. The input halves then sit at the edges of the half, next to the link columns of the substrate ties, so both edges of a centroid half take such a VSS column (with one column only, xp carried 0.9 fF more to VSS than xn and the offset was 1.4 to 3.0 mV). The four amplifiers now flip at +0.16, +0.16, -0.47 and -0.78 mV without mismatch, where the bench resolves 0.31 mV.

# Model sensitivity taken at 1 mV overstated the reset PMOS

The first offset model put 3.99 mV of mismatch-only sigma at tt against 3.18 mV on transistors over the same 12 dies, a ratio of 0.80 against the 0.833 the agreement row allows. Its sensitivities came from copies of the amplifier without mismatch, each with one device moved by +1 mV, read while the latch still grew linearly. The output reset PMOS (xrop, 0.5 by 0.13 um, 8.6 mV of threshold sigma) got 0.147 mV a mV and a term of 1.53 mV.

Cause: the reset PMOS moves the flip point in a way that is far from linear. Bisected on the nominal amplifier at tt, its flip point moved +0.10 mV for +1 mV of threshold and -0.12 mV for +8 mV, and -1 mV, +3 mV and +16 mV all gave the same -0.12 mV, so the slope at 1 mV says nothing about a spread of 8 mV. A run of 25 dies with mismatch on the reset pair alone gave 0.16 to 0.21 mV of offset sigma, not 1.5 mV. The same run for the test gate PMOS, the latch NMOS and the input pair agreed with their terms within the run's 14% standard error. The kit's own threshold shift (the PSP delvto of a copy of the kit's device card) moved the flip point exactly as a source in series with the gate did, so the probe itself was sound. Only its size was wrong.

Fix: every probed device is moved by plus and minus its own threshold sigma, measured at the corner by the device bench, and the sensitivity is the difference over twice that move. The reset PMOS term fell to 0.21 mV and the model to 3.51 mV at tt over 100 dies, a ratio of 0.925.

A second cause was found on the way. The copies were first read against an unshifted copy, which carries the amplifier's systematic offset (0.24 mV at tt) into every reading. A pair of reference copies at plus and minus 1 mV now gives the gain, and their mean stands for the unshifted amplifier.

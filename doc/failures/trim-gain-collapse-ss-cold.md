# Trimmed offset over the limit at ss_cold

In the CI run that made the README's results, one ss_cold sample kept 10.2 mV after trim against the specification's 8 mV. Its amplifier 3 had -4.7 mV at its own process, 25 C and 0.6 V, took code -3 there and measured 0.9 mV of residual. At ss_cold the same code moved the flip point by only 0.05 mV per step, and the untrimmed offset had grown to about 10 mV. Over the ss_cold samples of that run the measured step had a median of 1.1 mV, against 3.5 mV at tt.

Cause: the MOS-gate units add capacitance only while the internal node is above their threshold, and at 0.55 V and 0 C the internal node spends most of its swing below it, so the trim gain at ss_cold is a fraction of the gain at the trim point. The untrimmed offset also moves between 25 C, 0.6 V and 0 C, 0.55 V, most likely through the latch NMOS share, which grows as the pair goes deeper into weak inversion.

Fix: none yet; the row stands in signoff/pending with its best figure. The next attempt is a trim unit whose capacitance does not depend on the internal node crossing a threshold (a unit that is inverted over the whole swing, or one on the output nodes), and a larger DVPRE margin against the latch share.

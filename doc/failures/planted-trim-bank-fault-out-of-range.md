# Planted trim bank fault drove an amplifier out of the bench's range

On the two-row centroid drawing the planted fault that left the fixed trim bank off xn was no longer caught. In `signoff run signoff/sa_core.toml` the core_offset bench of the faulty core stopped at tt sample 36 with 'offset out of range with codes [0, 0, 0, 0]: amplifier 1 decides 0 at 40.000 mV', so the run gave no mean to fail. Amplifier 0's offset before trim on the other 49 samples was 12.0 to 27.0 mV.

Cause: with less wire on the internal nodes, the missing 1.2 um bank is a larger share of the load on xn, and the systematic offset of the faulty core grew, on one die beyond the bench's 40 mV search.

Fix: the planted fault now draws the bank on xn at half its width (0.6 um against 1.2 um on xp), a slip in one size. In the same sign-off run it is caught by the mean row (8.73 mV against at most 3 mV, tt, 50 samples, extracted), and every sample returned a value.

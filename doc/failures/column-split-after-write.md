# Column bench split off its 30 mV window after the write

In the CI run that made the README's results, several column samples (worst 27.96 mV at ff_hot, 17.9 mV at sf_cold) stopped the bench, which refuses a read whose split at SAE_INT lies outside 29 to 31 mV. Every read that ran returned the right data.

Cause: the wordline pulse width is searched on the read cycle alone, to save CPU time, and then the reported read repeats that width after a full-swing write of the opposite value. At ff_hot the split moves by about 0.2 mV a picosecond of pulse, so the small difference that the write leaves on the bitlines and the restarted transient shift it by more than the 1 mV left in the window.

Fix: none yet; the row stands in signoff/pending. The search must run on the same write-then-read transient that is reported, or refine the width on it once more before the reported read.

# Column bench split off its 30 mV window after the write

In the CI run that made the README's results, several column samples (worst 27.96 mV at ff_hot, 17.9 mV at sf_cold) stopped the bench, which refuses a read whose split at SAE_INT lies outside 29 to 31 mV. Every read that ran returned the right data.

Cause: the wordline pulse width is searched on the read cycle alone, to save CPU time, and then the reported read repeats that width after a full-swing write of the opposite value. At ff_hot the split moves by about 0.2 mV a picosecond of pulse, so the small difference that the write leaves on the bitlines and the restarted transient shift it by more than the 1 mV left in the window.

Fix: every trial of the search is a write of the opposite value into row 14 followed by the read of row 15, all in one running transient, and the judged read is the last trial, the one whose split landed within 0.8 mV of 30 mV. The search and the judged read so see the same history by construction. The search works on the split in the direction of the stored value, because at 85 C the other cells' leakage parts the pair the wrong way under a pulse too short to open the wordline (fs_hot, -19 mV at 0.6 ns for a stored 1).

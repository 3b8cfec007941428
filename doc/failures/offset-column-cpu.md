# Offset and column benches over their CPU budget

CI has about 55 CPU-minutes for the offset bench (260 samples) and 45 for the column bench (150 samples), so about 12 and 18 CPU-s a sample. Both benches ran well above that: 17 to 28 CPU-s a sample for the offset bench and 40 to 63 for the column bench (schematic, sample 1 of each corner, see Runs).

## Where the time went

Every comparison is one SAE cycle of a paused transient of the read slice (about 600 kit MOS), and every trial of the column search is a write and a read of the critical column in one transient. We replayed one sample's sessions with `rusage` after every cycle and wrote the nodes of the amplifiers, the latches and the inputs of every cycle once (wrdata, tt and ss_cold sample 1, schematic).

- A warm cycle took about 85 time points and 4 Newton iterations a point, about 0.9 CPU-s, and a cold one about 110 points and 1.4 CPU-s. An iteration costs about 2.5 ms, 4 us a device, and parsing the deck about 1.2 s a session.
- At 25 C the latch had followed 8 to 36 ns after SAE rose, against 40 ns of SAE, and about a third of the warm cycle's points sat on flat outputs at the 2 ns step or in the restart after the 3 ns pause.
- At ss_cold the latch had followed 43 to 57 ns after SAE rose (SAE_INT is 17 ns late), so 65 ns of SAE left a few comparisons undecided. Each was fired again from a new settle with 150 ns of SAE, 2 to 3 of the 26 to 31 comparisons of a sample.
- The trim took 18 comparisons (7 over 80 mV, 6, then 5), and more where a second pair round was needed.
- The column search needed 6 to 9 trials a sample at about 360 time points each. The first trial of the read of 1 rarely landed, and a halving from a split just above 30 mV fell into the dead zone of the wordline buffer.
- A 5 ns maximum step saved nothing at tt and moved residuals at ss_cold by 0.5 to 1 mV, so the 2 ns step stays. Trapezoidal integration saved about 8% and abstol 1e-10 nothing, and neither was taken.

## Fix

- SAE stays high only as long as the amplifiers need. The transient pauses with SAE still high (26 ns warm, 55 ns cold, 8 ns and 5 ns later in ss) and reads the outputs and the latch's q_b. Where one amplifier has not parted its outputs to the rails, or its latch has not followed, SAE stays high to the next look (every 8 ns warm, 15 ns cold, up to 120 and 150 ns). That is the very firing a longer SAE would have given, so the rule holds and a comparison is still never guessed. Q is still read just before the next firing. One still undecided at the last look is fired again with 400 ns of SAE at reltol 1e-4, as before.
- A later look costs about 8 time points, as many as 16 ns more of SAE, so the first look comes late enough for most comparisons at the process.
- The test pins move as SAE falls rather than 4 ns later, and the point that ngspice reads after each pause is the start of the SAE fall, so the end of a cycle holds two breakpoints fewer.
- The trim bisects the untrimmed offset over 40 mV in 6 steps (the same 0.625 mV) and over the whole 80 mV in 7 only where a flip lies outside. The codes either side of the flip are measured to 0.5 mV in 4 steps (0.25 mV in 5 before). The first code's window keeps its 6 steps.
- The column search starts each corner with the slope of the split near 30 mV seen in the first runs, and takes secant steps through the last two live trials, no step more than doubling the width.
- Both benches print comparisons, later looks, retries, time points and Newton iterations next to cpu_s.

## Runs

Each bench was run on the schematic for sample 1 of every corner, as `python3 benches/offset.py` and `python3 benches/column.py` with the corner header that signoff writes for that sample. The ff_hot, sf_cold and fs_hot headers were written in the same form from the corner table. The committed benches and the first version of the change ran side by side, so both saw the same machine load. The final code ran later under another load, and at tt and ss_cold under `signoff sim` (below). CPU-s moves by about 15% with the load on this machine, while Newton iterations do not.

| Bench | Corner | CPU-s before | CPU-s after, side by side | CPU-s final | Newton iterations before | final |
|---|---|---|---|---|---|---|
| offset | tt | 17.4 | 14.6 | 13.0 | 6899 | 5390 |
| offset | ss_cold | 28.3 | 25.4 | 23.5 | 11309 | 8935 |
| offset | ff_hot | 27.1 | 21.2 | 18.7 | 9902 | 7847 |
| offset | sf_cold | 26.5 | 24.4 | 24.1 | 10681 | 8667 |
| offset | fs_hot | 25.1 | 22.7 | 22.1 | 8767 | 6988 |
| column | tt | 39.8 | 32.7 | 38.1 | 15754 | 11004 |
| column | ss_cold | 62.9 | 42.5 | 36.8 | 22364 | 13891 |
| column | ff_hot | 46.9 | 31.9 | 32.7 | 14469 | 10433 |
| column | sf_cold | 50.0 | 35.8 | 36.6 | 16943 | 12054 |
| column | fs_hot | 52.9 | 37.2 | 31.2 | 15649 | 9800 |

The offset bench now takes about 20% fewer iterations and the column bench about 30% fewer. Scaled to the CI sample counts, that is about 80 CPU-minutes for the offset bench and 87 for the column bench, from about 100 and 126.

The figures on the same samples (`signoff sim signoff/bhatrimsense.toml offset --corner tt --samples 2`, and ss_cold, and the same for column, schematic) moved within the resolution of the searches.

| Figure | Corner | Before | After |
|---|---|---|---|
| offset.untrimmed_mv | tt | 2.812, -2.188 | 2.812, -2.188 |
| offset.untrimmed_mv | ss_cold | 3.188, -1.812 | 3.188, -1.812 |
| offset.trimmed_abs_mv, largest change | tt | 1.812 | 1.938 |
| offset.trimmed_abs_mv, largest change | ss_cold | 2.531, 0.070 | 3.156, 0.555 |
| offset.trim_step_mv, largest change | ss_cold | 1.258 | 0.633 |
| column.read_errors | tt, ss_cold | 0 | 0 |
| column.split_at_enable_mv | tt | 29.74 to 30.01 | 29.74 to 30.68 |
| column.split_at_enable_mv | ss_cold | 29.56 to 30.17 | 29.65 to 29.98 |

Every trim code was unchanged on these samples. At ss_cold the residuals are searched at the corner in 0.75 mV steps around the trim-point residual, which itself moved by up to 0.25 mV, so a residual can move by one bin. The trim step of a code-1 amplifier is the difference of two such searches, so it moves by the same amount. At sf_cold (sample 1) amplifier 3 took code 1 instead of 0, since its two candidates were within 0.1 mV of each other at the trim point (1.57 and 1.68 mV).

The core's own bench (`benches/core_offset.py`) runs the same cycles. On the schematic core at tt, sample 1, run directly, it gave -1.094 mV against -1.406 mV before, one bin of its 0.31 mV search.

## What remains

The benches are still about 1.5 times (offset) and 2 times (column) over their budget. Most of the cost is the 2.5 ms a Newton iteration of the slice, whose control block and bits 1 to 3 are mostly static in test mode, and about 4.4 iterations a time point. The column bench also starts three ngspice sessions a sample and still needs 3 to 7 trials. The next steps are fewer devices in the read slice where a load can stand in for them without moving the offset, and fewer ngspice sessions and trials in the column bench.

## Cost floor of the locked sample counts

The rows fix the work: 260 offset samples (100 at tt, 40 at four corners), 150 column samples and six checkerboard runs of 128 cycles. From the statistics above, on this machine:

| Bench | Work | Cost of a unit | CPU-minutes |
|---|---|---|---|
| checkerboard | 6 runs of 128 cycles, about 117 points a cycle | 4.5 iterations a point, 12.6 ms an iteration (2,332 kit MOS) | about 85 |
| offset | 260 samples of about 24 comparisons | about 0.7 CPU-s a comparison (65 points, 4.5 iterations, 2.5 ms) | about 75 |
| column | 150 samples of about 20 comparisons and 6 write-then-read trials | 0.7 CPU-s a comparison, about 4 CPU-s a trial | about 95 |

That is about 255 CPU-minutes before the small decks, the core and the faults, against 180. Device evaluation of the kit's compiled PSP model is about 85% of the time, and ngspice evaluates every device at every iteration. Two further cuts were tried on one tt sample of the offset slice (8 comparisons, by hand): moving the SAE fall and the test pins to the pause itself removed 28% of the time points but only 4% of the iterations, and changed one decision close to its flip point, so it was not taken; `.option klu` in place of the default Sparse 1.3 solver saved 3.5% of the user time on that slice, and took 984 CPU-s against 966 for the whole checkerboard deck at ss_cold (split 50.10 mV against 50.12 mV), whose source-stepping operating point then failed and fell back to the transient one, so the default solver stays. Merging the two bracket checks of a bisection into one comparison would save less than one comparison a sample, because most bisections see both decisions. Reaching 180 CPU-minutes needs fewer device evaluations per comparison or per cycle than these decks can give without moving a figure.

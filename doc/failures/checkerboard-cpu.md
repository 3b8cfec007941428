# Checkerboard CPU time

The checkerboard writes all 64 words and reads them back, 128 CLK cycles of the whole macro with every bitcell in the netlist. It runs at five corners and once more at tt with the inverse pattern, and the six runs must fit in 50 CPU minutes, which is about 8 minutes a run. A run takes 14 to 17 minutes on this machine. No change of the deck's sources or options that we tried brings it near 8 minutes without moving the split, so the deck stays as committed.

## Cost of a run

Whole-deck runs on the schematic. CPU is user time from `/usr/bin/time -v`, on a machine shared with other simulations.

| Run | Corner | CPU (s) | bit_errors | split_min_mv | q_margin_mv |
|---|---|---|---|---|---|
| ngspice by hand on the deck as signoff assembles it, with `rusage all` | tt | 1027 | 0 | 525.27 | 299.996 |
| the same with reltol 1e-4 | tt | 2206 | 0 | 527.65 | 300.000 |
| `signoff sim signoff/bhatrimsense.toml checkerboard --corner ss_cold --at inverse=0` | ss_cold | 1007 | 0 | 50.12 | 274.99 |
| `signoff sim signoff/bhatrimsense.toml checkerboard --corner ff_hot --at inverse=0` | ff_hot | 834 | 0 | 573.69 | 329.98 |
| `signoff sim signoff/bhatrimsense.toml checkerboard --corner tt --at inverse=1` | tt | 880 | 0 | 525.32 | 300 |

ngspice's statistics for the tt run at reltol 1e-3 were 12,752 accepted and 2,662 rejected time points and 69,032 Newton iterations, with 867 s in device load, 110 s in matrix factoring and 21 s in solving. At reltol 1e-4 they were 28,250 and 10,550 points and 148,685 iterations.

## Cause

- Every Newton iteration evaluates 2,332 kit MOS, 1,536 of them in the array, and device load takes 12.6 ms of it at tt (5.4 us a device). The kit's MOS model is compiled Verilog-A, which ngspice does not bypass, so an idle cell costs as much as a switching one.
- A cycle takes about 100 accepted points (89 in a write and 110 in a read at tt) and 4.5 iterations a point, counting the 17% of points that the truncation error rejects. None of the rejections are Newton failures, because itl4=30 gave the identical run.
- Each 1 ns source ramp is a pair of breakpoints. ngspice cuts the step to a tenth of the ramp at its start and restarts at first order after its end, so a ramp costs about 9 points (0.1, 0.2, 0.4 and 0.3 ns inside it, then 0.08 ns doubling to 1.3 ns). At tt the 3 ns after each ramp start hold 11 to 14 points, which is 38 of the 89 points of a write (CLK rise, CLK fall and the inputs) and 48 of the 110 of a read (SAE as well). The address, data, WE and SAE fall already share their breakpoints.
- The other points follow the circuit's own edges (access_n, PRE_N, WLEN and the bitlines) in steps of 1 to 3 ns at ss_cold.
- The step limit of period/8 never binds. Short runs with period/2 took exactly the same points at tt and at ss_cold.

## Accuracy of the split

The deck reads the split low against the same deck at reltol 1e-4. Over the 64 reads of the whole deck at tt, each split is 1.8 to 6.2 mV lower and split_min_mv is 2.4 mV lower. In the short runs at ss_cold below, the four reads are 2.3 to 4.0 mV lower. The wordline and SAE_INT nets hold less charge than chgtol (10 fC), so the truncation error does not see them. In the first read at ss_cold the wordline rises through 2 ns steps and crosses VDD/2 0.8 ns late, SAE_INT 0.57 ns late and the selected bitline 1.25 ns late.

The error lowers the split, so it does not weaken the row. With chgtol 1e-15 the splits come within 0.25 mV of reltol 1e-4 at tt and within 1.4 mV at ss_cold, for 1.7 times the iterations.

## What was tried

Short runs are ngspice by hand on the checkerboard deck as signoff assembles it at ss_cold, cut to four writes (words 0 to 3) and four reads (words 4 to 7, which keep their power-up state), on the schematic. The four bits of a read split alike.

| Options changed from the deck's | Accepted | Rejected | Iterations | Split of reads 1 to 4 (mV) |
|---|---|---|---|---|
| none | 766 | 180 | 4461 | 55.3, 56.7, 57.8, 56.5 |
| reltol 1e-4 | 1690 | 667 | 9233 | 57.6, 60.7, 60.2, 60.2 |
| method trap, reltol 1e-4 | 1224 | 446 | 7171 | 57.5, 60.2, 59.2, 59.5 |
| chgtol 1e-15 | 1417 | 497 | 7378 | 57.4, 59.3, 59.3, 59.3 |
| step limit period/2, itl4 30 or maxord 3 | 766 | 180 | 4461 | 55.3, 56.7, 57.8, 56.5 |
| reltol 1e-4 and trtol 70 | 766 | 180 | 4672 | 55.3, 56.7, 57.7, 56.5 |
| abstol 1e-10 and vntol 1e-4 | 765 | 180 | 4271 | 55.2, 56.6, 56.5, 56.6 |
| trtol 20 in every CLK-low phase, set while paused | 814 | 156 | 4599 | 55.2, 56.6, 57.8, 56.6 |
| method trap | 589 | 74 | 3534 | 49.5, 46.1, 45.9, 45.9 |
| chgtol 1e-15 and trtol 25 | 826 | 210 | 4697 | 48.7, 54.3, 53.5, 53.5 |
| trtol 50 and step limit period/2 | | | | stopped at 783 ns, first SAE |
| 5 ns source edges | | | | stopped at 338.5 ns, after the inputs moved |
| CLK from a B source without breakpoints | | | | stopped at 192 ns |

The stopped runs ended on 'Timestep too small', the failure of the note on 'Timestep too small' in the whole macro. The same cut at tt read 525.99, 529.11, 529.10 and 529.10 mV with the deck's options (810 and 159 points, 4302 iterations), 527.77, 531.71, 531.78 and 531.74 mV at reltol 1e-4, and 527.54, 531.59, 531.60 and 531.59 mV with chgtol 1e-15 (1496 and 515 points, 7603 iterations).

## Status

Not mended. The points are set by the edges and the iterations by the model, and every option that saved points either moved the split by several mV or stopped the run. A checkerboard of 8 CPU minutes needs fewer device evaluations or fewer edges than this deck has.

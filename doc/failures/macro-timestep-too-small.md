# 'Timestep too small' in the whole macro

The whole-macro decks stopped with 'Timestep too small', always naming the same node of the control block (access_n). The checkerboard stopped in its first cycle at tt with a 1 ns step limit, and at sf_cold after 0.14 to 3 us, at reltol 1e-3 and 1e-4, with gear or trapezoidal integration, with either the sparse or the KLU solver, and with shunt resistors or capacitors on every node. The decks were then held to a 0.5 ns step, which made the checkerboard take 20 to 36 CPU minutes a corner.

## Cause

access_n is only the first node of the circuit: it belongs to the first device of the macro, and ngspice lists it first in the initial solution. The first four cycles of the checkerboard at tt with a 1 ns limit, rerun with `set ngdebug`, reported "non-convergence, node xdut.xcontrol.access_n is nan" at every retry from 35.5 ns down to a step of 1e-21 s. The whole solution vector was NaN, and ngspice names the first node it checks. Nothing in the control block was at fault.

The NaN comes from a bitcell that moves slowly through its trip point while the step is 1 to 2 ns. Near the trip point the cross-coupled pair has more gain than the capacitive term C/h of the step (about 1 uS for 1 fF at 1 ns, against a few uS of pair gm at tt), so the Newton matrix of the cell is close to singular. The Newton step then lands where the kit's PSP model returns NaN, and every retry at a smaller step failed the same way. The time-step control does not see the cell coming: a cell node holds about 0.3 fC, far below the charge tolerance (chgtol, 10 fC), so the truncation error of the cell sets no limit on the step. Two cases were found:

- At power-up. A cell is a symmetric latch, so the operating point put all 256 cells on their metastable point (q = qb = 0.24 V at tt) and the four output latches near it (q_b at 0.34 V). Each cell then drifted off by itself, slowly and at a time set by numerical noise. At 35 ns many cells were still between 0.19 and 0.24 V.
- During a write at sf_cold, the corner where the access device is weakest against the pull-up. With trtol raised from 7 to 20, a cell written in the sixth cycle crossed its trip point in steps of 1.9 ns and the run stopped at 940 ns.

A 0.5 ns step kept C/h above the pair gain, which is why it ran clean. At 0.55 V and 0 C the pair gain is lower, which is why the access deck also ran clean with a 2 ns and a 5 ns limit.

## Fix

- Every whole-macro deck starts every bitcell and every output latch from a stable state with .ic lines (without uic, so they hold only through the operating point). In the checkerboard each cell starts at the opposite of what is written to it, so every write flips a cell.
- trtol stays at its default of 7, which keeps the step short while a written cell crosses its trip point.
- The step limit is a fraction of the period (period/8 in the checkerboard, period/200 in the access, energy and wordline decks) rather than 0.5 ns.

| Run (schematic, ngspice by hand on the deck as signoff assembles it) | Step limit | Result |
|---|---|---|
| tt, first 4 cycles, cells from the operating point | 1 ns | NaN at 35.5 ns |
| tt, first 4 cycles, cells and latches from .ic | 1 ns, then 20 ns | ran clean |
| tt, whole checkerboard, cells and latches from .ic | period/20 (5 ns) | ran clean, 0 bit errors, 1138 s of CPU |
| sf_cold, checkerboard with .ic, trtol 20 | period/8 | NaN at 940 ns, in the write of word 5 |
| sf_cold, first 7 cycles, .ic, trtol 7 | period/8 | ran clean |
| sf_cold, first 7 cycles, .ic, trtol 20, chgtol 0.1 fC | period/8 | ran clean, twice the time points of trtol 7 |

The operating point had the same trouble on its own scale: the first Newton step from 0 V gave NaN, and the gmin stepping that ngspice then fell back on took 30 to 45 s of a run. The decks now go straight to source stepping (`.option noopiter gminsteps=0`), which took about 10 s on the same deck.

# 'Timestep too small' in the whole macro

The whole-macro decks stopped with 'Timestep too small', always naming the same node of the control block (access_n). The checkerboard stopped in its first cycle at tt, and at sf_cold after 3 us, at reltol 1e-3 and 1e-4, with gear or trapezoidal integration, and with shunt resistors or capacitors on every node.

Cause: with ngspice's default sparse solver, steps of 1 to 2 ns through the quiet part of a cycle ended in a point that no smaller step could converge from. The control block alone with the same stimulus ran clean, so the trouble needs the whole macro. We did not find the device behind it.

Fix: the whole-macro decks use the KLU solver, limit the step to 1 ns at 0.55 V and to 0.5 ns at 0.6 and 0.66 V, and relax abstol to 10 pA and vntol to 10 uV. KLU with a 1 ns limit ran the energy deck at tt and the sf_cold checkerboard past the point where sparse had stopped; the read energy moved by 0.7% against the 0.5 ns sparse run. These decks run no .noise analysis, which KLU breaks.

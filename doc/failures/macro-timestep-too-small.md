# 'Timestep too small' in the whole macro

The whole-macro decks stopped with 'Timestep too small', always naming the same node of the control block (access_n). The checkerboard stopped in its first cycle at tt with a 1 ns step limit, and at sf_cold after 0.14 to 3 us, at reltol 1e-3 and 1e-4, with gear or trapezoidal integration, with either the sparse or the KLU solver, and with shunt resistors or capacitors on every node.

Cause: steps of 1 to 2 ns through the quiet part of a cycle ended in a point that no smaller step could converge from. The control block alone with the same stimulus ran clean, so the trouble needs the whole macro. We did not find the device behind it.

Fix: the whole-macro decks limit the step to 0.5 ns at every corner, which ran clean in every run so far, and relax abstol to 10 pA and vntol to 10 uV, which took fewer iterations than reltol 1e-4 alone. The checkerboard at 0.55 V then takes close to an hour, so its time limit is 90 minutes.

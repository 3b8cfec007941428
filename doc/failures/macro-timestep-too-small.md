# 'Timestep too small' in the whole macro

The checkerboard stopped in its first cycle with 'Timestep too small', naming a node of the control block, at reltol 1e-3 and 1e-4 and with either integration method.

Cause: with a maximum step of 2 ns the solver took large steps through the quiet part of a cycle and then failed to converge. The control block alone with the same stimulus ran clean, so the trouble needs the whole macro. We did not find the device behind it.

Fix: the whole-macro decks limit the step to 1 ns at 0.55 V and to 0.5 ns at 0.6 and 0.66 V, where 1 ns still failed, and leave the direct operating-point iteration on. They ran clean, and relax abstol to 10 pA and vntol to 10 uV, which took fewer iterations than reltol 1e-4 alone.

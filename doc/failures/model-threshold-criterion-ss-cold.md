# Device-spread bench could not find the reset PMOS threshold at ss_cold

The first read-yield sweep stopped at ss_cold: the model's device-spread bench reported that the current of one device size never reached its threshold criterion in the gate sweep, so no model sigma and no table came out for that corner.

Cause: the bench reads each instance's threshold at a constant current of 100 nA times W/L, with 50 mV on the drain, while the gate sweeps from 0 to VDD. The output reset PMOS is 0.5 by 0.13 um, so its criterion is about 385 nA. At ss_cold (0.55 V, 0 C) its threshold is near 0.46 V, and with only about 90 mV of overdrive at the top of the sweep and 50 mV across the channel it stays below that current.

Fix: the criterion is 10 nA times W/L, which every probed size reaches within the sweep at every corner. That level is in weak inversion for all of them, where a threshold shift moves the log current as a parallel shift, so the spread read there is the threshold spread. For the latch NMOS (2 by 0.5 um) the pair spread it gives is 5.50 to 5.51 mV at every corner, as the mean over the 100 samples of each corner in the CI run on commit 9fa6248, against the square root of 2 times 3.9 mV um over the square root of W L, 5.5 mV, from the kit's mismatch section. The bench still fails, rather than skipping the device, when a size never reaches the criterion (`test_sweep_that_never_reaches_the_criterion_fails`).

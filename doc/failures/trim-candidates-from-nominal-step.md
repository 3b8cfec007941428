# Trim code picked one step away from the best

At tt an amplifier with 7.5 mV of offset was trimmed to a residual of 3.3 mV with a first step near 3.7 mV (schematic, the offset bench run by hand outside signoff on one mismatch sample).

Cause: the routine took the two codes either side of offset/step with the nominal step of 2.5 mV. Both landed on the same side of the flip, so the better code was never measured.

Fix: the nominal step now only places the first code. Its residual gives the measured step, which places the flip between two codes, and every code not yet measured on either side of it is measured. The routine's tests include a nominal step 30% off the real one.

# Wordline reopened when SAE fell well before CLK

SAE_INT ends WLEN in a read, and the node that drives SAE_INT (sae_n) sat in the WLEN gate. Once SAE fell, sae_n rose again and WLEN would reopen the wordline for the rest of the CLK-high phase. A delayed copy of sae_n (sae_late) held WLEN off for a few gate delays, which covered SAE falling shortly before CLK only.

The wordline bench stretches the CLK-high phase of a read to 140/180 of the period and drops SAE about 70 ns before CLK at 0.55 V. With the delayed copy the wordline opened twice at ss_cold (`wordline_pulses = 2`, 553 mV on the wordline after it had first closed, schematic, run by hand on the same deck).

## Fix

sae_late is replaced by a NAND SR latch in the control block. SAE_INT (sae_n low) sets it and a low access (CLK or CE low) clears it, and its output (unsensed) takes the place of sae_late in the WLEN gate, so WLEN stays low for the rest of the access however early SAE falls. In a write sae_n stays high and the latch stays clear. CLK is low at power-up, which clears the latch in the operating point. The control block's ports are unchanged.

The row wlen_single_pulse holds the wordline bench to exactly one pulse at ss_cold and ff_hot.

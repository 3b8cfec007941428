# Sense enable ahead of the wordline in the access bench

The first access run at ss_cold (schematic, `signoff sim` of the access bench) measured 0.03 mV across the amplifier inputs at SAE_INT and no access time.

Cause: SAE was placed 17 ns after CLK from block timing. SAE_INT arrived before WLEN had risen, and since SAE_INT ends WLEN, the wordline never opened.

Fix: the access bench runs twice. The first run fires SAE late and measures when the split reaches 30 mV and the SAE to SAE_INT delay, and the second fires SAE so that SAE_INT arrives 1 ns after that point.

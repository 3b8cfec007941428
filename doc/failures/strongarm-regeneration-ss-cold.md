# StrongARM did not regenerate at ss_cold

The offset bench stopped on undecided comparisons at ss_cold. With 0.1 to 1 mV across the inputs, both amplifier outputs fell to about 0.2 V and stayed there for 40 to 60 ns, below the isolation inverters' threshold, so Q never moved.

Cause: alpha = WIN/WEN was 8. The narrow tail starved the cross-coupled pair once both outputs had fallen, and at 0.55 V and 0 C neither latch device had enough current left to split them.

Fix: alpha = 2 (tail 2 um for a 4 um input pair). The same input resolves within 40 ns on the amplifier alone (schematic, scratch testbench with ideal input sources, not kept), and the trim gain drift with corner did not change between alpha 2 and 8. The offset bench also fires an undecided comparison once more with SAE high 300 ns, since decisions within 1 mV of the flip point still take up to 100 ns at ss_cold.

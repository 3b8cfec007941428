# Checkerboard fired the amplifiers before a 30 mV split

The checkerboard fired SAE 20 ns after CLK at 0.55 V, while the access bench needed 23.5 ns at ss_cold to reach a 30 mV split across the amplifier inputs, and the deck printed no split. With no mismatch in the deck the amplifier reads almost any split, so the row showed function only.

## Fix

SAE is placed at 28/180 of the period after CLK (28 ns at 0.55 V, 15.6 ns at 0.6 V, 9.3 ns at 0.66 V), later than the 26.2 ns that the access bench now finds at ss_cold for SAE_INT to arrive 1 ns after a 30 mV split. The deck prints the split across the inputs of every read when SAE_INT crosses VDD/2 (read_split_mv, the smallest of the four bits) and the smallest of all 64 reads as split_min_mv, which the row checkerboard_split holds to at least 30 mV at every corner.

# Model sensitivities on a lumped input missed the hot corners

With its sensitivities taken on copies of the amplifier whose inputs carried one lumped 22.5 fF each (wire 0.9), the model put the mismatch-only sigma at 4.92 mV at ff_hot and 3.90 mV at fs_hot, against 3.79 and 3.16 mV on transistors. The agreement ratio's sigma was 0.737 at ff_hot and 0.798 at fs_hot over 30 dies (`signoff sim signoff/bhatrimsense.toml model --corner ff_hot,sf_cold,fs_hot --samples 30`), under the 0.833 that the row allows, while tt (0.925, 100 dies), ss_cold (0.945, 46 dies) and sf_cold (0.919, 30 dies) were inside.

The terms were checked one device at a time on the read slice itself: the slice deck of the offset bench, without mismatch, with a source in series with one device's gate in every amplifier, and amplifier 0's flip point bisected to 0.09 mV at two shifts of each sign. At ff_hot the latch NMOS moved the flip point by 0.667 mV a mV there and by 0.755 in the model, the input pair by 0.755 against 0.786, the test-gate PMOS by 0.176 against 0.181. At tt the input pair moved it by 0.584 on the slice and by 0.773 in the model. The latch NMOS share carries most of the hot corners' sigma (4.1 of 4.9 mV at ff_hot), so its error set the miss.

Cause: the amplifier's inputs in a read sit on the column mux's common node, with the selected bitline behind a PMOS pass device and the unselected ones behind off devices. Kickback from the internal nodes moves that network differently from a lumped capacitor. On the amplifier alone at ff_hot, the flip point for a +5.48 mV latch NMOS shift was 3.9, 4.4, 4.9 and 5.4 mV with 5, 10, 22.5 and 60 fF lumped on each input, so the input network is part of the amplifier's sensitivity, not a load that can be estimated. A slower SAE_INT edge (35 fF more on it, or the read slice's own driver replaced by a sg13g2_buf_4) moved the flip point by less than one 0.25 mV step.

Fix: each copy in the sensitivity bench now has the read path's own column on its inputs: the column mux with column 0 selected as test mode holds it, the precharge off, the write driver off and four bitline pairs of the slice's estimated load. The model then gave 3.26 mV at tt (ratio 0.947 over 34 dies), 4.63 mV at ff_hot (0.877 over 40) and 3.43 mV at fs_hot (0.962 over 40). Its input-pair share at tt is 0.576 against 0.584 on the slice. The latch NMOS share is still read at 5% of VDD of output growth, which gives 0.33 at tt and 0.70 at ff_hot against 0.41 and 0.667 on the slice; taking it later in the growth made tt closer and ff_hot further (0.38 and 0.45 at 30% of VDD), so it stays at 5%.

The noise estimate of the read-yield sweep had the same lumped input. It now uses the same column, which moved the estimate from 1.16 to 1.15 mV rms at tt and from 1.99 to 1.73 mV at ss_cold.

Attempts recorded for the agreement row: sensitivities from +1 mV moves (ratio 0.80 at tt, `model-sensitivity-probe-size.md`), from plus and minus one sigma on a lumped input (0.737 at ff_hot), and from plus and minus one sigma on the column network (the figures above).

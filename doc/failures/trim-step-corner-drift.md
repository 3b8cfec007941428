# Trim step tracked the threshold, not the ratio

The first amplifier's trim step was 0.6 mV at ss_cold and 1.8 mV at ff_hot for 1.15 mV at tt, a spread of three to one (schematic, the amplifier alone with ideal input sources, in a scratch testbench that the project does not keep).

Cause: a MOS-gate unit with its channel at VSS adds capacitance only while the internal node is above its threshold. At ss_cold the internal node spends most of its swing below that threshold, at ff_hot almost none of it, so the same code moved the flip point very differently.

Fix: the units and the fixed bank are 1 um long, whose lower threshold keeps them inverted over more of the swing, and the fixed bank makes the trim a ratio. The step still moves with corner, by less, and the offset bench prints it at every corner.

## Step ratio measured at 8 codes

The offset bench's step_ratio divides the shift of a die's chosen code at the corner by its shift at the trim point. With a code of 3 at ss_cold that shift is about 3 mV, measured as the difference of two searches with 0.75 mV bins, so a single amplifier's k can be off by a quarter, and the CI run on commit edf8e3e printed 0.30 to 0.89 there. The bench's step mode (`make trim-sweep`, outside CI) measures the flip point at code 0 and at 8 codes toward zero, at the trim point and at the corner, in 0.31 mV bins, so k is read to a few hundredths.

`make trim-sweep` on the schematic, 10 dies and 4 amplifiers a corner, step per code over 8 codes (amplifiers whose offset changed sign between the two points print no ratio):

| Corner | Step at 25 C, 0.6 V | Step at the corner | k |
|---|---|---|---|
| ss_cold | 1.25 to 2.03 mV | 0.98 to 1.41 mV | 0.49 to 0.91 |
| ff_hot | 2.93 to 3.20 mV | 4.06 to 4.57 mV | 1.32 to 1.49 |
| sf_cold | 2.23 to 2.50 mV | 1.45 to 1.72 mV | 0.63 to 0.71 |
| fs_hot | 2.38 to 2.73 mV | 2.54 to 2.85 mV | 0.99 to 1.09 |

One amplifier of the forty at ss_cold is at 0.49, under the required 0.5, and every other k is within 0.5 to 1.5. The target of 0.8 to 1.2 is met at fs_hot only. The step over 8 codes is smaller than the first step, because the larger units also leave inversion earlier in the swing. A unit that holds k near 1 at ss_cold needs capacitance that still acts while the latch decides, and none of the twelve candidates in the design file did.

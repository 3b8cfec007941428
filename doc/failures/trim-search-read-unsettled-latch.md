# Trim search read the output latch before it had followed the amplifier

In the CI run of the first cut, one ss_cold sample stopped the offset bench with its flip point beyond -40 mV at code 0, and another kept 10.2 mV after trim while fresh dies moved about 0.5 mV from their trim point. The first cut's own corner search, rerun on the 40 ss_cold dies of the offset row (schematic), stopped on die 1 alone: "amplifier 3 decides 1 at -40.000 mV".

## Cause

Each comparison was a transient of its own from a new operating point, and its decision was Q read 29 ns after SAE fell. The output latch is bistable, and on die 1 the operating point put amplifier 3's latch at Q = 1 although the deck gave a nodeset for Q = 0. At -40 mV the amplifier resolved correctly (outp at 0, outn at VDD within the SAE pulse), but at 0.55 V and 0 C the NOR latch takes up to about 80 ns to fall from 1 to 0 (the pull-down of its inner node is a 0.3 um NMOS with 90 mV of overdrive), so Q still read 0.86 of VDD and was taken as 1. The same slow fall biased later comparisons of a bisection wherever Q had to fall, which is how a die could keep a wrong code and drift by several mV. So the search read a latch in transit: a guess.

## Fix

The comparison is now decided by the amplifier outputs just before SAE falls, and only where one is above 80% and the other below 20% of VDD. An amplifier that has not parted its outputs is fired again with SAE high for longer (120 to 150 ns, then 400 ns at reltol 1e-4), and fails the bench after that. Q is still checked: it is read just before the next firing, after the reset, and must hold the decision, or the bench fails. All comparisons of a session run as cycles of one transient (`CycleSession`), so the latch starts each comparison from the previous result as on a tester, and the operating point is found only once. The slow latch itself is R16's concern.

With this, the offset bench at ss_cold ran on die 1 without stopping (`runbench` of `benches/offset.py` at ss, 0 C, 0.55 V, seed 1, schematic).

# Source points altered into a paused transient were stepped over

The column bench's first cycled version found no wordline pulse width that gave 30 mV: the split came out as 0.5 mV or as 140 to 170 mV from trial to trial, at every width. The wordline pulses of 0.3 to 3 ns were missing from v(wl15_raw) in most trials, or lasted a whole 2 ns step.

## Cause

ngspice keeps, for each PWL source, the time of its next point as a breakpoint, and once its list has run out it does not look at the source again until the end of the run. The bench pauses the transient (`stop when time > ...`), alters each source's list and resumes, and points added that way were not breakpoints, so a step of up to 2 ns could land anywhere across a short pulse.

## Fix

At every pause every PWL source of the bench gets the points of the coming cycle plus one more point 0.5 ns after the next pause (`Waveforms` in `benches/read_slice.py`). The list has then not run out at the pause, ngspice reads it again at that last point, and by then it has been rewritten. The column bench at tt then landed within 0.3 mV of 30 mV in five trials for each value. The same holds the SAE and test-pin edges of the offset bench to their times, where before they could come up to one step late.

"""Stands in for ngspice in pipe mode: four comparators with fixed offsets, driven by the slice's commands.

Usage: fake_pipe.py MODE OFFSETS_MV STEP_MV -p DECK. The test-pin sources are
read from their PWL alters, the trim code from the trim pins, and each
amplifier decides 1 where the differential exceeds its offset less code
times the step. A resume whose SAE list has no rise keeps SAE high, which
is a later look at the same firing. Modes: good; undecided (the first look
at each new differential leaves amplifier 2 halfway); stuck (amplifier 2
never decides); lags (at the first look of every firing the latches still
hold the previous result); forgets (Q reads 0 before every firing); dies
(the fourth firing stops the transient); garbled (outputs print as text).
"""
import os
import re
import sys

sys.stdout.reconfigure(line_buffering=True)
mode, offsets, step = sys.argv[1], [float(x) for x in sys.argv[2].split(",")], float(sys.argv[3])
vdd = 0.6
levels = {}
decisions = [0, 0, 0, 0]
previous = None
firings = 0
seen = set()
rises = falls = False
look = 0

for line in sys.stdin:
    line = line.strip()
    alter = re.match(r"alter @(v\w+)\[pwl\] = \[ (.*) \]", line)
    if alter:
        values = [float(x) for x in alter.group(2).split()[1::2]]
        levels[alter.group(1)] = values[-1]
        if alter.group(1) == "vsae":
            rises = any(a < vdd / 2 < b for a, b in zip(values, values[1:]))
            falls = any(a > vdd / 2 > b for a, b in zip(values, values[1:]))
        continue
    if line in ("resume",) or line.startswith("tran "):
        if not rises and line == "resume":
            if falls:
                previous = list(decisions)
            else:
                look += 1
                halfway = mode == "stuck"
            continue
        look = 0
        firings += 1
        if mode == "dies" and firings == 4 and not os.path.exists("died"):
            open("died", "w").close()
            print("doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-21: trouble with node outp0")
            print("Error: simulation aborted")
        previous = list(decisions)
        diffs = [1000 * (levels.get(f"vtp{n}", 0.52) - levels.get(f"vtn{n}", 0.52)) for n in range(4)]
        codes = []
        for n in range(4):
            bits = [1 if levels.get(f"vtrim{n}_{b}", 0) > vdd / 2 else 0 for b in (4, 3, 2, 1, 0)]
            magnitude = bits[1] * 8 + bits[2] * 4 + bits[3] * 2 + bits[4]
            codes.append(-magnitude if bits[0] else magnitude)
        decisions = [1 if diffs[n] > offsets[n] - codes[n] * step else 0 for n in range(4)]
        key = (round(diffs[2], 6), codes[2])
        halfway = mode == "stuck" or (mode == "undecided" and key not in seen)
        seen.add(key)
        continue
    echo = re.match(r'echo "?(outp|outn|held|latch)(\d) = \$&\w+"?', line)
    if echo:
        name, n = echo.group(1), int(echo.group(2))
        if name == "held":
            value = 0.0 if mode == "forgets" else float(previous[n])
        elif name == "latch":
            value = float(1 - (previous[n] if mode == "lags" and look == 0 else decisions[n]))
        elif halfway and n == 2:
            value = 0.5
        else:
            value = float(decisions[n] if name == "outp" else 1 - decisions[n])
        print(f"{name}{n} = {'high' if mode == 'garbled' else value}")
        continue
    if line.startswith("echo "):
        print(line[5:].strip('"'))
    elif line == "quit":
        break

#!/usr/bin/env python3
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bhatrimsense.toml"
BENCH = "leakage"
VDDS = ("0.55", "0.6", "0.66")
TEMP_C = 85.0
# process, signoff options of its corner, run folder
RUNS = [("tt", ["--corner", "tt", "--at", f"temp={TEMP_C:g}"], "build/leakage/tt"),
        ("ff", ["--corner", "ff_hot"], "build/leakage/ff_hot")]
FIGURES = ("leakage_vdd_na", "leakage_vpre_na", "leakage_nw")
CHECKS = ("drift_vdd_pct", "drift_vpre_pct", "pattern_errors")
# the mean of the last window may differ from the one before by this much of the VDD current
SETTLED_PCT = 0.1
CSV = ROOT / "doc" / "leakage.csv"
PNG = ROOT / "doc" / "leakage.png"

# 'leakage tt temp=85.0 vdd=0.55: name=value, name=value'
SUMMARY = re.compile(rf"^{BENCH} (\S+)((?: \S+=\S+)*): (.*)$")
# '* run at tt, 0.55 V, 85 C' or '* run at ff, 0.66 V, 85 C, res bcs, ...', the first line of each run's deck
DECK_HEAD = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C(?:, .*)?$")


def command(options, out):
    return ["signoff", "sim", CONFIG, BENCH, *options, "--at", "vdd=" + ",".join(VDDS), "--out", out]


def figures_of(text):
    """name -> float from 'name=value, name=value'; None where a value is not a number."""
    values = {}
    for word in text.split(", "):
        name, _, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = None
        values[name.strip()] = number if number is not None and math.isfinite(number) else None
    return values


def run(process, options, out, problems):
    """Runs one corner at every supply; returns {vdd: {temp_c, figures}}."""
    argv = command(options, out)
    print("$ " + " ".join(argv), flush=True)
    done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        problems.append(f"{process}: signoff sim exited {done.returncode}")
    printed = {}
    for line in done.stdout.splitlines():
        if match := SUMMARY.match(line.strip()):
            changes = dict(word.split("=", 1) for word in match.group(2).split())
            if "vdd" not in changes:
                problems.append(f"{process}: no vdd in the run label of '{line.strip()}'")
                continue
            printed[f"{float(changes['vdd']):g}"] = figures_of(match.group(3))
    # the conditions each run was made for, from its own deck
    made = {}
    for deck in sorted((ROOT / out / "spec" / BENCH).glob("*/run.sp")):
        with open(deck) as stream:
            head = DECK_HEAD.match(stream.readline().strip())
        if not head:
            problems.append(f"{process}: unreadable first line in {deck.relative_to(ROOT)}")
            continue
        if head.group(1) != process:
            problems.append(f"{process}: {deck.relative_to(ROOT)} ran at process {head.group(1)}")
        made[f"{float(head.group(2)):g}"] = float(head.group(3))
    results = {}
    for vdd in VDDS:
        key = f"{float(vdd):g}"
        where = f"{process} {vdd} V"
        if key not in printed:
            problems.append(f"{where}: no figures printed")
            continue
        if key not in made:
            problems.append(f"{where}: no run deck under {out}")
            continue
        if made[key] != TEMP_C:
            problems.append(f"{where}: the deck ran at {made[key]:g} C, not {TEMP_C:g} C")
        values = printed[key]
        for name in FIGURES + CHECKS:
            if values.get(name) is None:
                problems.append(f"{where}: {name} missing or not a number "
                                f"({'absent' if name not in values else 'unparsed'})")
        if any(values.get(name) is None for name in FIGURES + CHECKS):
            continue
        if values["pattern_errors"] != 0:
            problems.append(f"{where}: {values['pattern_errors']:g} cells lost the checkerboard")
        for name in ("drift_vdd_pct", "drift_vpre_pct"):
            if abs(values[name]) > SETTLED_PCT:
                problems.append(f"{where}: {name} = {values[name]:g}, not settled within {SETTLED_PCT} %")
        results[vdd] = {"temp_c": made[key], **{name: values[name] for name in FIGURES}}
    return results


def standby_times():
    """The standby length and the window of the mean, as the deck sets them."""
    text = (ROOT / "benches" / "leakage.sp").read_text()
    match = re.search(r"^\.param tsettle=(\S+) twindow=(\S+)", text, re.M)
    if not match:
        raise SystemExit("benches/leakage.sp has no '.param tsettle=... twindow=...' line")
    return [re.sub(r"u$", " us", value) for value in match.groups()]


def write_csv(rows):
    CSV.parent.mkdir(exist_ok=True)
    settle, window = standby_times()
    made_by = " and ".join(" ".join(command(options, out)) for _, options, out in RUNS)
    with open(CSV, "w", newline="") as stream:
        stream.write(f"# made by python3 sweeps/leakage.py: {made_by}\n")
        stream.write(f"# schematic; CLK stopped low after four writes, mean over the last {window} of a {settle} standby; "
                     "currents delivered by each supply, power of both\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["process", "temp_c", "vdd_v", *FIGURES])
        for process, vdd, values in rows:
            table.writerow([process, f"{values['temp_c']:g}", vdd, *(f"{values[name]:.5g}" for name in FIGURES)])


def write_png(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, (power, current) = plt.subplots(1, 2, figsize=(10, 4.2))
    colours = {"tt": "tab:blue", "ff": "tab:red"}
    for process in dict.fromkeys(process for process, _, _ in rows):
        mine = [(float(vdd), values) for name, vdd, values in rows if name == process]
        volts = [vdd for vdd, _ in mine]
        power.plot(volts, [values["leakage_nw"] for _, values in mine], "o-", color=colours.get(process), label=process)
        for vdd, values in mine:
            power.annotate(f"{values['leakage_nw']:.0f}", (vdd, values["leakage_nw"]), textcoords="offset points",
                           xytext=(0, 6), ha="center", fontsize=8)
        current.plot(volts, [values["leakage_vdd_na"] for _, values in mine], "o-", color=colours.get(process),
                     label=f"{process}, VDD")
        current.plot(volts, [values["leakage_vpre_na"] for _, values in mine], "s--", color=colours.get(process),
                     label=f"{process}, VPRE")
    power.set(xlabel="VDD (V)", ylabel="standby power, VDD and VPRE (nW)", yscale="log", title="total power")
    current.set(xlabel="VDD (V)", ylabel="standby current (nA)", yscale="log", title="current of each supply")
    for axes in (power, current):
        axes.set_xticks([float(vdd) for vdd in VDDS])
        axes.set_xlim(0.53, 0.68)
        low, high = axes.get_ylim()
        axes.set_ylim(low / 1.3, high * 1.3)
        axes.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axes.yaxis.set_minor_formatter(matplotlib.ticker.FuncFormatter(
            lambda value, _: f"{value:g}" if f"{value:.1g}"[0] in "25" else ""))
        axes.grid(True, which="both", alpha=0.3)
    # between the tt and the ff lines
    power.legend(fontsize=8, loc="center right", bbox_to_anchor=(1, 0.6))
    current.legend(fontsize=8, loc="center", bbox_to_anchor=(0.5, 0.6), ncol=2)
    figure.suptitle("bhatrimsense standby leakage, schematic, 85 C, CLK stopped low")
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)


def main():
    try:
        import matplotlib  # noqa: F401  (for the plot, checked before the runs)
    except ImportError:
        print("sweeps/leakage.py needs matplotlib (make sweep installs it)", file=sys.stderr)
        return 1
    problems = []
    rows = []
    for process, options, out in RUNS:
        results = run(process, options, out, problems)
        rows += [(process, vdd, results[vdd]) for vdd in VDDS if vdd in results]
    if problems:
        print("leakage sweep FAILED; doc/leakage.csv and doc/leakage.png not written:", file=sys.stderr)
        for problem in problems:
            print("  " + problem, file=sys.stderr)
        return 1
    write_csv(rows)
    write_png(rows)
    print(f"wrote {CSV} and {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.netlist import design_parameters  # noqa: E402
from plotting import pyplot_module, redraw_only, save  # noqa: E402

CONFIG = "signoff/bhatrimsense.toml"
BENCH = "dvpre_sweep"
CORNER = "tt"
CORES = 2
TABLE = ROOT / "doc" / "offset_vs_dvpre.csv"
PLOT = ROOT / "doc" / "offset_vs_dvpre.png"
COLUMNS = ("source", "alpha", "dvpre_mv", "sigma_mv", "samples", "status", "reason")

# SWEEP POINTS
MODEL_ALPHAS = (1, 2, 4)
MODEL_DVPRE_MV = (0, 20, 40, 60, 80, 100)
TRANSISTOR_ALPHA = 2
TRANSISTOR_DVPRE_MV = (0, 40, 80, 100)
TRANSISTOR_SAMPLES = 30
MIN_WIDTH_UM = 0.15       # sg13_lv_nmos

# Each sample's model takes its device spreads from 50 instances a size, which
# scatters its sigma by about 10%, so a model row is the mean of 4 samples.
MODEL_SAMPLES = 4


@dataclass
class Point:
    source: str
    alpha: float
    dvpre_mv: int
    samples: int
    values: list = field(default_factory=list)
    failures: list = field(default_factory=list)   # (sample, reason)
    unrecorded: str = ""

    @property
    def figure(self):
        return "untrimmed_mv" if self.source == "transistors" else "sigma_mv"

    @property
    def folder(self):
        return Path("build/signoff") / f"dvpre_{self.source}_a{self.alpha:g}_d{self.dvpre_mv:03d}"

    def command(self):
        return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(self.samples),
                "-j", str(CORES), "--out", str(self.folder)]

    def sigma_mv(self):
        if self.source == "model":
            return statistics.mean(self.values) if self.values else None
        return statistics.stdev(self.values) if len(self.values) > 1 else None


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def failure_reason(text, figure):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"error|Error|failed", line)]
    if errors:
        return errors[0][:200]
    return f"no {figure} in its log" + (f", which ends with: {lines[-1][:160]}" if lines else ", which is empty")


def run(point):
    environment = dict(os.environ, SWEEP_DVPRE=f"{point.dvpre_mv / 1000:.3f}", SWEEP_ALPHA=f"{point.alpha:g}")
    environment.pop("SWEEP_TRANSISTORS", None)
    if point.source == "transistors":
        environment["SWEEP_TRANSISTORS"] = "1"
    print(" ".join(point.command()), flush=True)
    done = subprocess.run(point.command(), cwd=ROOT, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (ROOT / point.folder).mkdir(parents=True, exist_ok=True)
    (ROOT / point.folder / "sweep.log").write_text(done.stdout)
    summary = next((line for line in done.stdout.splitlines() if line.startswith(f"{BENCH} {CORNER}")), "")

    # PER SAMPLE
    runs = ROOT / point.folder / "spec" / BENCH
    for sample in range(1, point.samples + 1):
        log = runs / f"{CORNER}_sample_{sample}" / "command.log"
        if not log.exists():
            point.failures.append((sample, summary.split(": ", 1)[-1][:200] or f"signoff exited with {done.returncode}"))
            continue
        text = log.read_text(errors="replace")
        found = figures(text)
        if point.figure not in found or not math.isfinite(found[point.figure]):
            point.failures.append((sample, failure_reason(text, point.figure)))
            continue
        # A run that did not see the sweep's settings would measure the
        # design file's own point, so it is never taken as this one.
        if found.get("dvpre_mv") != point.dvpre_mv or found.get("alpha") != point.alpha:
            point.unrecorded = f"sample {sample} ran at dvpre_mv {found.get('dvpre_mv')} and alpha {found.get('alpha')}"
            return
        point.values.append(found[point.figure])

    # The exit status and the logs must tell the same story.
    if done.returncode not in (0, 1):
        last = (done.stdout.strip().splitlines() or [""])[-1]
        point.unrecorded = f"signoff exited with {done.returncode}: {last[:160]}"
    elif bool(done.returncode) != bool(point.failures):
        point.unrecorded = (f"signoff exited with {done.returncode} and {len(point.failures)} of "
                            f"{point.samples} samples have no {point.figure}")


def row(point):
    sigma = point.sigma_mv()
    status, reason = "ok", ""
    if point.unrecorded:
        status, reason = "failed", f"not recorded: {point.unrecorded}"
    elif point.failures:
        sample, first = point.failures[0]
        status = "failed"
        reason = f"{len(point.failures)} of {point.samples} samples failed, sample {sample}: {first}"
    return {"source": point.source, "alpha": f"{point.alpha:g}", "dvpre_mv": point.dvpre_mv,
            "sigma_mv": "" if sigma is None else f"{sigma:.3f}", "samples": len(point.values),
            "status": status, "reason": reason}


def corner_words(point):
    header = ROOT / point.folder / "spec" / BENCH / f"{CORNER}_sample_1" / "header.spice"
    text = header.read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M).group(1)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M).group(1)
    return f"{CORNER}, {temp} C, {vdd} V"


def write_table(points, cpu_minutes):
    first = points[0]
    lines = [
        f"# Generated by python3 sweeps/offset_vs_dvpre.py, which runs "
        f"signoff sim {CONFIG} {BENCH} --corner {CORNER} --samples N -j {CORES} "
        f"--out build/signoff/dvpre_SOURCE_aALPHA_dDVPRE for each row.",
        f"# {corner_words(first)}, schematic, mismatch only, untrimmed. Model rows are the mean of "
        f"{MODEL_SAMPLES} samples' predictions, each from its own 50 instances of every device size. Transistor rows "
        f"are the standard deviation of amplifier 0's flip point over the dies (0.75 mV bisection bins).",
        f"# The sweep took {cpu_minutes:.1f} CPU-minutes over {len(points)} runs.",
    ]
    with TABLE.open("w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(row(point) for point in points)


def read_table():
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    title = next(line for line in TABLE.read_text().splitlines() if line.startswith("# ") and ", schematic" in line)
    return rows, title[2:].split(", schematic")[0]


def draw():
    pyplot = pyplot_module(PLOT, "offset_vs_dvpre")
    if pyplot is None:
        return False

    rows, corner = read_table()
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)

    # MODEL LINES
    for alpha in MODEL_ALPHAS:
        chosen = [r for r in rows if r["source"] == "model" and float(r["alpha"]) == alpha and r["sigma_mv"]]
        axes.plot([float(r["dvpre_mv"]) for r in chosen], [float(r["sigma_mv"]) for r in chosen],
                  marker=".", label=f"model, alpha {alpha:g}")

    # TRANSISTOR POINTS
    # The standard error of a sample standard deviation over n dies is
    # sigma / sqrt(2 (n - 1)), about 13% at 30.
    chosen = [r for r in rows if r["source"] == "transistors" and r["sigma_mv"]]
    for status, style in (("ok", {}), ("failed", {"markerfacecolor": "none"})):
        group = [r for r in chosen if r["status"] == status]
        if not group:
            continue
        sigmas = [float(r["sigma_mv"]) for r in group]
        errors = [s / math.sqrt(2 * (int(r["samples"]) - 1)) for s, r in zip(sigmas, group)]
        axes.errorbar([float(r["dvpre_mv"]) for r in group], sigmas, yerr=errors, fmt="o", color="black",
                      capsize=3, label=f"transistors, alpha {TRANSISTOR_ALPHA}" + (", failed dies" if status == "failed" else ""),
                      **style)
    for r in rows:
        if r["status"] == "failed" and not r["sigma_mv"]:
            axes.axvline(float(r["dvpre_mv"]), color="red", linestyle=":", linewidth=1)

    axes.set_xlabel("VDD - VPRE (mV)")
    axes.set_ylabel("offset sigma (mV)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"Untrimmed offset, {corner}, schematic, mismatch only", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, PLOT)
    return True


def main():
    if redraw_only(TABLE):
        return 0 if draw() else 1

    # WIDTH CHECK
    design = design_parameters()
    for alpha in MODEL_ALPHAS:
        width_um = design["sa_win"] / alpha * 1e6
        if width_um < MIN_WIDTH_UM:
            raise SystemExit(f"alpha {alpha:g} gives a {width_um:.3g} um tail, below the kit's {MIN_WIDTH_UM} um")

    # RUNS
    points = [Point("model", alpha, dvpre, MODEL_SAMPLES) for alpha in MODEL_ALPHAS for dvpre in MODEL_DVPRE_MV]
    points += [Point("transistors", TRANSISTOR_ALPHA, dvpre, TRANSISTOR_SAMPLES) for dvpre in TRANSISTOR_DVPRE_MV]
    for point in points:
        run(point)
        print(",".join(str(value) for value in row(point).values()), flush=True)

    times = os.times()
    cpu_minutes = (times.children_user + times.children_system + times.user + times.system) / 60
    write_table(points, cpu_minutes)
    print(f"{cpu_minutes:.1f} CPU-minutes; wrote {TABLE.relative_to(ROOT)}")

    unrecorded = [point for point in points if point.unrecorded]
    for point in unrecorded:
        print(f"{point.folder}: {point.unrecorded}", file=sys.stderr)
    drawn = draw()
    return 1 if unrecorded or not drawn else 0


if __name__ == "__main__":
    sys.exit(main())

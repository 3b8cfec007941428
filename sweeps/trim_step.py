import csv
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from plotting import pyplot_module, redraw_only, save  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bhatrimsense.toml"
CORES = 2
AMPLIFIERS = 4
TABLE = ROOT / "doc" / "trim_step.csv"
PLOT = ROOT / "doc" / "trim_step.png"
LIMIT_MV = 8.0            # offset_trimmed
STRETCH_MV = 4.0          # offset_trimmed_stretch
TRIM_POINT = "tt"         # 25 C and 0.6 V, where the corner is the trim point itself
COLUMNS = ("corner", "step_corner_mv", "step_corner_min_mv", "step_corner_max_mv",
           "step_trim_mv", "step_trim_min_mv", "step_trim_max_mv", "k_min", "k_median", "k_max", "k_amplifiers",
           "code_step_mv", "worst_trimmed_mv", "worst_sample", "worst_amplifier", "step_samples", "offset_samples")
NAME_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class Run:
    bench: str
    corners: tuple
    samples: int
    folder: str
    logs: dict = field(default_factory=dict)     # (corner, sample) -> [(name, value)]
    failures: list = field(default_factory=list)

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners), "--samples", str(self.samples),
                "-j", str(CORES), "--out", self.folder]


RUNS = (Run("trim_step", ("ss_cold", "ff_hot", "sf_cold", "fs_hot"), 10, "build/signoff/trim_sweep_step"),
        Run("offset", ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"), 20, "build/signoff/trim_sweep_offset"))


# LOG PARSING
def pairs(text):
    """Every 'name = value' line in order; a value that is no finite number raises ValueError."""
    found = []
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{match.group(1)} is {match.group(2)}")
        found.append((match.group(1), value))
    return found


def blocks(found, first):
    """The amplifier blocks of a log, each a dict starting at a FIRST line."""
    result = []
    for name, value in found:
        if name == first:
            result.append({})
        if not result:
            raise ValueError(f"{name} ahead of the first {first}")
        if name in result[-1]:
            raise ValueError(f"{name} twice for amplifier {len(result) - 1}")
        result[-1][name] = value
    if len(result) != AMPLIFIERS:
        raise ValueError(f"{len(result)} amplifier blocks, not {AMPLIFIERS}")
    return result


def step_amplifiers(found):
    amplifiers = blocks([(name, value) for name, value in found if name.startswith("step_")], "step_at_trim_mv")
    for n, amplifier in enumerate(amplifiers):
        if "step_at_corner_mv" not in amplifier:
            raise ValueError(f"no step_at_corner_mv for amplifier {n}")
    return amplifiers


def offset_amplifiers(found):
    names = ("trim_code", "trimmed_abs_mv", "trim_step_mv", "step_ratio")
    amplifiers = blocks([(name, value) for name, value in found if name in names], "trim_code")
    for n, amplifier in enumerate(amplifiers):
        if "trimmed_abs_mv" not in amplifier:
            raise ValueError(f"no trimmed_abs_mv for amplifier {n}")
        # The bench prints a step only for a non-zero code.
        if bool(amplifier["trim_code"]) != ("trim_step_mv" in amplifier):
            raise ValueError(f"amplifier {n} has code {amplifier['trim_code']:g} and "
                             f"{'a' if 'trim_step_mv' in amplifier else 'no'} trim_step_mv")
    if not any(name == "untrimmed_mv" for name, _ in found):
        raise ValueError("no untrimmed_mv")
    return amplifiers


def first_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"error|Error|Traceback", line)]
    return errors[0][:200] if errors else ""


# RUNS
def run(sweep):
    print(" ".join(sweep.command()), flush=True)
    done = subprocess.run(sweep.command(), cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    sys.stdout.write(done.stdout)
    (ROOT / sweep.folder).mkdir(parents=True, exist_ok=True)
    (ROOT / sweep.folder / "sweep.log").write_text(done.stdout)

    # signoff exits 1 for a failed run and also for a row over its limit,
    # which is a result here, so the runs are judged from their own logs.
    if done.returncode not in (0, 1):
        sweep.failures.append(f"{sweep.bench}: signoff exited with {done.returncode}")
    for line in done.stdout.splitlines():
        if re.match(rf"{sweep.bench} \S+ mismatch: .*runs? failed", line) or "Traceback" in line:
            sweep.failures.append(line.strip()[:240])

    parse = step_amplifiers if sweep.bench == "trim_step" else offset_amplifiers
    runs = ROOT / sweep.folder / "spec" / sweep.bench
    expected = {f"{corner}_sample_{sample}" for corner in sweep.corners for sample in range(1, sweep.samples + 1)}
    found_folders = {path.name for path in runs.glob("*_sample_*")} if runs.is_dir() else set()
    for extra in sorted(found_folders - expected):
        sweep.failures.append(f"{sweep.bench}: unexpected run folder {extra}")
    for corner in sweep.corners:
        for sample in range(1, sweep.samples + 1):
            where = f"{sweep.bench} {corner} sample {sample}"
            log = runs / f"{corner}_sample_{sample}" / "command.log"
            if not log.exists():
                sweep.failures.append(f"{where}: no {log.relative_to(ROOT)}")
                continue
            text = log.read_text(errors="replace")
            if error := first_error(text):
                sweep.failures.append(f"{where}: {error}")
                continue
            try:
                found = pairs(text)
                # cpu_s is the last line the bench prints, so a log without it was cut short.
                if not any(name == "cpu_s" for name, _ in found):
                    raise ValueError("no cpu_s, so the bench did not finish")
                sweep.logs[(corner, sample)] = parse(found)
            except ValueError as error:
                sweep.failures.append(f"{where}: {error}")


# SUMMARY
def spread(values):
    if not values:
        return "", "", ""
    return f"{statistics.median(values):.3f}", f"{min(values):.3f}", f"{max(values):.3f}"


def rows(step, offset):
    result = []
    for corner in offset.corners:
        row = dict.fromkeys(COLUMNS, "")
        row["corner"] = corner

        # 8-CODE SHIFT
        steps = [amplifiers for (where, _), amplifiers in sorted(step.logs.items()) if where == corner]
        at_corner = [a["step_at_corner_mv"] for amplifiers in steps for a in amplifiers]
        at_trim = [a["step_at_trim_mv"] for amplifiers in steps for a in amplifiers]
        ratios = [a["step_ratio"] for amplifiers in steps for a in amplifiers if "step_ratio" in a]
        row["step_corner_mv"], row["step_corner_min_mv"], row["step_corner_max_mv"] = spread(at_corner)
        row["step_trim_mv"], row["step_trim_min_mv"], row["step_trim_max_mv"] = spread(at_trim)
        if ratios:
            row["k_min"], row["k_median"], row["k_max"] = (f"{min(ratios):.3f}", f"{statistics.median(ratios):.3f}",
                                                           f"{max(ratios):.3f}")
        row["k_amplifiers"] = len(ratios)
        row["step_samples"] = len(steps)

        # TRIMMED OFFSET
        dies = {sample: amplifiers for (where, sample), amplifiers in offset.logs.items() if where == corner}
        codes = [a["trim_step_mv"] for amplifiers in dies.values() for a in amplifiers if "trim_step_mv" in a]
        row["code_step_mv"] = spread(codes)[0]
        if dies:
            value, sample, amplifier = max((a["trimmed_abs_mv"], sample, n) for sample, amplifiers in sorted(dies.items())
                                           for n, a in enumerate(amplifiers))
            row["worst_trimmed_mv"], row["worst_sample"], row["worst_amplifier"] = f"{value:.3f}", sample, amplifier
        row["offset_samples"] = len(dies)
        result.append(row)
    return result


def write_table(table, cpu_minutes, failures):
    step, offset = RUNS
    lines = [
        f"# Generated by python3 sweeps/trim_step.py, which runs {' '.join(step.command())} and then "
        f"{' '.join(offset.command())}.",
        "# Schematic, mismatch, code found at 25 C and 0.6 V on the corner's own process. The step columns are the "
        "8-code shift of the trim_step bench over 4 amplifiers a die, at the corner and at the trim point, and k is "
        "their ratio where the same code sign serves both. The tt corner is the trim point, so the trim_step run "
        "leaves it out. code_step_mv is the median of the offset bench's trim_step_mv (each die's own code), and "
        "the worst trimmed offset is over every amplifier of the offset run's dies.",
        f"# The sweep took {cpu_minutes:.1f} CPU-minutes.",
    ]
    lines += [f"# Failed: {failure}" for failure in failures]
    with TABLE.open("w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(table)


def read_table():
    text = TABLE.read_text()
    table = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    counts = re.findall(r"signoff sim \S+ (\w+) .*?--samples (\d+)", text.splitlines()[0].replace(" and then ", "\n"))
    return table, dict(counts)


# PLOT
def number(text):
    return float(text) if text not in ("", None) else math.nan


def draw():
    pyplot = pyplot_module(PLOT, "trim_step")
    if pyplot is None:
        return False

    table, counts = read_table()
    corners = [row["corner"] for row in table]
    places = range(len(corners))
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=100)

    # TRIM STEP
    for label, key, shift, style in (("at the corner", "step_corner", -0.12, "o"),
                                     ("at the trim point", "step_trim", 0.12, "s")):
        chosen = [(x, row) for x, row in zip(places, table) if row[f"{key}_mv"]]
        medians = [number(row[f"{key}_mv"]) for _, row in chosen]
        below = [m - number(row[f"{key}_min_mv"]) for m, (_, row) in zip(medians, chosen)]
        above = [number(row[f"{key}_max_mv"]) - m for m, (_, row) in zip(medians, chosen)]
        left.errorbar([x + shift for x, _ in chosen], medians, yerr=[below, above], fmt=style, capsize=3,
                      label=f"8 codes, {label}")
    chosen = [(x, number(row["code_step_mv"])) for x, row in zip(places, table) if row["code_step_mv"]]
    left.plot([x for x, _ in chosen], [value for _, value in chosen], "x", color="black", label="own code, at the corner")
    left.set_ylabel("trim step (mV a code)")
    left.set_ylim(bottom=0)
    left.legend(fontsize=7)

    # WORST TRIMMED OFFSET
    chosen = [(x, row) for x, row in zip(places, table) if row["worst_trimmed_mv"]]
    right.plot([x for x, _ in chosen], [number(row["worst_trimmed_mv"]) for _, row in chosen], "o", color="black",
               label="worst amplifier")
    for x, row in chosen:
        right.annotate(f"die {row['worst_sample']}, amp {row['worst_amplifier']}", (x, number(row["worst_trimmed_mv"])),
                       textcoords="offset points", xytext=(0, 6), ha="center", fontsize=6)
    right.axhline(LIMIT_MV, color="red", label=f"limit {LIMIT_MV:g} mV")
    right.axhline(STRETCH_MV, color="orange", linestyle="--", label=f"stretch {STRETCH_MV:g} mV")
    right.set_ylabel("trimmed offset (mV)")
    right.set_ylim(0, max([LIMIT_MV * 1.25] + [number(row["worst_trimmed_mv"]) * 1.15 for _, row in chosen]))
    right.legend(fontsize=7, loc="upper left")

    for axes in (left, right):
        axes.set_xticks(list(places), corners)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.grid(alpha=0.3)
    figure.suptitle(f"Trim step and trimmed offset against corner, schematic, "
                    f"{counts.get('trim_step', '?')} dies a corner for the step, "
                    f"{counts.get('offset', '?')} for the offset", fontsize=9)
    save(figure, PLOT)
    return True


def main():
    if redraw_only(TABLE):
        return 0 if draw() else 1

    for sweep in RUNS:
        run(sweep)
    times = os.times()
    cpu_minutes = (times.children_user + times.children_system + times.user + times.system) / 60

    failures = [failure for sweep in RUNS for failure in sweep.failures]
    table = rows(*RUNS)
    write_table(table, cpu_minutes, failures)
    print(f"{cpu_minutes:.1f} CPU-minutes; wrote {TABLE.relative_to(ROOT)}")
    for row in table:
        print(",".join(str(value) for value in row.values()))
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    drawn = draw()
    return 1 if failures or not drawn else 0


if __name__ == "__main__":
    sys.exit(main())

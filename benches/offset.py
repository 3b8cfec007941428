"""Offset bench: production trim at 25 C and 0.6 V, then residuals at the corner."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import comparison_commands, design_parameter, header, slice_deck  # noqa: E402
from trim import AMPLIFIERS, NgspiceSession, TrimError, bisect, find_codes, write_table  # noqa: E402

TRIM_TEMP = 25
TRIM_VDD = 0.6
RANGE_MV = 40.0
CORNER_STEPS = 7


def session(head, folder):
    return NgspiceSession(slice_deck(head), lambda diffs, codes, attempt: comparison_commands(head, diffs, codes, attempt),
                          folder, attempts=2)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    step_mv = design_parameter("sa_trim_step") * 1000

    # TRIM AT 25 C AND 0.6 V
    trim_head = header(temp=TRIM_TEMP, vdd=TRIM_VDD)
    with session(trim_head, work / "trim") as at_trim:
        results = find_codes(at_trim, step_mv, RANGE_MV)
    write_table(work / "trim_table.csv", results)
    codes = [result.code for result in results]

    # RESIDUALS AT THE CORNER
    corner_is_trim_point = (os.environ["SIGNOFF_PROCESS"] == "tt" and float(os.environ["SIGNOFF_TEMP"]) == TRIM_TEMP
                            and abs(float(os.environ["SIGNOFF_VDD"]) - TRIM_VDD) < 1e-9)
    if corner_is_trim_point:
        untrimmed = [result.untrimmed_mv for result in results]
        residual = [result.residual_mv for result in results]
        extra = 0
        extra_retries = 0
    else:
        with session(header(), work / "corner") as at_corner:
            untrimmed = bisect(at_corner, [0] * AMPLIFIERS, -RANGE_MV, RANGE_MV, CORNER_STEPS)
            residual = bisect(at_corner, codes, -RANGE_MV / 2, RANGE_MV / 2, CORNER_STEPS)
        extra = at_corner.comparisons
        extra_retries = at_corner.retries

    # REPORT
    print(f"untrimmed_mv = {untrimmed[0]:.3f}")
    for n in range(AMPLIFIERS):
        print(f"trim_code = {codes[n]}")
        print(f"trimmed_abs_mv = {abs(residual[n]):.3f}")
        if codes[n]:
            print(f"trim_step_mv = {(untrimmed[n] - residual[n]) / codes[n]:.3f}")
    print(f"comparisons = {at_trim.comparisons + extra}")
    print(f"retried_comparisons = {at_trim.retries + extra_retries}")
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system + times.user:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, RuntimeError, KeyError) as error:
        print(f"offset: error: {error}", file=sys.stderr)
        sys.exit(1)

"""Offset bench: production trim at 25 C and 0.6 V, then residuals at the corner."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import TestModeCycles, design_parameter, header, print_cost, run_bench, slice_deck  # noqa: E402
from trim import AMPLIFIERS, CycleSession, OutOfRange, bisect, find_codes, write_table  # noqa: E402

TRIM_TEMP = 25
TRIM_VDD = 0.6
RANGE_MV = 40.0
CORNER_STEPS = 7

# The flip points at the corner are first sought within NEAR_MV of those at
# the trim point, which holds for untrimmed drift and for a trim step within
# about 30% of its trim-point value, and over the whole range otherwise.
NEAR_MV = 6.0
NEAR_STEPS = 4
K_MIN_CODE = 3


def session(head, folder):
    return CycleSession(slice_deck(head), TestModeCycles(head), folder)


# HISTORY RUN
# With OFFSET_HISTORY set, the bench measures the untrimmed offset at the
# corner twice, each comparison preceded by one firing at +HISTORY_MV and
# then at -HISTORY_MV, so Q holds 1 or 0 before every decision, and prints
# the shift between the two. make history runs it outside CI.
HISTORY_MV = 20.0
HISTORY_STEPS = 10        # 0.08 mV over the whole range


def preceded(compare, level_mv):
    def compare_after(diffs_mv, codes):
        compare([level_mv] * AMPLIFIERS, codes)
        return compare(diffs_mv, codes)
    return compare_after


def history(work):
    with session(header(), work / "history") as at_corner:
        after_one = bisect(preceded(at_corner, HISTORY_MV), [0] * AMPLIFIERS, -RANGE_MV, RANGE_MV, HISTORY_STEPS)
        after_zero = bisect(preceded(at_corner, -HISTORY_MV), [0] * AMPLIFIERS, -RANGE_MV, RANGE_MV, HISTORY_STEPS)
        at_corner.confirm()
    for n in range(AMPLIFIERS):
        print(f"offset_after_one_mv = {after_one[n]:.3f}")
        print(f"offset_after_zero_mv = {after_zero[n]:.3f}")
        print(f"history_shift_mv = {after_one[n] - after_zero[n]:.3f}")


# TRIM STEP RUN
# With OFFSET_STEP set, the bench measures the flip point of every amplifier
# at codes 0 and +-STEP_CODE, at the trim point and at the corner, and prints
# the shift and its ratio k. A shift of 8 codes is many search bins wide, so
# k is read to a few hundredths, where the chosen code of a die at the corner
# leaves it uncertain by up to a quarter. make trim-sweep runs it outside CI.
STEP_CODE = 8
STEP_STEPS = 8            # 0.31 mV over the whole range
STEP_RANGE_MV = 80.0      # 8 codes at ff_hot move the flip point about 55 mV


def shifts(compare):
    zero = bisect(compare, [0] * AMPLIFIERS, -RANGE_MV, RANGE_MV, STEP_STEPS)
    # The code whose shift moves the flip point toward zero keeps it in range.
    codes = [STEP_CODE if offset >= 0 else -STEP_CODE for offset in zero]
    coded = bisect(compare, codes, -STEP_RANGE_MV, STEP_RANGE_MV, STEP_STEPS + 1)
    return codes, [(a - b) / code for a, b, code in zip(zero, coded, codes)]


def step_run(work):
    with session(header(temp=TRIM_TEMP, vdd=TRIM_VDD), work / "trim") as at_trim:
        codes, at_trim_step = shifts(at_trim)
        at_trim.confirm()
    with session(header(), work / "corner") as at_corner:
        corner_codes, corner_step = shifts(at_corner)
        at_corner.confirm()
    for n in range(AMPLIFIERS):
        print(f"step_at_trim_mv = {at_trim_step[n]:.3f}")
        print(f"step_at_corner_mv = {corner_step[n]:.3f}")
        if corner_codes[n] == codes[n]:
            print(f"step_ratio = {corner_step[n] / at_trim_step[n]:.3f}")
    print_cost(at_trim, at_corner)


def bisect_near(compare, codes, centres):
    try:
        return bisect(compare, codes, [c - NEAR_MV for c in centres], [c + NEAR_MV for c in centres], NEAR_STEPS)
    except OutOfRange:
        return bisect(compare, codes, -RANGE_MV, RANGE_MV, CORNER_STEPS)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    if os.environ.get("OFFSET_HISTORY"):
        history(work)
        return
    if os.environ.get("OFFSET_STEP"):
        step_run(work)
        return
    step_mv = design_parameter("sa_trim_step") * 1000

    # TRIM AT 25 C AND 0.6 V
    trim_head = header(temp=TRIM_TEMP, vdd=TRIM_VDD)
    with session(trim_head, work / "trim") as at_trim:
        results = find_codes(at_trim, step_mv, RANGE_MV)
        at_trim.confirm()
    write_table(work / "trim_table.csv", results)
    codes = [result.code for result in results]

    # RESIDUALS AT THE CORNER
    corner_is_trim_point = (os.environ["SIGNOFF_PROCESS"] == "tt" and float(os.environ["SIGNOFF_TEMP"]) == TRIM_TEMP
                            and abs(float(os.environ["SIGNOFF_VDD"]) - TRIM_VDD) < 1e-9)
    sessions = [at_trim]
    if corner_is_trim_point:
        untrimmed = [result.untrimmed_mv for result in results]
        residual = [result.residual_mv for result in results]
    else:
        with session(header(), work / "corner") as at_corner:
            untrimmed = bisect_near(at_corner, [0] * AMPLIFIERS, [result.untrimmed_mv for result in results])
            residual = bisect_near(at_corner, codes, [result.residual_mv for result in results])
            at_corner.confirm()
        sessions.append(at_corner)

    # REPORT
    print(f"untrimmed_mv = {untrimmed[0]:.3f}")
    for n in range(AMPLIFIERS):
        print(f"trim_code = {codes[n]}")
        print(f"trimmed_abs_mv = {abs(residual[n]):.3f}")
        if codes[n]:
            step = (untrimmed[n] - residual[n]) / codes[n]
            print(f"trim_step_mv = {step:.3f}")
            # k: the shift this code gives here over the shift it gave at the
            # trim point. Below code 3 the shift is too few search steps wide.
            shift_at_trim = results[n].untrimmed_mv - results[n].residual_mv
            if not corner_is_trim_point and abs(codes[n]) >= K_MIN_CODE and shift_at_trim:
                print(f"step_ratio = {(untrimmed[n] - residual[n]) / shift_at_trim:.3f}")
    print_cost(*sessions)


if __name__ == "__main__":
    run_bench(main, "offset")

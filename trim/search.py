import math
from dataclasses import dataclass

from trim.common import AMPLIFIERS, MAX_CODE, TrimError

TIE_MV = 1e-9
FINE_MARGIN_MV = 4.0


class OutOfRange(TrimError):
    """A flip point that lies outside the interval searched."""


@dataclass
class AmplifierTrim:
    amplifier: int
    untrimmed_mv: float
    candidates: list[tuple[int, float]]  # (code, residual_mv) as measured
    code: int
    residual_mv: float
    step_mv: float | None  # measured, None with a single candidate


def _per_amplifier(value, name):
    if isinstance(value, (int, float)):
        return [float(value)] * AMPLIFIERS
    values = [float(item) for item in value]
    if len(values) != AMPLIFIERS:
        raise TrimError(f"{name} needs one value or {AMPLIFIERS} values, got {len(values)}")
    return values


def _compare(compare, diffs_mv, codes):
    decisions = list(compare(diffs_mv, codes))
    if len(decisions) != AMPLIFIERS or any(decision not in (0, 1) for decision in decisions):
        raise TrimError(f"comparator returned {decisions}, expected {AMPLIFIERS} decisions of 0 or 1")
    return decisions


def bisect(compare, codes, lo_mv, hi_mv, steps):
    """Parallel bisection of the four flip points, returns the final midpoints in mV."""
    low = _per_amplifier(lo_mv, "lo_mv")
    high = _per_amplifier(hi_mv, "hi_mv")
    codes = list(codes)
    if len(codes) != AMPLIFIERS:
        raise TrimError(f"bisect needs {AMPLIFIERS} codes, got {len(codes)}")
    if steps < 0:
        raise TrimError(f"bisect steps must not be negative, got {steps}")
    for amplifier in range(AMPLIFIERS):
        if not low[amplifier] < high[amplifier]:
            raise TrimError(f"amplifier {amplifier}: empty interval {low[amplifier]} to {high[amplifier]} mV")

    # HALVING
    # An end of the interval counts as checked once a decision on that side
    # was seen; an end never checked is fired at after the halving, so a flip
    # point outside the interval still fails, and in range costs nothing.
    checked_low = [False] * AMPLIFIERS
    checked_high = [False] * AMPLIFIERS
    start_low, start_high = list(low), list(high)
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        decisions = _compare(compare, middle, codes)
        for amplifier in range(AMPLIFIERS):
            if decisions[amplifier]:
                high[amplifier] = middle[amplifier]
                checked_high[amplifier] = True
            else:
                low[amplifier] = middle[amplifier]
                checked_low[amplifier] = True

    # BRACKET CHECK
    outside = []
    for side, checked, ends, wanted in (("low", checked_low, start_low, 0), ("high", checked_high, start_high, 1)):
        if all(checked):
            continue
        # Amplifiers already checked on this side are fired at their midpoint,
        # and their decision is not used.
        diffs = [(a + b) / 2 if done else end for a, b, done, end in zip(low, high, checked, ends)]
        decisions = _compare(compare, diffs, codes)
        for amplifier in range(AMPLIFIERS):
            if not checked[amplifier] and decisions[amplifier] != wanted:
                outside.append(f"amplifier {amplifier} decides {decisions[amplifier]} at {ends[amplifier]:.3f} mV")
    if outside:
        raise OutOfRange(f"offset out of range with codes {codes}: " + ", ".join(outside))

    return [(a + b) / 2 for a, b in zip(low, high)]


def pick_code(candidates: list[tuple[int, float]]) -> tuple[int, float]:
    """Smallest |residual| wins; a tie goes to the smaller code magnitude."""
    if not candidates:
        raise TrimError("no candidate codes to pick from")
    smallest = min(abs(residual) for _, residual in candidates)
    tied = [(code, residual) for code, residual in candidates if abs(residual) - smallest <= TIE_MV]
    return min(tied, key=lambda item: (abs(item[0]), item[0] < 0, abs(item[1])))


def _clip(code):
    return max(-MAX_CODE, min(MAX_CODE, code))


def _residuals(compare, codes, expected, margins, steps):
    low = [value - margin for value, margin in zip(expected, margins)]
    high = [value + margin for value, margin in zip(expected, margins)]
    try:
        return bisect(compare, codes, low, high, steps)
    except TrimError as error:
        raise TrimError(f"residual search failed, check the size and sign of the step: {error}") from error


def find_codes(compare, step_mv, range_mv=40.0, coarse_steps=6, fine_steps=4, bracket_mv=20.0):
    """Trim code per amplifier from measured residuals of the two codes nearest the flip."""
    if not math.isfinite(step_mv) or step_mv == 0:
        raise TrimError(f"step_mv must be a non-zero number, got {step_mv}")
    if not range_mv > 0:
        raise TrimError(f"range_mv must be positive, got {range_mv}")
    if not 0 < bracket_mv <= range_mv:
        raise TrimError(f"bracket_mv must be positive and at most range_mv, got {bracket_mv}")

    # UNTRIMMED OFFSET
    # The first bracket spans about five sigma of the untrimmed offset. A flip
    # point outside it is sought again over the whole range, with the steps
    # that keep the same resolution.
    try:
        untrimmed = bisect(compare, [0] * AMPLIFIERS, -bracket_mv, bracket_mv, coarse_steps)
    except OutOfRange:
        if bracket_mv == range_mv:
            raise
        wider = coarse_steps + math.ceil(math.log2(range_mv / bracket_mv) - 1e-9)
        untrimmed = bisect(compare, [0] * AMPLIFIERS, -range_mv, range_mv, wider)

    # FIRST CODE
    # The nominal step only places the first code. Its window allows the real
    # step to be twice the nominal one or zero, so two more bisection steps
    # keep about the resolution of the other codes.
    first = [_clip(round(offset / step_mv)) for offset in untrimmed]
    expected = [offset - code * step_mv for offset, code in zip(untrimmed, first)]
    margins = [abs(step_mv) * (1 + abs(code)) + FINE_MARGIN_MV for code in first]
    residual_first = _residuals(compare, first, expected, margins, fine_steps + 2)

    # CODES EITHER SIDE OF THE FLIP
    # The step measured on the first code (the nominal one at code 0) places
    # the flip between two codes. Those not measured yet are measured next, in
    # at most two more rounds, all amplifiers together.
    measured = [{code: residual} for code, residual in zip(first, residual_first)]
    wanted = []
    for offset, code, residual in zip(untrimmed, first, residual_first):
        step = (offset - residual) / code if code else step_mv
        if step == 0 or not math.isfinite(step):
            step = step_mv
        ideal = code + residual / step
        pair = {_clip(math.floor(ideal)), _clip(math.ceil(ideal))}
        wanted.append((sorted(pair, key=lambda other: abs(other - ideal)), step))
    while True:
        codes = []
        expected = []
        for amplifier, (pair, step) in enumerate(wanted):
            missing = [code for code in pair if code not in measured[amplifier]]
            code = missing[0] if missing else first[amplifier]
            codes.append(code)
            expected.append(residual_first[amplifier] - (code - first[amplifier]) * step)
        if all(code in measured[amplifier] for amplifier, code in enumerate(codes)):
            break
        residuals = _residuals(compare, codes, expected, [FINE_MARGIN_MV] * AMPLIFIERS, fine_steps)
        for amplifier, (code, residual) in enumerate(zip(codes, residuals)):
            measured[amplifier].setdefault(code, residual)

    # CHOICE
    results = []
    for amplifier in range(AMPLIFIERS):
        candidates = list(measured[amplifier].items())
        code, residual = pick_code(candidates)
        measured_step = None
        if len(candidates) > 1:
            (code_a, residual_a), (code_b, residual_b) = sorted(candidates, key=lambda item: abs(item[1]))[:2]
            measured_step = (residual_a - residual_b) / (code_b - code_a)
        results.append(AmplifierTrim(amplifier, untrimmed[amplifier], candidates, code, residual, measured_step))
    return results

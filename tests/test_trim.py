import sys
from pathlib import Path

import pytest

from trim import (
    NgspiceComparator,
    OutOfRange,
    TrimError,
    Undecided,
    bisect,
    code_bits,
    find_codes,
    parse_cycle,
    parse_decisions,
    pick_code,
    read_table,
    write_table,
)

CASES = Path(__file__).parent / "cases" / "trim"
OFFSETS_MV = [7.4, -11.2, 0.3, -20.9]


class FakeAmplifiers:
    def __init__(self, offsets_mv, step_mv):
        self.offsets_mv = offsets_mv
        self.step_mv = step_mv
        self.comparisons = 0

    def flip_mv(self, amplifier, code):
        return self.offsets_mv[amplifier] - code * self.step_mv

    def __call__(self, diffs_mv, codes):
        self.comparisons += 1
        return [1 if diffs_mv[n] > self.flip_mv(n, codes[n]) else 0 for n in range(4)]


# CODE SEARCH

@pytest.mark.parametrize("nominal_mv, actual_mv, codes", [
    (3.0, 3.0, [2, -4, 0, -7]),
    (-3.0, -2.7, [-3, 4, 0, 8]),
    (2.5, 3.7, [2, -3, 0, -6]),
])
def test_find_codes(nominal_mv, actual_mv, codes):
    amplifiers = FakeAmplifiers(OFFSETS_MV, actual_mv)
    results = find_codes(amplifiers, nominal_mv)

    coarse = 80.0 / 2**7 / 2
    fine = 0.5
    assert [result.code for result in results] == codes
    for n, result in enumerate(results):
        assert result.untrimmed_mv == pytest.approx(OFFSETS_MV[n], abs=coarse)
        assert result.residual_mv == pytest.approx(amplifiers.flip_mv(n, codes[n]), abs=fine)
        assert result.step_mv == pytest.approx(actual_mv, abs=2 * fine)
    assert amplifiers.comparisons <= (2 + 6) + (2 + 6) + 2 * (2 + 4)


def test_find_codes_outside_the_first_bracket():
    offsets = [7.4, -11.2, 31.3, -20.9]
    amplifiers = FakeAmplifiers(offsets, 3.0)
    results = find_codes(amplifiers, 3.0)
    assert [result.code for result in results] == [2, -4, 10, -7]
    for n, result in enumerate(results):
        assert result.untrimmed_mv == pytest.approx(offsets[n], abs=80.0 / 2**7 / 2)
    with pytest.raises(OutOfRange):
        find_codes(FakeAmplifiers([1.0, 45.0, 0.0, 0.0], 3.0), 3.0)


@pytest.mark.parametrize("outside", [55.0, -55.0])
def test_bisect_refuses_flip_outside_range(outside):
    amplifiers = FakeAmplifiers([1.0, -2.0, outside, 0.5], 3.0)
    with pytest.raises(OutOfRange, match="amplifier 2"):
        bisect(amplifiers, [0, 0, 0, 0], -40.0, 40.0, 7)


@pytest.mark.parametrize("offsets, extra", [
    ([7.4, -11.2, 0.3, -20.9], 0),     # every end seen from inside
    ([39.9, -11.2, 0.3, -20.9], 1),    # amplifier 0 only ever decides 0, its high end is fired at
    ([39.9, -39.9, 0.3, -20.9], 2),    # one end each way
])
def test_bisect_checks_only_ends_it_never_saw(offsets, extra):
    amplifiers = FakeAmplifiers(offsets, 3.0)
    found = bisect(amplifiers, [0, 0, 0, 0], -40.0, 40.0, 7)
    assert found == pytest.approx(offsets, abs=80.0 / 2**7 / 2)
    assert amplifiers.comparisons == 7 + extra


# PICK

@pytest.mark.parametrize("candidates, expected", [
    ([(2, 1.5), (3, -1.5)], (2, 1.5)),
    ([(-3, 1.5), (-4, -1.5)], (-3, 1.5)),
    ([(0, -1.5), (1, 1.5 + 5e-10)], (0, -1.5)),
    ([(-4, 0.8), (-3, -2.2)], (-4, 0.8)),
    ([(1, 2.0), (2, -1.0)], (2, -1.0)),
])
def test_pick_code_both_orders(candidates, expected):
    assert pick_code(candidates) == expected
    assert pick_code(candidates[::-1]) == expected


# LOG PARSING

def test_parse_good_log():
    assert parse_decisions((CASES / "good.log").read_text()) == [1, 0, 0, 1]


@pytest.mark.parametrize("name", ["truncated.log", "nan.log", "undecided.log", "measure_error.log"])
def test_parse_bad_log(name):
    with pytest.raises(TrimError):
        parse_decisions((CASES / name).read_text())


def test_parse_cycle_good_log():
    decisions, held = parse_cycle((CASES / "cycle_good.log").read_text())
    assert decisions == [1, 0, 0, 1]
    assert held == [1, 0, 1, 0]


def test_parse_cycle_without_held_lines():
    text = "".join(line + "\n" for line in (CASES / "cycle_good.log").read_text().splitlines()
                   if not line.startswith("held"))
    assert parse_cycle(text) == ([1, 0, 0, 1], None)
    with pytest.raises(TrimError):
        parse_cycle(text, outputs=False)


def test_parse_cycle_undecided_is_not_a_guess():
    with pytest.raises(Undecided, match="amplifier 2"):
        parse_cycle((CASES / "cycle_undecided.log").read_text())


def test_parse_cycle_with_latch_state():
    assert parse_cycle((CASES / "cycle_latched.log").read_text(), latch=True) == ([1, 0, 0, 1], [1, 0, 1, 0])
    with pytest.raises(Undecided, match="amplifier 2") as caught:
        parse_cycle((CASES / "cycle_latch_lags.log").read_text(), latch=True)
    assert caught.value.held == [1, 0, 1, 0]
    with pytest.raises(TrimError) as caught:
        parse_cycle((CASES / "cycle_good.log").read_text(), latch=True)       # no latch lines
    assert not isinstance(caught.value, Undecided)


@pytest.mark.parametrize("name", ["cycle_garbled.log", "cycle_truncated.log", "cycle_held_halfway.log",
                                  "cycle_stopped.log"])
def test_parse_cycle_bad_log(name):
    with pytest.raises(TrimError) as caught:
        parse_cycle((CASES / name).read_text())
    assert not isinstance(caught.value, Undecided)


def fake_deck(diffs_mv, codes):
    return "".join(f"*> decide{n} = {1.0 if diffs_mv[n] > 0 else 0.0}\n" for n in range(4))


def fake_ngspice(mode):
    return (sys.executable, str(CASES / "fake_ngspice.py"), mode)


def test_comparator_runs_and_numbers(tmp_path):
    comparator = NgspiceComparator(fake_deck, tmp_path, fake_ngspice("good"))
    assert comparator([1.0, -1.0, -2.0, 2.0], [0, 0, 0, 0]) == [1, 0, 0, 1]
    assert comparator([-1.0, 1.0, 2.0, -2.0], [0, 0, 0, 0]) == [0, 1, 1, 0]
    assert comparator.comparisons == 2
    assert (tmp_path / "cmp0002.sp").is_file() and (tmp_path / "cmp0002.log").is_file()


@pytest.mark.parametrize("mode", ["nolog", "fail"])
def test_comparator_without_log(tmp_path, mode):
    comparator = NgspiceComparator(fake_deck, tmp_path, fake_ngspice(mode))
    with pytest.raises(TrimError):
        comparator([1.0, 1.0, 1.0, 1.0], [0, 0, 0, 0])


# TRIM TABLE

def test_code_bits():
    assert code_bits(0) == (0, [0, 0, 0, 0])
    assert code_bits(-5) == (1, [0, 1, 0, 1])
    assert code_bits(12) == (0, [1, 1, 0, 0])
    with pytest.raises(TrimError):
        code_bits(16)


def test_table_round_trip(tmp_path):
    results = find_codes(FakeAmplifiers(OFFSETS_MV, 3.0), 3.0)
    path = tmp_path / "trim.csv"
    write_table(path, results)
    rows = read_table(path)
    assert [row.code for row in rows] == [2, -4, 0, -7]
    assert path.read_text().splitlines()[2].startswith("1,-4,1,0,1,0,0,")
    for row, result in zip(rows, results):
        assert row.residual_mv == pytest.approx(result.residual_mv, abs=1e-4)
        assert row.untrimmed_mv == pytest.approx(result.untrimmed_mv, abs=1e-4)


def test_malformed_table_refused(tmp_path):
    with pytest.raises(TrimError, match="line 4"):
        read_table(CASES / "bad_bits.csv")
    short = tmp_path / "short.csv"
    short.write_text("\n".join((CASES / "bad_bits.csv").read_text().splitlines()[:3]) + "\n")
    with pytest.raises(TrimError):
        read_table(short)

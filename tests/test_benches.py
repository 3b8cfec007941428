import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import column  # noqa: E402
import offset  # noqa: E402
import read_slice  # noqa: E402
from trim import CycleSession, TrimError, find_codes  # noqa: E402

CASES = Path(__file__).parent / "cases" / "benches"


# CORNER HEADER

def test_header_moves_to_trim_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    text = read_slice.header(temp=0, vdd=0.55)
    assert ".temp 0\n" in text and ".param vdd=0.55\n" in text
    assert "seed=7" in text and "mos_tt_mismatch" in text
    assert read_slice.header_vdd(text) == 0.55
    assert read_slice.header_temp(text) == 0


def test_header_without_temperature_fails(monkeypatch, tmp_path):
    broken = tmp_path / "header.spice"
    broken.write_text((CASES / "header.spice").read_text().replace(".temp 25\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(broken))
    with pytest.raises(RuntimeError):
        read_slice.header(temp=25)


# READ LOGS

def test_read_log():
    split, value = column.parse_trial((CASES / "read_good.log").read_text())
    assert split == pytest.approx(30.412)
    assert value == 1


@pytest.mark.parametrize("name", ["read_garbled.log", "read_failed_measure.log"])
def test_bad_read_log_fails(name):
    with pytest.raises(TrimError):
        column.parse_trial((CASES / name).read_text())


@pytest.mark.parametrize("name", ["read_unresolved.log", "read_latch_lost.log"])
def test_read_that_did_not_resolve_is_no_value(name):
    assert column.parse_trial((CASES / name).read_text())[1] is None


def test_read_log_without_outputs_fails():
    with pytest.raises(TrimError):
        column.parse_trial("split_mv = 30.1\ndecide0 = 0.99\n")


# WORDLINE PULSE SEARCH

class FakeColumn:
    """Split of a wordline pulse: a dead time, a steep rise, then a flat top, as at 0 C and 0.55 V.

    A leak pulls the pair the wrong way under pulses too short to open the
    wordline, as the other cells do at 85 C.
    """

    def __init__(self, value, slope_mv_per_ns, dead_ns, top_mv=85.0, leak_mv=0.0):
        self.sign = 1 if value else -1
        self.slope = slope_mv_per_ns
        self.dead = dead_ns
        self.top = top_mv
        self.leak = leak_mv
        self.widths = []

    def __call__(self, width):
        self.widths.append(width)
        rise = max(0.0, (width * 1e9 - self.dead) * self.slope)
        split = self.top * rise / (self.top + rise) * 2 if rise else -self.leak
        return self.sign * split, 1 if self.sign > 0 else 0


@pytest.mark.parametrize("slope, dead, leak", [(270.0, 0.3, 0.0), (120.0, 2.3, 0.0), (400.0, 0.4, 19.0)])
def test_search_width_lands_on_30_mv(slope, dead, leak):
    width, slope_seen = column.OTHER_WIDTH, None
    for value in (1, 0):
        fake = FakeColumn(value, slope, dead, leak_mv=leak)
        width, (split, result), slope_seen = column.search_width(fake, width, slope_seen, fake.sign)
        assert abs(fake.sign * split - column.TARGET_MV) <= column.AIM_MV
        assert width == fake.widths[-1]                    # the judged read is the last one run
        assert result == value
        assert len(fake.widths) <= 10


@pytest.mark.parametrize("start_ns, slope_mv_per_ns", [(0.42, 650.0), (0.60, 650.0), (0.25, 120.0)])
def test_search_width_from_a_seeded_slope(start_ns, slope_mv_per_ns):
    fake = FakeColumn(1, 270.0, 0.3)
    width, (split, result), _ = column.search_width(fake, start_ns * 1e-9, slope_mv_per_ns * 1e9)
    assert abs(split - column.TARGET_MV) <= column.AIM_MV and result == 1
    assert len(fake.widths) <= 5
    assert all(later <= 2 * earlier for earlier, later in zip(fake.widths, fake.widths[1:]))


def test_search_width_gives_up():
    fake = FakeColumn(1, 10.0, 0.3, top_mv=10.0)          # never reaches 30 mV
    with pytest.raises(TrimError):
        column.search_width(fake, column.OTHER_WIDTH)


# CYCLED TRIM THROUGH THE TEST PINS

HEAD = "* tt sample 1\n.temp 25\n.param vdd=0.6\n.param wire=1.0\n"


def fake_pipe(mode, offsets, step):
    return (sys.executable, str(ROOT / "tests" / "cases" / "trim" / "fake_pipe.py"), mode,
            ",".join(str(offset) for offset in offsets), str(step))


@pytest.mark.parametrize("offsets, step, codes", [
    ([7.4, -11.2, 0.3, -20.9], 3.0, [2, -4, 0, -7]),
    ([-4.6, 12.8, -0.9, 16.1], 2.6, [-2, 5, 0, 6]),
])
def test_cycled_trim_finds_codes(tmp_path, offsets, step, codes):
    session = read_slice.TestModeCycles(HEAD)
    with CycleSession("* deck\n", session, tmp_path, fake_pipe("good", offsets, step)) as compare:
        results = find_codes(compare, 3.0)
        compare.confirm()
    assert [result.code for result in results] == codes
    assert compare.retries == 0 and compare.restarts == 0


@pytest.mark.parametrize("mode", ["undecided", "lags"])
def test_cycled_trim_looks_again_at_the_same_firing(tmp_path, mode):
    with CycleSession("* deck\n", read_slice.TestModeCycles(HEAD), tmp_path,
                      fake_pipe(mode, [7.4, -11.2, 0.3, -20.9], 3.0)) as compare:
        results = find_codes(compare, 3.0)
        compare.confirm()
    assert [result.code for result in results] == [2, -4, 0, -7]
    assert compare.retries == 0
    assert 0 < compare.extensions <= compare.comparisons
    assert any(path.name.endswith(".look1.log") for path in tmp_path.iterdir())


def test_cycled_trim_fires_again_past_the_last_look(tmp_path):
    cycles = read_slice.TestModeCycles(HEAD)
    looks = int((read_slice.T_SAE_LIMIT[0][0] - read_slice.T_FIRST_LOOK[0][0]) / read_slice.T_LOOK_STEP[0] + 1e-9)
    with CycleSession("* deck\n", cycles, tmp_path, fake_pipe("stuck", [7.4, -11.2, 0.3, -20.9], 3.0)) as compare:
        with pytest.raises(TrimError, match="amplifier 2"):
            find_codes(compare, 3.0)
    assert compare.comparisons == 1 and compare.retries == cycles.attempts - 1
    assert compare.extensions == looks
    assert (tmp_path / f"cmp0001.look{looks}.log").is_file() and (tmp_path / "cmp0001.retry1.log").is_file()


def test_sense_enable_falls_only_after_the_last_look():
    cycles = read_slice.TestModeCycles(HEAD)
    cycles.commands([2.0, -2.0, 0.0, 1.0], [0, 0, 0, 0], 0)
    look = cycles.time
    extension = cycles.extend(0)
    sae = [line for line in extension if line.startswith("alter @vsae")][0]
    assert sae.split("[ ")[1].split(" ]")[0].split()[1::2] == ["0.6"]         # still high
    assert cycles.time == pytest.approx(look + read_slice.T_LOOK_STEP[0])
    later = cycles.commands([1.0, -2.0, 0.0, 1.0], [0, 0, 0, 0], 0)
    sae = [line for line in later if line.startswith("alter @vsae")][0].split("[ ")[1].split(" ]")[0].split()
    assert float(sae[0]) > look and sae[1] == "0.6" and sae[3] == "0"         # falls first, after the pause


def test_cycled_trim_restarts_a_stopped_transient(tmp_path):
    with CycleSession("* deck\n", read_slice.TestModeCycles(HEAD), tmp_path,
                      fake_pipe("dies", [7.4, -11.2, 0.3, -20.9], 3.0)) as compare:
        results = find_codes(compare, 3.0)
    assert [result.code for result in results] == [2, -4, 0, -7]
    assert compare.restarts == 1


@pytest.mark.parametrize("mode", ["forgets", "garbled"])
def test_cycled_trim_fails(tmp_path, mode):
    with CycleSession("* deck\n", read_slice.TestModeCycles(HEAD), tmp_path,
                      fake_pipe(mode, [7.4, -11.2, 0.3, -20.9], 3.0)) as compare:
        with pytest.raises(TrimError):
            find_codes(compare, 3.0)


def test_cycle_moves_only_after_the_pause():
    cycles = read_slice.TestModeCycles(HEAD)
    first = cycles.commands([2.0, -2.0, 0.0, 1.0], [0, 3, -1, 0], 0)
    pause = cycles.time
    later = cycles.commands([1.0, -2.0, 0.0, 1.0], [0, 3, -1, 0], 0)
    assert any(line.startswith("tran ") for line in first) and "resume" in later
    times = [float(value) for line in later if line.startswith("alter @")
             for value in line.split("[ ")[1].split(" ]")[0].split()[0::2]]
    assert min(times) > pause and max(times) > cycles.time - 1e-12
    moved = [line for line in later if line.startswith("alter @vtp0") or line.startswith("alter @vtn0")]
    assert all(len(line.split("[ ")[1].split(" ]")[0].split()) == 6 for line in moved)   # ramp, point past the pause


# TRIM STEP RUN

class LinearAmplifiers:
    def __init__(self, offsets_mv, steps_mv):
        self.offsets_mv = offsets_mv
        self.steps_mv = steps_mv

    def __call__(self, diffs_mv, codes):
        return [1 if diff > offset - code * step else 0
                for diff, offset, code, step in zip(diffs_mv, self.offsets_mv, codes, self.steps_mv)]


def test_step_run_shifts_both_signs():
    codes, steps = offset.shifts(LinearAmplifiers([7.4, -11.2, 0.3, -20.9], [3.4, 1.1, 6.9, 2.0]))
    assert codes == [8, -8, 8, -8]
    assert steps == pytest.approx([3.4, 1.1, 6.9, 2.0], abs=0.06)


def test_step_run_reaches_a_fast_corner_shift():
    # 8 codes of 6.9 mV move a flip point at +10 mV to -45 mV, past the untrimmed range
    codes, steps = offset.shifts(LinearAmplifiers([10.0, -10.0, 0.0, 0.0], [6.9, 6.9, 6.9, 6.9]))
    assert steps == pytest.approx([6.9] * 4, abs=0.06)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import column  # noqa: E402
import read_slice  # noqa: E402
from trim import TrimError  # noqa: E402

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
    split, decide = column.parse_read((CASES / "read_good.log").read_text())
    assert split == pytest.approx(30.412)
    assert decide == pytest.approx(0.99998)


@pytest.mark.parametrize("name", ["read_garbled.log", "read_failed_measure.log"])
def test_bad_read_log_fails(name):
    with pytest.raises(TrimError):
        column.parse_read((CASES / name).read_text())


def test_read_log_without_q_fails_when_q_is_needed():
    with pytest.raises(TrimError):
        column.parse_read("split_mv = 30.1\n", with_q=True)


# WORDLINE PULSE SEARCH

class FakeColumn:
    """Split grows linearly with the wordline pulse after a dead time, as a cell discharging a bitline does."""

    def __init__(self, slope_mv_per_ns, dead_ns):
        self.slope = slope_mv_per_ns
        self.dead = dead_ns
        self.reads = 0

    def read(self, session, head, value, width, code, write_first=True):
        self.reads += 1
        split = max(0.0, (width * 1e9 - self.dead) * self.slope)
        return (split if value else -split), None


@pytest.mark.parametrize("slope, dead", [(200.0, 0.15), (12.0, 0.4), (90.0, 0.0)])
def test_search_width_lands_on_30_mv(monkeypatch, slope, dead):
    fake = FakeColumn(slope, dead)
    monkeypatch.setattr(column, "read", fake.read)
    for value in (1, 0):
        width = column.search_width(None, None, value, 0, column.FIRST_WIDTH)
        expected = (column.TARGET_MV / slope + dead) * 1e-9
        assert abs((width * 1e9 - dead) * slope - column.TARGET_MV) <= column.AIM_MV
        assert width == pytest.approx(expected, rel=0.05)
    assert fake.reads <= 4 * column.WIDTHS

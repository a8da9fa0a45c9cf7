# Open-loop ramp crossing tests

from pathlib import Path

import numpy as np
import pytest

from model import crossing

CASES = Path(__file__).resolve().parent / "cases" / "crossing"
SHORT_END_S = 4e-3
LAGGED_END_S = 24e-3


def crossing_of(name, t_end=SHORT_END_S):
    return crossing.ramp_crossing(crossing.read_ramp(CASES / name, t_end))


def test_known_crossing():
    result = crossing_of("known_3mv.txt")
    assert result.offset_v == pytest.approx(3e-3, abs=20e-6)
    assert result.rise_v == pytest.approx(3e-3, abs=20e-6)
    assert result.fall_v == pytest.approx(3e-3, abs=20e-6)
    assert result.slope_v_per_s == pytest.approx(10.0, rel=1e-6)
    assert result.time_s == pytest.approx(0.3e-3, abs=2e-6)


def test_swapped_ramp_sign():
    result = crossing_of("swapped_3mv.txt")
    assert result.offset_v == pytest.approx(3e-3, abs=20e-6)
    assert result.lag_v == pytest.approx(0, abs=20e-6)


def test_lagged_pair_average():
    result = crossing_of("lagged_minus1p5mv.txt", LAGGED_END_S)
    assert result.rise_v == pytest.approx(-1.5e-3 + 4e-3, abs=20e-6)
    assert result.fall_v == pytest.approx(-1.5e-3 - 4e-3, abs=20e-6)
    assert result.offset_v == pytest.approx(-1.5e-3, abs=20e-6)
    assert result.lag_v == pytest.approx(4e-3, abs=20e-6)


def test_no_crossing_fails():
    with pytest.raises(crossing.RampError, match="no crossing"):
        crossing_of("no_crossing.txt")


def test_truncated_mid_line_fails():
    with pytest.raises(crossing.RampError, match="fields"):
        crossing.read_ramp(CASES / "truncated_mid_line.txt", SHORT_END_S)


def test_truncated_at_line_end_fails():
    with pytest.raises(crossing.RampError, match="truncated"):
        crossing.read_ramp(CASES / "truncated_late.txt", SHORT_END_S)


def test_garbled_fails():
    with pytest.raises(crossing.RampError, match="not a number"):
        crossing.read_ramp(CASES / "garbled.txt", SHORT_END_S)


def test_missing_fails():
    with pytest.raises(crossing.RampError, match="no such file"):
        crossing.read_ramp(CASES / "absent.txt", SHORT_END_S)


def test_wrong_header_fails(tmp_path):
    text = (CASES / "known_3mv.txt").read_text().replace("ihold", "i(vhold)", 1)
    path = tmp_path / "renamed.txt"
    path.write_text(text)
    with pytest.raises(crossing.RampError, match="header"):
        crossing.read_ramp(path, SHORT_END_S)


def test_zero_crossings_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = crossing.zero_crossings(time, np.array([-1.0, 1.0, 3.0, 5.0]))
    falling = crossing.zero_crossings(time, np.array([3.0, 1.0, -3.0, -5.0]))
    assert rising == pytest.approx([0.5])
    assert falling == pytest.approx([1.25])


def test_spread_unequal_runs_both_orders():
    runs = [1e-3, -2e-3, 0.5e-3, 4e-3]
    expected = float(np.std(runs, ddof=1))
    assert crossing.spread(runs) == pytest.approx(expected)
    assert crossing.spread(runs[::-1]) == pytest.approx(expected)
    assert crossing.spread([runs[0], runs[3]]) == pytest.approx(crossing.spread([runs[3], runs[0]]))


def test_spread_of_equal_runs_fails():
    with pytest.raises(crossing.RampError, match="equal"):
        crossing.spread([2e-3] * 40)


def test_spread_of_one_run_fails():
    with pytest.raises(crossing.RampError, match="two or more"):
        crossing.spread([2e-3])

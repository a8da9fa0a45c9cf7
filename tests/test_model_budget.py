# Error-budget model tests

import pytest

from model import budget, crossing, runner

HEADER = """* header
.param MC_MM_SWITCH=0
.option seed=1
.temp -20
.param vdd=1.6
"""

def echo_deck(*lines):
    body = "\n".join(f'echo "{line}"' for line in lines)
    return f"figures only\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n"


def test_output_of_offset_and_ratio():
    assert budget.output_v(0.0, 0.5) == pytest.approx(1.2)
    assert budget.output_v(1e-3, 0.5) == pytest.approx(1.198)
    assert budget.output_v(-1e-3, 0.5) == pytest.approx(1.202)
    assert budget.output_v(0.0, 0.501) == pytest.approx(0.6 / 0.501)


def test_span_covers_both_crossings_either_order():
    lagged = crossing.Crossing(rise_v=4e-3, fall_v=-2e-3, slope_v_per_s=1.0)
    early = crossing.Crossing(rise_v=-2e-3, fall_v=4e-3, slope_v_per_s=1.0)
    expected = (-2e-3 - budget.MARGIN_V, 4e-3 + budget.MARGIN_V)
    assert budget.span_of(lagged) == pytest.approx(expected)
    assert budget.span_of(early) == pytest.approx(expected)


def test_run_with_figures(tmp_path):
    deck = echo_deck("tap_ratio = 0.5001", "ib_na = 150", "ramp_written = 1")
    figures = budget.run_ngspice(tmp_path, "good", deck)
    assert figures["tap_ratio"] == pytest.approx(0.5001)


def test_run_without_tap_fails(tmp_path):
    deck = echo_deck("ib_na = 150", "ramp_written = 1")
    with pytest.raises(runner.RunError, match="tap_ratio"):
        budget.run_ngspice(tmp_path, "no_tap", deck)


def test_run_without_tap_read_needs_only_the_ramp(tmp_path):
    deck = echo_deck("ramp_written = 1")
    figures = budget.run_ngspice(tmp_path, "coarse", deck, read_tap=False)
    assert "tap_ratio" not in figures
    with pytest.raises(runner.RunError, match="ramp_written"):
        budget.run_ngspice(tmp_path, "unwritten", echo_deck("tap_ratio = 0.5"), read_tap=False)


def test_run_with_dead_bias_fails(tmp_path):
    deck = echo_deck("tap_ratio = 0.5", "ib_na = 2", "ramp_written = 1")
    with pytest.raises(budget.ModelError, match="bias current"):
        budget.run_ngspice(tmp_path, "dead_bias", deck)


def test_run_with_ngspice_error_fails(tmp_path):
    deck = "unknown model\nM1 d g 0 0 nokit_nmos w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(runner.RunError):
        budget.run_ngspice(tmp_path, "broken", deck)


def fake_ramps(monkeypatch, crossings):
    """Replace the ramp runs by fixed crossings a ramp name, and record the spans asked for."""
    asked = []

    def ramp(folder, name, header_path, netlist_path, sample, span, slope, read_tap=True):
        asked.append((name, span, read_tap))
        return (0.5002 if read_tap else None), crossings[name]

    monkeypatch.setattr(budget, "ramp", ramp)
    return asked


def test_mismatch_sample_ramps_coarse_then_fine(tmp_path, monkeypatch):
    coarse = crossing.Crossing(rise_v=3e-3, fall_v=-1e-3, slope_v_per_s=100.0)
    fine = crossing.Crossing(rise_v=2.2e-3, fall_v=-0.2e-3, slope_v_per_s=1.0)
    asked = fake_ramps(monkeypatch, {"coarse": coarse, "fine": fine})
    sample = budget.Sample("seed_01", 1.8, 100e-6, 1)
    budget.run_sample(sample, HEADER, "cells.spice", tmp_path)
    assert [(name, read_tap) for name, _, read_tap in asked] == [("coarse", False), ("fine", True)]
    assert asked[1][1] == pytest.approx(budget.span_of(coarse))
    assert sample.offset_v == pytest.approx(1e-3)
    assert sample.tap_ratio == pytest.approx(0.5002)
    assert sample.fine_span == pytest.approx(budget.span_of(fine))


def test_sample_at_trim_takes_the_corner_fine_span(tmp_path, monkeypatch):
    fine = crossing.Crossing(rise_v=1.5e-3, fall_v=-0.5e-3, slope_v_per_s=1.0)
    asked = fake_ramps(monkeypatch, {"fine": fine})
    at_corner = budget.Sample("seed_02", 1.6, 100e-6, 2, fine_span=(-4e-3, 5e-3))

    class Done:
        def result(self):
            return at_corner

    sample = budget.Sample("trim_seed_02", 1.8, 100e-6, 2, True)
    budget.run_at_trim(sample, Done(), HEADER, "cells.spice", tmp_path)
    assert asked == [("fine", (-4e-3, 5e-3), True)]
    assert sample.offset_v == pytest.approx(0.5e-3)
    assert sample.tap_ratio == pytest.approx(0.5002)

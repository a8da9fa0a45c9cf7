# Trim procedure tests: the code formula, the pins and the header copy

from pathlib import Path

import pytest

from model import decks, trim

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")
STEP = trim.STEP_V


def test_code_is_middle_at_target():
    assert trim.trim_code(trim.TARGET_V) == trim.MIDDLE_CODE


@pytest.mark.parametrize("steps, code", [(0.49, 16), (0.51, 17), (1.49, 17), (-0.49, 16), (-0.51, 15), (-1.51, 14)])
def test_code_rounds_to_nearest_step(steps, code):
    assert trim.trim_code(trim.TARGET_V - steps * STEP) == code


def test_low_output_raises_code():
    assert trim.trim_code(1.195) > trim.MIDDLE_CODE
    assert trim.trim_code(1.205) < trim.MIDDLE_CODE


@pytest.mark.parametrize("steps, code", [(15, 31), (16, 31), (40, 31), (-16, 0), (-17, 0), (-40, 0)])
def test_code_clamps_at_both_ends(steps, code):
    assert trim.trim_code(trim.TARGET_V - steps * STEP) == code


def test_code_uses_given_step():
    assert trim.trim_code(1.19, step_v=2e-3) == 21


@pytest.mark.parametrize("code, levels", [(16, [0, 0, 0, 0, 0]), (17, [1, 0, 0, 0, 0]), (0, [0, 0, 0, 0, 1]),
                                          (31, [1, 1, 1, 1, 0]), (15, [1, 1, 1, 1, 1])])
def test_pins_of_code(code, levels):
    assert trim.pin_levels(code) == levels


@pytest.mark.parametrize("code", [-1, 32])
def test_pins_outside_range_fail(code):
    with pytest.raises(trim.TrimError):
        trim.pin_levels(code)


def test_deck_ties_pins_to_rails():
    deck = trim.output_deck("header.spice", "cells.spice", "serldo.spice", 17)
    assert "Xdut vin 0 vref vout vin 0 0 0 0 pg serldo" in deck.splitlines()


@pytest.mark.parametrize("corner", CORNERS)
def test_header_copy_changes_only_temperature_and_supply(corner):
    header = (FIXTURES / f"model_header_{corner}.spice").read_text()
    copy = decks.conditions_header(header, trim.TRIM_TEMP_C, trim.TRIM_VDD_V)
    old, new = header.splitlines(), copy.splitlines()
    assert len(old) == len(new)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    if corner == "tt":
        assert changed == []
    else:
        assert sorted(b for _, b in changed) == [".param vdd=1.8", ".temp 27"]
    assert ".temp 27" in new and ".param vdd=1.8" in new


def test_header_copy_keeps_mismatch_and_seed():
    header = (FIXTURES / "model_header_ff_hot.spice").read_text()
    copy = decks.conditions_header(decks.mismatch_header(header, 7), 27, 1.8).splitlines()
    assert ".param MC_MM_SWITCH=1" in copy
    assert any(line.startswith(".option seed=7") for line in copy)
    assert sum("parameters_fet_ff" in line for line in copy) == 1


def test_header_without_temperature_fails():
    header = (FIXTURES / "model_header_tt.spice").read_text()
    stripped = "\n".join(line for line in header.splitlines() if not line.startswith(".temp"))
    with pytest.raises(decks.DeckError, match="temperature"):
        decks.conditions_header(stripped, 27, 1.8)

# Model deck tests: header and device order against mc

from pathlib import Path

import pytest

from model import decks

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 7
SETTINGS = decks.RampSettings(vin=1.8, iload=100e-6, start_v=-0.01, peak_v=0.01, ramp_s=2e-3, step_s=1e-6)


def schematic_netlist():
    names = ("serldo_bias", "serldo_ea", "serldo_div", "serldo_clamp", "serldo_core", "serldo_pass", "serldo_pg",
             "serldo_trimin")
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


@pytest.mark.parametrize("corner", CORNERS)
def test_header_copy_matches_mc(corner):
    header = (FIXTURES / f"model_header_{corner}.spice").read_text()
    mc_lines = (FIXTURES / f"mc_{corner}_sample_{SEED}.sp").read_text().splitlines()
    copy = decks.mismatch_header(header, SEED).splitlines()

    # titles differ, every other line is the mc deck's own, in order
    assert copy[0].startswith("*") and mc_lines[0].startswith("*")
    assert len(copy) > 10
    for number, (line, expected) in enumerate(zip(copy[1:], mc_lines[1:len(copy)]), start=2):
        assert line == expected, f"header line {number}"

    # only the mismatch switch and the seed were changed
    changed = [new for old, new in zip(header.splitlines(), copy) if old != new]
    assert len(changed) == 2
    assert any("MC_MM_SWITCH=1" in line for line in changed)
    assert any(line.split()[1].startswith(f"seed={SEED}") for line in changed)


def test_header_without_seed_fails():
    header = (FIXTURES / "model_header_tt.spice").read_text()
    stripped = "\n".join(line for line in header.splitlines() if not line.startswith(".option seed"))
    with pytest.raises(decks.DeckError, match="seed"):
        decks.mismatch_header(stripped, SEED)


@pytest.mark.parametrize("corner", CORNERS)
def test_device_order_matches_mc(corner):
    netlist = schematic_netlist()
    model_deck = decks.ramp_deck("header.spice", "cells.spice", SETTINGS, "fine.txt")
    mc_deck = (FIXTURES / f"mc_{corner}_sample_{SEED}.sp").read_text()
    model_order = decks.instance_order(model_deck, netlist)
    mc_order = decks.instance_order(mc_deck, netlist)
    assert len(mc_order) > 50
    assert model_order == mc_order


def test_device_order_catches_swapped_cells():
    netlist = schematic_netlist()
    model_deck = decks.ramp_deck("header.spice", "cells.spice", SETTINGS, "fine.txt")
    lines = model_deck.splitlines()
    bias = next(index for index, line in enumerate(lines) if line.startswith("Xbias"))
    passing = next(index for index, line in enumerate(lines) if line.startswith("Xpass"))
    lines[bias], lines[passing] = lines[passing], lines[bias]
    mc_deck = (FIXTURES / f"mc_tt_sample_{SEED}.sp").read_text()
    assert decks.instance_order("\n".join(lines), netlist) != decks.instance_order(mc_deck, netlist)


def test_ramp_deck_reads_the_tap_only_when_asked():
    with_tap = decks.ramp_deck("header.spice", "cells.spice", SETTINGS, "fine.txt")
    without = decks.ramp_deck("header.spice", "cells.spice", SETTINGS, "coarse.txt", read_tap=False)
    assert decks.TAP_READ in with_tap
    assert "tap_ratio" not in without
    assert without.count("\ntran ") == 1
    assert with_tap.count("\ntran ") == 2


def test_ramp_deck_drives_both_inputs_through_resistors():
    deck = decks.ramp_deck("header.spice", "cells.spice", SETTINGS, "fine.txt")
    assert "Rinp inp_src inp 1000" in deck
    assert "Rfb fb_src fb {rfb}" in deck
    assert "alterparam rfb=1000" in deck
    assert f"Rload vout 0 {1.2 / 100e-6:.9g}" in deck

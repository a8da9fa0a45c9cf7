# Ramp decks for the error-budget model

import re
from dataclasses import dataclass

HOLD_V = 1.2
REFERENCE_V = 0.6
DRIVE_OHMS = 1e3
UNDRIVEN_OHMS = 1e12
SUPPLY_RISE_S = 10e-6
SETTLE_S = 100e-6

MISMATCH_LINE = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+(.*)$", re.IGNORECASE)
SEED_LINE = re.compile(r"^(\.option\s+seed\s*=\s*)\S+(.*)$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^(\.temp\s+)\S+(.*)$", re.IGNORECASE)
VDD_LINE = re.compile(r"^(\.param\s+vdd\s*=\s*)\S+(.*)$", re.IGNORECASE)


class DeckError(Exception):
    pass


@dataclass
class RampSettings:
    vin: float
    iload: float
    start_v: float
    peak_v: float
    ramp_s: float
    step_s: float

    @property
    def end_s(self):
        return SETTLE_S + 2 * self.ramp_s


def mismatch_header(header, seed):
    """The signoff header with mismatch on and the given seed, nothing else changed."""
    lines = header.splitlines()
    found = {"mismatch": 0, "seed": 0}
    for index, line in enumerate(lines):
        match = MISMATCH_LINE.match(line)
        if match:
            lines[index] = f"{match.group(1)}1{match.group(2)}"
            found["mismatch"] += 1
            continue
        match = SEED_LINE.match(line)
        if match:
            lines[index] = f"{match.group(1)}{seed}{match.group(2)}"
            found["seed"] += 1
    for what, count in found.items():
        if count != 1:
            raise DeckError(f"header has {count} {what} lines, expected exactly one")
    return "\n".join(lines) + "\n"


def conditions_header(header, temp, vdd):
    """The header with another temperature and supply, nothing else changed (process, mismatch and seed kept)."""
    lines = header.splitlines()
    found = {"temperature": 0, "supply": 0}
    for index, line in enumerate(lines):
        for what, pattern, value in (("temperature", TEMP_LINE, temp), ("supply", VDD_LINE, vdd)):
            match = pattern.match(line)
            if match:
                lines[index] = f"{match.group(1)}{value:g}{match.group(2)}"
                found[what] += 1
    for what, count in found.items():
        if count != 1:
            raise DeckError(f"header has {count} {what} lines, expected exactly one")
    return "\n".join(lines) + "\n"


def drive_pwl(sign, settings):
    """PWL of one input: the common level plus or minus half the drive, scaled by drive_on."""
    def level(drive):
        return f"{{{REFERENCE_V:g}{sign * drive / 2:+.9g}*drive_on}}"

    start = SETTLE_S
    turn = start + settings.ramp_s
    end = start + 2 * settings.ramp_s
    points = [
        (0, level(settings.start_v)),
        (start, level(settings.start_v)),
        (turn, level(settings.peak_v)),
        (end, level(settings.start_v)),
    ]
    return "PWL(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


def circuit(header_path, netlist_path, settings, pins="0 0 0 0 0"):
    """The blocks in the order of serldo, with the output held and both inputs drivable."""
    return f"""serldo amplifier offset by the open-loop ramp
.include {header_path}
.include {netlist_path}

* supply and held output rise together
Vin vin_src 0 PWL(0 0 {SUPPLY_RISE_S:g} {settings.vin:g})
Rin vin_src vin 1
Vhold vout 0 PWL(0 0 {SUPPLY_RISE_S:g} {HOLD_V:g})
Rload vout 0 {HOLD_V / settings.iload:.9g}

* blocks in the order of serldo, IB read through Vib, TRIM0 to TRIM4 as given (all at VSS for the middle code)
* into the level shifters
Xbias vin 0 ib_bias ibpg serldo_bias
Vib ib_bias ib 0
Xcore vin 0 inp fb vout gate cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass vin gate vout cc serldo_pass
Xpg vin 0 inp sense ibpg pg serldo_pg
Xtrim vin 0 vout {pins} t0 t1 t2 t3 t4 serldo_trimin
Cpg pg 0 1p

* differential drive, INP up and FB down
.param rfb={UNDRIVEN_OHMS:g} drive_on=0
Vinp inp_src 0 {drive_pwl(+1, settings)}
Rinp inp_src inp {DRIVE_OHMS:g}
Vfb fb_src 0 {drive_pwl(-1, settings)}
Rfb fb_src fb {{rfb}}
"""


TAP_READ = f"""tran 1u {SETTLE_S:g}
let last = length(fb) - 1
let tap = v(fb)[last] / v(vout)[last]
let ib = i(vib)[last] * 1e9
echo "tap_ratio = $&tap"
echo "ib_na = $&ib"
"""


def tap_deck(header_path, netlist_path, settings, pins):
    """The divider tap alone, for one trim code's pins (VIN or 0), with INP held settings.start_v / 2 off 0.6 V.

    Held well off FB, the amplifier sits against the same rail at every code, so the pair's gate current
    through the divider is the same in every run and cancels from a step between two codes.
    """
    return f"""{circuit(header_path, netlist_path, settings, pins)}
.control
set num_threads=1
save fb vout i(vib)
alterparam drive_on=1
reset

* divider tap with FB undriven and INP held off the reference
{TAP_READ}.endc
.end
"""


def ramp_deck(header_path, netlist_path, settings, ramp_file, read_tap=True):
    """One sample: the divider tap with FB undriven unless read_tap is false, then the ramp with FB driven."""
    tap_read = f"""
* divider tap with FB undriven and INP at the reference, as in the closed loop
{TAP_READ}""" if read_tap else ""
    return f"""{circuit(header_path, netlist_path, settings)}
.control
set num_threads=1
save fb vout i(vhold) i(vib) inp_src fb_src
{tap_read}
* ramp with FB driven; mismatch is kept across alterparam and reset
alterparam rfb={DRIVE_OHMS:g}
alterparam drive_on=1
reset
tran {settings.step_s:g} {settings.end_s:.9g} {SETTLE_S:g} {settings.step_s:g}
let drive = v(inp_src) - v(fb_src)
let ihold = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata {ramp_file} drive ihold
echo "ramp_written = 1"
.endc
.end
"""


def instance_order(deck, netlist):
    """Kit devices in the order that ngspice expands them, as (model, path inside its cell)."""
    subckts = {}
    current = None
    for line in netlist.splitlines() + deck.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subckts[current].append(words)

    top = []
    in_subckt = False
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            in_subckt = True
        elif keyword == ".ends":
            in_subckt = False
        elif not in_subckt and keyword.startswith("x"):
            top.append(words)

    order = []

    def expand(words, cell):
        model = next(word for word in reversed(words) if "=" not in word)
        if model in subckts:
            for child in subckts[model]:
                expand(child, model)
        elif model.startswith("sky130_fd_pr__"):
            order.append((model, cell, words[0].lower()))
        else:
            raise DeckError(f"instance {words[0]} of unknown subcircuit {model}")

    for words in top:
        expand(words, "top")
    return order

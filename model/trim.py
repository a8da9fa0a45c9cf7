# serldo trim procedure: one measurement at 27 C and 1.8 V, the code written, and the output at use

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import crossing, decks, runner

TARGET_V = 1.2
MIDDLE_CODE = 16
LOWEST_CODE = 0
HIGHEST_CODE = 31
STEP_V = 1.06e-3       # the procedure's step: the middle step, 1.06 mV
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.8
LOAD_A = 100e-6
SEEDS = range(1, 41)   # the seeds of mc
WORKERS = 4


class TrimError(Exception):
    pass


def trim_code(vout_v, step_v=STEP_V):
    """The middle code plus the error rounded to whole steps (halves up), clamped to the range."""
    steps = (TARGET_V - vout_v) / step_v
    code = MIDDLE_CODE + math.floor(steps + 0.5)
    return min(max(code, LOWEST_CODE), HIGHEST_CODE)


def pin_levels(code):
    """TRIM0 to TRIM4 for a code: bits 0 to 3 as they are and bit 4 inverted, so code 16 is all pins low."""
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise TrimError(f"code {code} outside {LOWEST_CODE} to {HIGHEST_CODE}")
    levels = [(code >> bit) & 1 for bit in range(5)]
    levels[4] ^= 1
    return levels


def pin_nets(code):
    """Nets that tie TRIM0 to TRIM4 high (vin) or low (0) for a code, as an instance's port list."""
    return " ".join("vin" if level else "0" for level in pin_levels(code))


def output_deck(header_path, netlist_path, serldo_path, code):
    """The regulator as mc runs it, with its TRIM pins tied to VIN or VSS for one code."""
    pins = pin_nets(code)
    return f"""serldo output at one trim code
.include {header_path}
.include {netlist_path}
.include {serldo_path}

.param iload={LOAD_A:g}
.param rload={{1.2/iload}}

* supply ramp, output read after settling, as in mc
Vin vin_src 0 PWL(0 0 10u {{vdd}})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

* code {code}: TRIM0 to TRIM4 = {" ".join(str(level) for level in pin_levels(code))}
Xdut vin 0 vref vout {pins} pg serldo

* power-good into its 1 pF
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {{rload}}

.control
set num_threads=1
save vout
* a 1 us step, as in mc
tran 1u 200u
* printed about 1.2 V in uV, for six digits below the millivolt
let vout_offset_uv = (vout[length(vout) - 1] - 1.2) * 1e6
echo "vout_offset_uv = $&vout_offset_uv"
.endc
.end
"""


@dataclass
class Run:
    folder: Path
    header: str
    code: int
    vout_v: float = math.nan


def simulate(run, netlist_path, serldo_path):
    run.folder.mkdir(parents=True, exist_ok=True)
    header_path = run.folder / "header.spice"
    header_path.write_text(run.header)
    deck = output_deck(header_path.name, netlist_path, serldo_path, run.code)
    figures = runner.run_deck(run.folder, "run", deck, ("vout_offset_uv",))
    run.vout_v = TARGET_V + figures["vout_offset_uv"] * 1e-6
    return run


def run_all(runs, netlist_path, serldo_path):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for job in [pool.submit(simulate, run, netlist_path, serldo_path) for run in runs]:
            job.result()


def main():
    started = time.monotonic()
    environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("CORNER", "HEADER", "NETLIST", "DIR")}
    missing = [key for key, value in environment.items() if not value]
    if missing:
        raise TrimError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    corner = environment["CORNER"]
    header = Path(environment["HEADER"]).read_text()
    netlist_path = Path(environment["NETLIST"]).resolve()
    serldo_path = (Path(__file__).resolve().parents[1] / "cells" / "serldo.spice").resolve()
    root = Path(environment["DIR"])

    # each seed at 27 C and 1.8 V with the middle code
    measured = [Run(root / f"seed_{seed:02d}" / "trim",
                    decks.conditions_header(decks.mismatch_header(header, seed), TRIM_TEMP_C, TRIM_VDD_V),
                    MIDDLE_CODE) for seed in SEEDS]
    print(f"trim: {corner}: {len(measured)} seeds, {WORKERS} at once", flush=True)
    run_all(measured, netlist_path, serldo_path)

    # the code written, and each seed again at the corner's own temperature and supply
    used = [Run(root / f"seed_{seed:02d}" / "use", decks.mismatch_header(header, seed), trim_code(run.vout_v))
            for seed, run in zip(SEEDS, measured)]
    run_all(used, netlist_path, serldo_path)

    with open(root / "samples.csv", "w") as handle:
        handle.write("seed,untrimmed_mv,code,trimmed_mv\n")
        for seed, before, after in zip(SEEDS, measured, used):
            handle.write(f"{seed},{1e3 * before.vout_v:.4f},{after.code},{1e3 * after.vout_v:.4f}\n")
            print(f"trim: seed {seed:02d}: {1e3 * before.vout_v:.3f} mV, code {after.code}, "
                  f"{1e3 * after.vout_v:.3f} mV", flush=True)

    codes = [run.code for run in used]
    trimmed = np.array([run.vout_v for run in used])
    figures = {
        "untrimmed_sigma_mv": 1e3 * crossing.spread([run.vout_v for run in measured]),
        "code_low": min(codes),
        "code_high": max(codes),
        "clamped": sum(code in (LOWEST_CODE, HIGHEST_CODE) for code in codes),
        "trimmed_mean_mv": 1e3 * float(trimmed.mean()),
        "trimmed_sigma_mv": 1e3 * crossing.spread(trimmed),
        "worst_error_mv": 1e3 * float(np.abs(trimmed - TARGET_V).max()),
        "minutes": (time.monotonic() - started) / 60,
    }
    figures["trimmed_3sigma_mv"] = 3 * figures["trimmed_sigma_mv"]
    print(f"trim: {corner}: procedure step {1e3 * STEP_V:g} mV, trimmed at {TRIM_TEMP_C:g} C and {TRIM_VDD_V:g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, runner.RunError, decks.DeckError, crossing.RampError) as error:
        print(f"trim: failed: {error}", flush=True)
        sys.exit(1)

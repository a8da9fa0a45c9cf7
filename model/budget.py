# serldo error budget

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import crossing, decks, runner, trim

SEEDS = range(1, 41)
WORKERS = 4
NOMINAL_LOAD_A = 100e-6
LOADS_A = (1e-6, 100e-6, 500e-6)
SUPPLIES_V = (1.6, 1.95)
BETA = 0.5

# slopes in V/s (mV/ms); the coarse ramp spans a minimum-area pair, and each slower ramp spans the
# crossings of the one before it, since the lag only shrinks as the slope falls
COARSE = 100.0
COARSE_SPAN_V = (-0.1, 0.1)
FINE = 1.0
SLOWER = 0.25
MARGIN_V = 0.002

# time steps a leg of each ramp; the coarse ramp only places the next one's span, and against 2,000
# steps a leg on every ramp the offsets moved by at most 1.5 uV
STEPS_A_LEG = {COARSE: 500, FINE: 1000, SLOWER: 1000}
IB_WINDOW_NA = (75, 500)
TAP_INP_V = -0.1       # INP 50 mV below FB while the trim step is read

# a trim step is eight res_high_po units in parallel; the kit's mismatch of body and head, as a fraction
# times sqrt(um2) and sqrt(um)
TRIM_UNIT_W, TRIM_UNIT_L, TRIM_UNITS = 0.69, 3.46, 8
TRIM_BODY_OHMS, TRIM_HEAD_OHMS = 1747.4, 409.4
BODY_PELGROM, HEAD_PELGROM = 2.06e-2, 6.3e-2

class ModelError(Exception):
    pass


@dataclass
class Sample:
    name: str
    vin: float
    iload: float
    seed: int | None
    at_trim: bool = False
    tap_ratio: float = math.nan
    offset_v: float = math.nan
    lag_v: float = math.nan
    residual_v: float = 0.0
    fine_span: tuple | None = None


def run_ngspice(folder, name, deck, read_tap=True):
    """Run one ramp deck and return its figures, with the bias current of a tap read inside its row's window."""
    if not read_tap:
        return runner.run_deck(folder, name, deck, ("ramp_written",))
    figures = runner.run_deck(folder, name, deck, ("tap_ratio", "ib_na", "ramp_written"))
    low, high = IB_WINDOW_NA
    if not low <= figures["ib_na"] <= high:
        raise ModelError(f"{folder / name}.sp: bias current {figures['ib_na']:.1f} nA outside {low} nA to {high} nA")
    return figures


def ramp(folder, name, header_path, netlist_path, sample, span, slope, read_tap=True):
    """One ramp from span[0] to span[1] and back, returning the tap ratio (None unless read) and the crossing."""
    ramp_s = (span[1] - span[0]) / slope
    settings = decks.RampSettings(
        vin=sample.vin, iload=sample.iload, start_v=span[0], peak_v=span[1],
        ramp_s=ramp_s, step_s=ramp_s / STEPS_A_LEG[slope])
    ramp_file = f"{name}.txt"
    deck = decks.ramp_deck(header_path, netlist_path, settings, ramp_file, read_tap)
    figures = run_ngspice(folder, name, deck, read_tap)
    waveform = crossing.read_ramp(folder / ramp_file, settings.end_s)
    try:
        result = crossing.ramp_crossing(waveform)
    except crossing.RampError as error:
        raise ModelError(f"{folder / ramp_file}: {error}") from None
    return figures.get("tap_ratio"), result


def span_of(result):
    """Span of the next, slower ramp: the crossings of this one with a margin."""
    low, high = sorted((result.fall_v, result.rise_v))
    return (low - MARGIN_V, high + MARGIN_V)


def run_sample(sample, header, netlist_path, root, span=None):
    """Coarse ramp for the span unless one is given, fine ramp for the offset, with the divider tap read in the fine.

    A seed draws the same devices in each of its runs, so the tap is read once, on the fine ramp's run.
    """
    folder = root / sample.name
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    if sample.seed is not None:
        header = decks.mismatch_header(header, sample.seed)
    if sample.at_trim:
        header = decks.conditions_header(header, trim.TRIM_TEMP_C, trim.TRIM_VDD_V)
    header_path.write_text(header)

    if span is None:
        _, coarse = ramp(folder, "coarse", header_path, netlist_path, sample, COARSE_SPAN_V, COARSE, read_tap=False)
        span = span_of(coarse)
    sample.tap_ratio, fine = ramp(folder, "fine", header_path, netlist_path, sample, span, FINE)
    sample.offset_v = fine.offset_v
    sample.lag_v = fine.lag_v
    sample.fine_span = span_of(fine)

    # extrapolate to zero slope: the lag grows as sqrt(m), so V(0) = 2 V(m/4) - V(m)
    if sample.seed is None:
        _, slower = ramp(folder, "slower", header_path, netlist_path, sample, span_of(fine), SLOWER, read_tap=False)
        sample.offset_v = 2 * slower.offset_v - fine.offset_v
        sample.residual_v = fine.offset_v - sample.offset_v

    print(f"model: {sample.name}: offset {1e3 * sample.offset_v:+.4f} mV, lag {1e3 * fine.lag_v:.3f} mV, "
          f"tap {sample.tap_ratio:.6f}", flush=True)
    return sample


def run_at_trim(sample, at_corner, header, netlist_path, root):
    """A seed at the trim's conditions, its fine ramp over the span of the same seed's at the corner.

    Between the two conditions a seed's crossings move by under 0.6 mV, inside span_of's margin, so the
    coarse ramp is left out.
    """
    return run_sample(sample, header, netlist_path, root, span=at_corner.result().fine_span)


def tap_at_code(code, header, netlist_path, root, vin):
    """Divider tap without mismatch at one trim code."""
    folder = root / f"tap_code_{code:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    settings = decks.RampSettings(vin=vin, iload=NOMINAL_LOAD_A, start_v=TAP_INP_V, peak_v=TAP_INP_V,
                                  ramp_s=1, step_s=1)
    deck = decks.tap_deck("header.spice", netlist_path, settings, trim.pin_nets(code))
    figures = runner.run_deck(folder, "tap", deck, ("tap_ratio", "ib_na"))
    return figures["tap_ratio"]


def output_v(offset_v, tap_ratio, reference_v=decks.REFERENCE_V):
    """Closed-loop output for an amplifier offset and a divider ratio."""
    return (reference_v - offset_v) / tap_ratio


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not all((corner, header_file, netlist_file, run_dir, vdd, temp)):
        raise ModelError("SIGNOFF_CORNER, _HEADER, _NETLIST, _DIR, _VDD and _TEMP must be set")
    vdd = float(vdd)
    trimmed_here = float(temp) == trim.TRIM_TEMP_C and vdd == trim.TRIM_VDD_V
    root = Path(run_dir)
    header = Path(header_file).read_text()
    netlist_path = Path(netlist_file).resolve()

    # systematic ramps without mismatch, mismatch ramps at the seeds of mc
    systematic = {}
    for vin, iload in [(vdd, load) for load in LOADS_A] + [(supply, NOMINAL_LOAD_A) for supply in SUPPLIES_V]:
        key = (round(vin, 6), iload)
        systematic.setdefault(key, Sample(f"nominal_{vin:g}v_{iload * 1e6:g}ua", vin, iload, None))
    random = [Sample(f"seed_{seed:02d}", vdd, NOMINAL_LOAD_A, seed) for seed in SEEDS]

    # the same seeds where the trim is measured, unless that is this corner
    at_trim = [] if trimmed_here else [Sample(f"trim_seed_{seed:02d}", trim.TRIM_VDD_V, NOMINAL_LOAD_A, seed, True)
                                       for seed in SEEDS]
    print(f"model: {corner}: {len(systematic)} nominal, {len(random)} mismatch and {len(at_trim)} trim-condition "
          f"ramps, two tap reads, {WORKERS} workers", flush=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        taps = [pool.submit(tap_at_code, code, header, netlist_path, root, vdd)
                for code in (trim.LOWEST_CODE, trim.HIGHEST_CODE)]
        jobs = [pool.submit(run_sample, sample, header, netlist_path, root)
                for sample in list(systematic.values()) + random]
        at_corner = dict(zip([sample.seed for sample in random], jobs[len(systematic):]))

        # submitted last, so that each seed's run at the corner has started before a worker waits on it
        jobs += [pool.submit(run_at_trim, sample, at_corner[sample.seed], header, netlist_path, root)
                 for sample in at_trim]
        for job in jobs + taps:
            job.result()

    # systematic terms at the output, VOUT = (VREF - Vos) / beta, summed linearly
    def offset(vin, iload):
        return systematic[(round(vin, 6), iload)].offset_v

    nominal = systematic[(round(vdd, 6), NOMINAL_LOAD_A)]
    tap = nominal.tap_ratio
    terms = {
        "divider_ratio_mv": output_v(0.0, tap) - output_v(0.0, BETA),
        "amp_offset_mv": -offset(vdd, LOADS_A[0]) / tap,
        "finite_gain_mv": -(offset(vdd, NOMINAL_LOAD_A) - offset(vdd, LOADS_A[0])) / tap,
        "load_mv": -(offset(vdd, LOADS_A[-1]) - offset(vdd, NOMINAL_LOAD_A)) / tap,
        "line_mv": -(offset(SUPPLIES_V[1], NOMINAL_LOAD_A) - offset(SUPPLIES_V[0], NOMINAL_LOAD_A)) / tap,
    }
    systematic_total = sum(abs(value) for value in terms.values())
    vout_nominal = output_v(nominal.offset_v, tap)

    # random terms: sigma(Vos) = m sigma(t), each term times its gain to the output, root-sum-square
    times = [sample.offset_v / FINE for sample in random]
    sigma_t = crossing.spread(times)
    sigma_vos = FINE * sigma_t
    amp_random = sigma_vos / tap
    divider_random = crossing.spread([output_v(0.0, sample.tap_ratio) for sample in random])
    sigma_out = math.hypot(amp_random, divider_random)

    # per-seed output, for the comparison with mc, less the lag left at the fine slope
    with open(root / "samples.csv", "w") as handle:
        handle.write("seed,offset_mv,lag_mv,tap_ratio,vout_mv\n")
        for sample in random:
            vout = output_v(sample.offset_v - nominal.residual_v, sample.tap_ratio)
            handle.write(f"{sample.seed},{1e3 * sample.offset_v:.6f},{1e3 * sample.lag_v:.6f},"
                         f"{sample.tap_ratio:.9f},{1e3 * vout:.6f}\n")

    print(f"model: {corner}: sigma(Vos) = m sigma(t) with m = {FINE:g} mV/ms")
    print(f"slope_mv_per_ms = {FINE:g}")
    print(f"slope_residual_mv = {1e3 * nominal.residual_v:.4f}")
    print(f"sigma_t_ms = {1e3 * sigma_t:.6f}")
    print(f"sigma_vos_mv = {1e3 * sigma_vos:.4f}")
    print(f"mean_lag_mv = {1e3 * np.mean([sample.lag_v for sample in random]):.4f}")
    for name, value in terms.items():
        print(f"{name} = {1e3 * value:.4f}")
    print(f"systematic_total_mv = {1e3 * systematic_total:.4f}")
    print(f"vout_nominal_mv = {1e3 * vout_nominal:.4f}")
    print(f"amp_random_mv = {1e3 * amp_random:.4f}")
    print(f"divider_random_mv = {1e3 * divider_random:.4f}")
    print(f"sigma_out_mv = {1e3 * sigma_out:.4f}")

    # trimmed output: each seed's code from its output where the trim is measured; the step is the mean
    # over the whole range, since a tap read alone scatters by about 3% of one step
    step = (output_v(0.0, taps[1].result()) - output_v(0.0, taps[0].result())) / (trim.HIGHEST_CODE - trim.LOWEST_CODE)
    use = [output_v(sample.offset_v, sample.tap_ratio) for sample in random]
    measured = use if trimmed_here else [output_v(sample.offset_v, sample.tap_ratio) for sample in at_trim]
    moves = np.array([trim.trim_code(vout) - trim.MIDDLE_CODE for vout in measured], dtype=float)

    # trim terms, root-sum-square: rounding to a step, the units' own mismatch over the codes moved,
    # the procedure's step against the true one, and the drift between trim and use
    unit_sigma = math.hypot(TRIM_BODY_OHMS * BODY_PELGROM / math.sqrt(TRIM_UNIT_W * TRIM_UNIT_L),
                            TRIM_HEAD_OHMS * HEAD_PELGROM / math.sqrt(TRIM_UNIT_W))
    unit_sigma /= (TRIM_BODY_OHMS + TRIM_HEAD_OHMS) * math.sqrt(TRIM_UNITS)
    trim_terms = {
        "trim_quantization_mv": step / math.sqrt(12),
        "trim_step_mismatch_mv": step * unit_sigma * math.sqrt(np.mean(np.abs(moves))),
        "trim_step_error_mv": abs(step - trim.STEP_V) * math.sqrt(np.mean(moves ** 2)),
        "trim_drift_mv": 0.0 if trimmed_here else crossing.spread(np.subtract(use, measured)),
    }
    print(f"model: {corner}: trim measured at {trim.TRIM_TEMP_C:g} C and {trim.TRIM_VDD_V:g} V, "
          f"codes moved by {moves.min():+.0f} to {moves.max():+.0f}")
    print(f"trim_step_mv = {1e3 * step:.4f}")
    for name, value in trim_terms.items():
        print(f"{name} = {1e3 * value:.4f}")
    print(f"trimmed_sigma_mv = {1e3 * math.sqrt(sum(value ** 2 for value in trim_terms.values())):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, runner.RunError, crossing.RampError, decks.DeckError) as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)

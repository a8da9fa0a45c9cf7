#!/usr/bin/env python3
# Datasheet plots of serldo

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

SOURCE = "extracted leaves"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SAMPLES = 40
SIZE = (6.4, 4.0)
DPI = 100

# Each bench's runs are made by one command, and each run lands in a folder named after its corner and conditions.
COMMANDS = {
    "startup": "signoff sim signoff/serldo.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at tramp=1e-5",
    "step": "signoff sim signoff/serldo.toml step --corner tt,ss_cold,ff_hot",
    "loop": "signoff sim signoff/serldo.toml loop --corner tt,ff_hot --at iload=1e-6,5e-4",
    "psrr": "signoff sim signoff/serldo.toml psrr --corner tt,ss_cold,ff_hot --at iload=5e-4",
    "noise": "signoff sim signoff/serldo.toml noise --corner tt,ss_cold,ff_hot --at iload=1e-6,5e-4",
    "mc": "signoff sim signoff/serldo.toml mc --corner tt",
    "model": "signoff sim signoff/serldo.toml model --corner tt",
    "trim": "signoff sim signoff/serldo.toml trim --corner tt,ss_cold,ff_hot",
    "trimcode": "signoff sim signoff/serldo.toml trimcode --corner tt,ss_cold,ff_hot",
    "pg": "signoff sim signoff/serldo.toml pg --corner tt,ss_cold,ff_hot --at iload=5e-4 --at tramp=1e-5,1e-3",
    "brownout": "signoff sim signoff/serldo.toml brownout --corner tt,ss_cold,ff_hot --at iload=1e-6,5e-4 --at vdip=1.0",
}
CODES = 32
LOADS = {"1e-06": "1 uA", "0.0005": "500 uA"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MissingData(Exception):
    pass


@dataclasses.dataclass
class Raw:
    path: Path
    plotname: str
    vectors: dict

    def real(self, name):
        if name not in self.vectors:
            raise MissingData(f"{self.path} has no vector {name} (it has {', '.join(self.vectors)})")
        values = self.vectors[name]
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise MissingData(f"{self.path}: {name} is complex where a real vector was written")
            values = values.real
        return values


def read_raw(path):
    """Read one plot of an ngspice ASCII raw file, and refuse anything short, extra or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MissingData(f"{path} has no Values section (not an ASCII raw file, or cut short)")

    # read the header fields and the variable table
    lines = head.splitlines()
    if "Variables:" not in lines:
        raise MissingData(f"{path} has no Variables section")
    split = lines.index("Variables:")
    fields = {}
    for line in lines[:split]:
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise MissingData(f"{path} has no '{key}' line")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise MissingData(f"{path} has an unreadable variable or point count") from None
    rows = [line.split() for line in lines[split + 1:] if line.strip()]
    if len(rows) != count or any(len(row) < 2 or row[0] != str(index) for index, row in enumerate(rows)):
        raise MissingData(f"{path} lists {len(rows)} variables where its header says {count}")
    names = [row[1] for row in rows]
    if points < 2:
        raise MissingData(f"{path} holds {points} points, too few for a curve")

    # read an index and one value a variable at each point
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MissingData(f"{path} holds {len(tokens)} values where {points} points of {count} variables need "
                          f"{points * (count + 1)} (truncated, or more than one plot)")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise MissingData(f"{path} has its points out of order")
    is_complex = "complex" in fields["Flags"].split()
    try:
        if is_complex:
            parts = [[value.split(",") for value in column] for column in table[:, 1:].T]
            if any(len(part) != 2 for column in parts for part in column):
                raise ValueError
            columns = [np.array([complex(float(real), float(imaginary)) for real, imaginary in column]) for column in parts]
        else:
            columns = [np.array([float(value) for value in column]) for column in table[:, 1:].T]
    except ValueError:
        raise MissingData(f"{path} has a value that is not a number") from None
    for name, column in zip(names, columns):
        if not np.all(np.isfinite(column)):
            raise MissingData(f"{path}: {name} holds a value that is not finite")
    return Raw(path, fields["Plotname"], dict(zip(names, columns)))


def scale_to(raw, scale, end):
    """The plot's scale, refused when the analysis stopped before its end."""
    values = raw.real(scale)
    if not math.isclose(values[-1], end, rel_tol=1e-3):
        raise MissingData(f"{raw.path}: {scale} ends at {values[-1]:.4g} where the analysis ends at {end:.4g}")
    return values


def run_folder(runs, bench, point):
    folder = Path(runs) / f"serldo.sim.{bench}" / "spec" / bench / point
    if not folder.is_dir():
        raise MissingData(f"the {bench} runs are missing ({folder} does not exist); make them with: {COMMANDS[bench]}")
    return folder


def read_figure(path, name):
    """Read the one line 'name = number' that a run printed."""
    path = Path(path)
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)} = ({NUMBER})\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise MissingData(f"{path} holds {len(found)} lines '{name} = NUMBER' where exactly one is needed")
    value = float(found[0])
    if not math.isfinite(value):
        raise MissingData(f"{path}: {name} is not finite")
    return value


def new_figure(rows=1, ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    return figure, list(axes[:, 0])


def save(figure, out, name):
    figure.tight_layout(pad=0.4)
    path = Path(out) / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_startup(runs, out):
    waves = {corner: read_raw(run_folder(runs, "startup", f"{corner}_tramp_1e-05_vdd_1.6") / "startup.raw")
             for corner in CORNERS}

    figure, (top, bottom) = new_figure(2, [2, 1])
    for corner, raw in waves.items():
        time = scale_to(raw, "time", 150e-6) * 1e6
        top.plot(time, raw.real("v(vout)"), color=COLORS[corner], lw=1.2)
        top.plot(time, raw.real("v(vin)"), color="gray", lw=0.9, ls="--")
        bottom.plot(time, -raw.real("i(vin)") * 1e3, color=COLORS[corner], lw=0.9)
    corners = [Line2D([], [], color=COLORS[corner], label=f"{corner}, 500 uA") for corner in CORNERS]
    signals = [Line2D([], [], color="black", lw=1.2, label="VOUT"), Line2D([], [], color="gray", lw=0.9, ls="--", label="VIN")]
    top.legend(handles=corners + signals, loc="lower right", fontsize=7, ncol=2)
    top.set_ylabel("Voltage (V)")
    top.set_ylim(0, 1.8)
    top.set_title(f"Start-up on a 0 to 1.6 V ramp in 10 us ({SOURCE})", fontsize=9)
    bottom.set_ylabel("Supply (mA)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, 150)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    return save(figure, out, "startup")


def plot_power_good(runs, out):
    ramps = {"1e-05": ("10 us", 150e-6), "0.001": ("1 ms", 1150e-6)}
    figure, axes = plt.subplots(2, 1, figsize=SIZE, dpi=DPI)
    for axis, (ramp, (label, end)) in zip(axes, ramps.items()):
        for corner in CORNERS:
            raw = read_raw(run_folder(runs, "pg", f"{corner}_iload_0.0005_tramp_{ramp}") / "pg_startup.raw")
            # the bench runs 150 us past the ramp to its dip, and 100 us past the dip
            time = scale_to(raw, "time", float(ramp) + 250e-6)
            shown = time <= end
            time = time[shown] * 1e6
            axis.plot(time, raw.real("v(vin)")[shown], color="gray", lw=0.9, ls="--")
            axis.plot(time, raw.real("v(vout)")[shown], color=COLORS[corner], lw=1.2)
            axis.plot(time, raw.real("v(pg)")[shown], color=COLORS[corner], lw=0.9, ls=":")
        axis.set_xlim(0, end * 1e6)
        axis.set_ylim(0, 2.0)
        axis.set_ylabel("Voltage (V)")
        axis.set_title(f"0 to VIN in {label}, 500 uA", fontsize=8)
        axis.set_xlabel("Time (us)")
        axis.grid(alpha=0.3)
    corners = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    signals = [Line2D([], [], color="black", lw=1.2, label="VOUT"), Line2D([], [], color="black", lw=0.9, ls=":", label="PG"),
               Line2D([], [], color="gray", lw=0.9, ls="--", label="VIN")]
    axes[0].legend(handles=corners + signals, loc="lower right", fontsize=7, ncol=2)
    figure.suptitle(f"Power-good through start-up ({SOURCE})", fontsize=9)
    return save(figure, out, "power_good")


def plot_brownout(runs, out):
    figure, axes = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    start, stop = 145, 260
    for axis, (load, label) in zip(axes, LOADS.items()):
        for corner in CORNERS:
            raw = read_raw(run_folder(runs, "brownout", f"{corner}_iload_{load}_vdip_1.0") / "brownout.raw")
            time = scale_to(raw, "time", 400e-6) * 1e6
            axis.plot(time, raw.real("v(vin)"), color="gray", lw=0.9, ls="--")
            axis.plot(time, raw.real("v(vout)"), color=COLORS[corner], lw=1.2)
        axis.axhline(1.32, color="black", lw=0.6, ls=":")
        axis.set_ylim(0.9, 2.0)
        axis.set_ylabel("Voltage (V)")
        axis.set_title(f"VIN dips to 1.0 V for 50 us and returns in 1 us, {label}", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("Time (us)")
    axes[-1].set_xlim(start, stop)
    corners = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    signals = [Line2D([], [], color="black", lw=1.2, label="VOUT"), Line2D([], [], color="gray", lw=0.9, ls="--", label="VIN"),
               Line2D([], [], color="black", lw=0.6, ls=":", label="1.32 V")]
    axes[0].legend(handles=corners + signals, loc="upper right", fontsize=7, ncol=2)
    figure.suptitle(f"Supply dip below dropout ({SOURCE})", fontsize=9)
    return save(figure, out, "brownout")


def plot_load_step(runs, out):
    waves = {corner: read_raw(run_folder(runs, "step", corner) / "step.raw") for corner in CORNERS}

    # scale VOUT to the window, since the supply ramp before it starts from 0 V
    start, stop = 130, 350
    figure, (top, bottom) = new_figure(2, [2, 1])
    low, high = np.inf, -np.inf
    for corner, raw in waves.items():
        time = scale_to(raw, "time", 350e-6) * 1e6
        vout = raw.real("v(vout)")
        top.plot(time, vout, color=COLORS[corner], lw=1.0, label=f"{corner}, 5 uA to 50 uA")
        window = vout[(time >= start) & (time <= stop)]
        low, high = min(low, window.min()), max(high, window.max())
    margin = 0.1 * (high - low)
    top.set_ylim(low - margin, high + margin)
    load = waves["tt"]
    bottom.plot(load.real("time") * 1e6, load.real("i(@iload[current])") * 1e6, color="black", lw=1.0)
    top.legend(loc="lower right", fontsize=7)
    top.set_ylabel("VOUT (V)")
    top.set_title(f"Load step with 1 us edges ({SOURCE})", fontsize=9)
    bottom.set_ylabel("Load (uA)")
    bottom.set_ylim(0, 60)
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(start, stop)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    return save(figure, out, "load_step")


def plot_loop_gain(runs, out):
    cases = [(corner, load) for corner in ("ff_hot", "tt") for load in LOADS]
    waves = {case: read_raw(run_folder(runs, "loop", f"{case[0]}_iload_{case[1]}") / "loop.raw") for case in cases}
    colors = dict(zip(cases, ("tab:red", "tab:orange", "tab:blue", "tab:cyan")))

    figure, (top, bottom) = new_figure(2)
    for case, raw in waves.items():
        frequency = scale_to(raw, "frequency", 1e8)
        for prefix, style in (("ttop", "-"), ("tgate", "--")):
            top.semilogx(frequency, raw.real(f"{prefix}_db"), color=colors[case], lw=1.0, ls=style)
            bottom.semilogx(frequency, raw.real(f"{prefix}_deg"), color=colors[case], lw=1.0, ls=style)
    handles = [Line2D([], [], color=colors[case], label=f"{case[0]}, {LOADS[case[1]]}") for case in cases]
    handles += [Line2D([], [], color="black", lw=1.0, label="break at VTOP"),
                Line2D([], [], color="black", lw=1.0, ls="--", label="break at GATE")]
    top.legend(handles=handles, loc="lower left", fontsize=7, ncol=2)
    top.axhline(0, color="gray", lw=0.6)
    top.set_ylabel("Gain (dB)")
    top.set_ylim(-60, 100)
    top.set_title(f"Loop gain by double injection ({SOURCE})", fontsize=9)
    bottom.axhline(-180, color="gray", lw=0.6)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_ylim(-360, 30)
    bottom.set_yticks([-360, -270, -180, -90, 0])
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_xlim(1, 1e8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    return save(figure, out, "loop_gain")


def finish_frequency_axis(axis, ylabel, title):
    axis.legend(loc="upper right", fontsize=7)
    axis.set_ylabel(ylabel)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_title(f"{title} ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3, which="both")


def plot_psrr(runs, out):
    waves = {corner: read_raw(run_folder(runs, "psrr", f"{corner}_iload_0.0005") / "psrr.raw") for corner in CORNERS}

    figure, (axis,) = new_figure()
    for corner, raw in waves.items():
        axis.semilogx(scale_to(raw, "frequency", 1e7), -raw.real("vdb(vout)"), color=COLORS[corner], lw=1.2, label=f"{corner}, 500 uA")
    axis.set_xlim(10, 1e7)
    finish_frequency_axis(axis, "Supply rejection (dB)", "Supply rejection, VIN to VOUT")
    return save(figure, out, "psrr")


def plot_noise(runs, out):
    waves = {load: read_raw(run_folder(runs, "noise", f"tt_iload_{load}") / "noise.raw") for load in LOADS}

    figure, (axis,) = new_figure()
    for (load, raw), color in zip(waves.items(), ("tab:blue", "tab:cyan")):
        axis.loglog(raw.real("frequency"), raw.real("onoise_spectrum") * 1e9, color=color, lw=1.2, label=f"tt, {LOADS[load]}")
    frequency = np.concatenate([raw.real("frequency") for raw in waves.values()])
    axis.set_xlim(frequency.min(), frequency.max())
    finish_frequency_axis(axis, "Output noise (nV/\u221aHz)", "Output noise, an estimate from .noise")
    return save(figure, out, "noise")


def plot_mismatch(runs, out):
    folder = run_folder(runs, "mc", "tt_sample_1").parent
    found = sorted(path.name for path in folder.glob("tt_sample_*"))
    expected = sorted(f"tt_sample_{seed}" for seed in range(1, SAMPLES + 1))
    if found != expected:
        raise MissingData(f"{folder} holds {len(found)} sample folders where tt_sample_1 to tt_sample_{SAMPLES} are needed; "
                          f"make them with: {COMMANDS['mc']}")
    outputs = np.array([read_figure(folder / name / "run.log", "vout_mv") for name in expected])
    model_log = run_folder(runs, "model", "tt") / "command.log"
    sigma = read_figure(model_log, "sigma_out_mv")
    mean = read_figure(model_log, "vout_nominal_mv")
    if sigma <= 0:
        raise MissingData(f"{model_log}: sigma_out_mv = {sigma} is not positive")

    # scale the model's density to counts a bin
    figure, (axis,) = new_figure()
    _, edges, _ = axis.hist(outputs, bins=10, color="tab:blue", alpha=0.6,
                            label=f"mc, tt, 100 uA, {SAMPLES} seeds (sigma {np.std(outputs, ddof=1):.2f} mV)")
    low = min(edges[0], mean - 4 * sigma)
    high = max(edges[-1], mean + 4 * sigma)
    voltage = np.linspace(low, high, 400)
    density = np.exp(-0.5 * ((voltage - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    axis.plot(voltage, density * SAMPLES * (edges[1] - edges[0]), color="black", lw=1.2,
              label=f"error-budget model, tt (sigma {sigma:.2f} mV)")
    axis.legend(loc="upper right", fontsize=7)
    axis.set_xlim(low, high)
    axis.set_xlabel("VOUT (mV)")
    axis.set_ylabel("Samples a bin")
    axis.set_title(f"Output under mismatch at tt ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    return save(figure, out, "mismatch")


def read_samples(path):
    """The trim bench's samples.csv: untrimmed and trimmed output of each seed, in mV."""
    if not path.is_file():
        raise MissingData(f"{path} is missing; make it with: {COMMANDS['trim']}")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size != SAMPLES:
        raise MissingData(f"{path} holds {table.size} seeds where {SAMPLES} are needed")
    return table["untrimmed_mv"], table["trimmed_mv"]


def read_codes(path):
    """VOUT at each code, from the trimcode bench's lines 'trimcode: code N: V V', in code order."""
    if not path.is_file():
        raise MissingData(f"{path} is missing; make it with: {COMMANDS['trimcode']}")
    found = re.findall(rf"(?m)^trimcode: code (\d+): ({NUMBER}) V\s*$", path.read_text(errors="replace"))
    codes = [int(code) for code, _ in found]
    if codes != list(range(CODES)):
        raise MissingData(f"{path} gives codes {codes}, where 0 to {CODES - 1} in order are needed")
    return np.array([float(value) for _, value in found])


def plot_trim(runs, out):
    figure, (codes_axis, spread_axis) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=DPI)

    # output against code, without mismatch
    for corner in CORNERS:
        vouts = read_codes(run_folder(runs, "trimcode", corner) / "run.log")
        codes_axis.plot(range(CODES), (vouts - 1.2) * 1e3, marker=".", color=COLORS[corner], lw=1, label=corner)
    codes_axis.axvline(16, color="gray", lw=0.8, ls="--")
    codes_axis.set_xlabel("Code (16 with every TRIM pin low)")
    codes_axis.set_ylabel("VOUT - 1.20 V (mV)")
    codes_axis.set_title(f"Trim range without mismatch, 100 uA ({SOURCE})", fontsize=9)
    codes_axis.legend(loc="upper left", fontsize=7)
    codes_axis.grid(alpha=0.3)

    # the 40 seeds before and after the trim
    untrimmed, _ = read_samples(run_folder(runs, "trim", "tt") / "samples.csv")
    bins = np.linspace(untrimmed.min() - 1, untrimmed.max() + 1, 40)
    spread_axis.hist(untrimmed, bins=bins, color="gray", alpha=0.5,
                     label=f"untrimmed, 27 C, 1.8 V (sigma {np.std(untrimmed, ddof=1):.2f} mV)")
    for corner in CORNERS:
        _, trimmed = read_samples(run_folder(runs, "trim", corner) / "samples.csv")
        spread_axis.hist(trimmed, bins=bins, histtype="step", color=COLORS[corner], lw=1.2,
                         label=f"trimmed, {corner} (sigma {np.std(trimmed, ddof=1):.2f} mV)")
    spread_axis.set_xlabel("VOUT (mV)")
    spread_axis.set_ylabel("Seeds a bin")
    spread_axis.set_title(f"Output of the {SAMPLES} seeds of mc, trimmed at 27 C and 1.8 V", fontsize=9)
    spread_axis.legend(loc="upper right", fontsize=7)
    spread_axis.grid(alpha=0.3)
    return save(figure, out, "trim")


PLOTS = {
    "startup": plot_startup,
    "load_step": plot_load_step,
    "loop_gain": plot_loop_gain,
    "psrr": plot_psrr,
    "noise": plot_noise,
    "mismatch": plot_mismatch,
    "trim": plot_trim,
    "power_good": plot_power_good,
    "brownout": plot_brownout,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff's runs.")
    parser.add_argument("runs", type=Path, help="signoff's output folder (build/signoff)")
    parser.add_argument("--out", type=Path, default=Path("doc/img"), help="folder for the PNG files")
    parser.add_argument("--only", help="plots to draw, with commas between them (default: all)")
    args = parser.parse_args()
    names = args.only.split(",") if args.only else list(PLOTS)
    if unknown := [name for name in names if name not in PLOTS]:
        parser.error(f"unknown plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    if not args.runs.is_dir():
        print(f"datasheet: {args.runs} does not exist", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    # draw each plot, and go on past one whose runs are missing
    failed = []
    for name in names:
        try:
            path = PLOTS[name](args.runs, args.out)
        except MissingData as error:
            print(f"datasheet: {name} FAILED: {error}", flush=True)
            failed.append(name)
            continue
        print(f"datasheet: {name} written to {path}", flush=True)
    if failed:
        print(f"datasheet: {len(failed)} of {len(names)} plots not drawn: {', '.join(failed)}")
        return 1
    print(f"datasheet: {len(names)} plots written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

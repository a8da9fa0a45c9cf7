#!/usr/bin/env python3
# gm/ID sizing tables

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

CORNER = "tt"
TEMPERATURE = 27
WIDTH = 5.0
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
JOBS = 4
TARGETS = (5, 10, 15, 20, 25)
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 4, 8, 20)

# The lvt pfet has no model bin below L = 0.35 um.
DEVICES = {
    "nfet_01v8": ("n", LENGTHS),
    "pfet_01v8": ("p", LENGTHS),
    "pfet_01v8_lvt": ("p", tuple(length for length in LENGTHS if length >= 0.35)),
}

COLUMNS = ("vgs", "id", "gm", "gds", "vdsat")
FIELDS = ("vgs", "id", "gm", "gds", "gm_id", "id_w", "gain", "vdsat")
HEADINGS = ("vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "id_w_a_per_um", "gm_gds", "vdsat_v")
VDSAT_SOURCES = {
    "model": "VDSsat is the BSIM4 vdsat of the operating point",
    "estimate": "VDSsat is estimated as 2/(gm/ID)",
}

ERROR_PATTERN = re.compile(r"\berror\b", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


def sweep_points():
    return int(round(VGS_STOP / VGS_STEP)) + 1


def library_path(pdk_root):
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def read_sweep(path, columns=len(COLUMNS), rows=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sweep data {path} does not exist")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"sweep data {path} is empty")

    # Reject a missing final newline because wrdata ends every row with one, so
    # its absence means the file was cut off mid-row.
    if not text.endswith("\n"):
        raise ValueError(f"sweep data {path} is truncated (no newline after the last row)")

    data = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        data.append(values)

    if rows is not None and len(data) != rows:
        raise ValueError(f"sweep data {path} has {len(data)} rows, expected {rows}")
    return np.array(data, dtype=float).reshape(-1, columns)


def derive(vgs, id, gm, gds, width, vdsat=None):
    vgs = np.abs(np.asarray(vgs, dtype=float))
    current = np.abs(np.asarray(id, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    if width <= 0:
        raise ValueError(f"width must be positive, got {width}")
    if np.any(current <= 0) or np.any(gds <= 0):
        raise ValueError("drain current and gds must be non-zero at every point")

    gm_id = gm / current
    table = {
        "vgs": vgs,
        "id": current,
        "gm": gm,
        "gds": gds,
        "gm_id": gm_id,
        "id_w": current / width,
        "gain": gm / gds,
    }

    # Fall back to the square-law estimate when the model gives no vdsat
    if vdsat is None:
        table["vdsat"] = 2.0 / gm_id
        table["vdsat_source"] = "estimate"
    else:
        table["vdsat"] = np.abs(np.asarray(vdsat, dtype=float))
        table["vdsat_source"] = "model"
    return table


def at_gm_id(table, target):
    gm_id = np.asarray(table["gm_id"], dtype=float)

    # Take the crossing nearest strong inversion. The pfet_01v8 curve has a
    # hump in moderate inversion and can pass a gm/ID value up to three times.
    for index in range(gm_id.size - 2, -1, -1):
        first, second = gm_id[index], gm_id[index + 1]
        if not min(first, second) <= target <= max(first, second):
            continue
        fraction = 0.0 if first == second else (target - first) / (second - first)
        point = {}
        for field in FIELDS:
            values = np.asarray(table[field], dtype=float)
            point[field] = float(values[index] + fraction * (values[index + 1] - values[index]))
        point["gm_id"] = float(target)
        return point
    return None


def instance_name(device):
    return f"sky130_fd_pr__{device}"


def deck(device, polarity, length, library):
    sign = -1 if polarity == "p" else 1
    name = instance_name(device)
    probe = f"@m.xm1.m{name}"
    vectors = " ".join(f"{probe}[{column}]" for column in COLUMNS[1:])
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    return f"""* gm/ID sweep {name} L={length:g}
.lib {library} {CORNER}
.temp {TEMPERATURE}
XM1 d g 0 0 {name} w={WIDTH:g} l={length:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}
VD d 0 {sign * VDS:g}
VG g 0 0
.control
set num_threads=1
set wr_singlescale
save {vectors}
dc VG 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}
wrdata sweep.txt {vectors}
quit
.endc
.end
"""


def run_sweep(device, polarity, length, library):
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f"gmid-{device}-") as folder:
        folder = Path(folder)

        # Set the kit's compatibility mode in a local .spiceinit, because
        # ngbehavior must be set before the deck is parsed.
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        (folder / "sweep.sp").write_text(deck(device, polarity, length, library))

        label = f"{device} L={length:g}"
        try:
            result = subprocess.run(
                ["ngspice", "-b", "sweep.sp"],
                cwd=folder, capture_output=True, text=True, timeout=300,
            )
        except subprocess.TimeoutExpired:
            raise SweepError(f"{label}: ngspice timed out") from None
        output = result.stdout + result.stderr
        tail = "\n".join(output.strip().splitlines()[-12:])
        if result.returncode != 0:
            raise SweepError(f"{label}: ngspice exited with {result.returncode}\n{tail}")
        if ERROR_PATTERN.search(output):
            raise SweepError(f"{label}: ngspice reported an error\n{tail}")

        try:
            data = read_sweep(folder / "sweep.txt", rows=sweep_points())
        except (OSError, ValueError) as problem:
            raise SweepError(f"{label}: {problem}") from None

    # Check the scale column against the requested gate sweep
    expected = np.linspace(0, VGS_STOP, sweep_points())
    if not np.allclose(np.abs(data[:, 0]), expected, atol=1e-6):
        raise SweepError(f"{label}: gate voltages in sweep data do not match the sweep")

    try:
        table = derive(*data[:, :4].T, WIDTH, vdsat=data[:, 4])
    except ValueError as problem:
        raise SweepError(f"{label}: {problem}") from None
    return device, length, table, time.monotonic() - started


def csv_name(device, length):
    return f"{device}_l{length:g}.csv"


def write_csv(path, device, polarity, length, table):
    lines = [
        "# Generated by tools/gmid.py, do not edit.",
        f"# {instance_name(device)} W={WIDTH:g} um L={length:g} um nf=1, {CORNER} corner, {TEMPERATURE} C",
        f"# |VGS| swept 0 to {VGS_STOP:g} V at |VDS|={VDS:g} V with the bulk tied to the source",
        f"# {VDSAT_SOURCES[table['vdsat_source']]}",
    ]
    if polarity == "p":
        lines.append("# Voltages and currents are magnitudes")
    lines.append(",".join(HEADINGS))
    for row in zip(*(table[field] for field in FIELDS)):
        lines.append(",".join(f"{value:.6g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_summary(path, results):
    lines = [
        "# gm/ID sizing summary",
        "",
        "Generated by tools/gmid.py, do not edit.",
        "",
        f"Every device is swept at the {CORNER} corner and {TEMPERATURE} C with W = {WIDTH:g} um and nf = 1.",
        f"|VGS| runs from 0 to {VGS_STOP:g} V at |VDS| = {VDS:g} V, and the bulk is tied to the source.",
        "Where a gm/ID value is crossed more than once, the crossing at the highest |VGS| is listed.",
        "A blank cell means that gm/ID was not reached in the sweep.",
        "The lvt pfet starts at L = 0.35 um because the kit has no model below it.",
        "",
    ]
    for device, (polarity, lengths) in DEVICES.items():
        sources = {results[(device, length)]["vdsat_source"] for length in lengths}
        lines += [
            f"## {instance_name(device)}",
            "",
            " ".join(VDSAT_SOURCES[source] + "." for source in sorted(sources)),
            "",
            "| L (um) | gm/ID (1/V) | peak gm/ID (1/V) | abs VGS (V) | ID/W (A/um) | gm/gds | VDSsat (V) |",
            "|---:|---:|---:|---:|---:|---:|---:|",
        ]
        for length in lengths:
            table = results[(device, length)]
            peak = float(np.max(table["gm_id"]))
            for target in TARGETS:
                point = at_gm_id(table, target)
                if point is None:
                    cells = ["", "", "", ""]
                else:
                    cells = [
                        f"{point['vgs']:.3f}",
                        f"{point['id_w']:.3g}",
                        f"{point['gain']:.1f}",
                        f"{point['vdsat']:.3f}",
                    ]
                lines.append(f"| {length:g} | {target} | {peak:.1f} | " + " | ".join(cells) + " |")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def check_tools(pdk_root):
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    library = library_path(pdk_root)
    if not library.is_file():
        raise SweepError(f"SKY130 model library not found at {library}")
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gm/ID sizing tables for SKY130 devices.")
    parser.add_argument("--out", default="build/gmid", help="output folder")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="PDK root (default $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        library = check_tools(arguments.pdk_root)
    except SweepError as problem:
        print(f"gmid: {problem}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Remove the old summary so that a failed run cannot leave it behind
    (out / "summary.md").unlink(missing_ok=True)
    jobs = [(device, polarity, length) for device, (polarity, lengths) in DEVICES.items() for length in lengths]
    print(f"gmid: {len(jobs)} sweeps, {JOBS} at a time, models from {library} ({CORNER})", flush=True)

    started = time.monotonic()
    results = {}
    failures = []
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run_sweep, device, polarity, length, library): (device, length)
                   for device, polarity, length in jobs}
        for future in as_completed(futures):
            device, length = futures[future]
            try:
                device, length, table, elapsed = future.result()
            except (SweepError, OSError, ValueError) as problem:
                failures.append(str(problem))
                print(f"gmid: FAIL {device} L={length:g}: {problem}", file=sys.stderr, flush=True)
                continue
            results[(device, length)] = table
            polarity = DEVICES[device][0]
            write_csv(out / csv_name(device, length), device, polarity, length, table)
            print(f"gmid: [{len(results) + len(failures)}/{len(jobs)}] {device} L={length:g} um "
                  f"peak gm/ID {np.max(table['gm_id']):.1f} /V ({elapsed:.1f} s)", flush=True)

    if failures:
        print(f"gmid: {len(failures)} of {len(jobs)} sweeps failed, no summary written", file=sys.stderr)
        return 1

    write_summary(out / "summary.md", results)
    print(f"gmid: wrote {len(results)} tables and {out / 'summary.md'} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

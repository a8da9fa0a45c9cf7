# Model against the mismatch run, seed by seed

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import budget, crossing, runner

SEEDS = range(1, 41)
VOUT_LINE = re.compile(r"^vout_mv = (\S+)$")


class CompareError(Exception):
    pass


def mc_outputs(mc_dir, corner):
    """VOUT of each mc sample, by seed."""
    outputs = {}
    for seed in SEEDS:
        log = Path(mc_dir) / f"{corner}_sample_{seed}" / "run.log"
        if not log.is_file():
            raise CompareError(f"{log}: no such file")
        values = [VOUT_LINE.match(line.strip()) for line in log.read_text().splitlines()]
        values = [match.group(1) for match in values if match]
        if len(values) != 1:
            raise CompareError(f"{log}: {len(values)} vout_mv lines, expected one")
        try:
            outputs[seed] = float(values[0])
        except ValueError:
            raise CompareError(f"{log}: unreadable vout_mv {values[0]!r}") from None
    return outputs


def model_outputs(model_dir, corner):
    """Per-seed prediction and printed figures of the model."""
    folder = Path(model_dir) / corner
    table = folder / "samples.csv"
    log = folder / "command.log"
    for path in (table, log):
        if not path.is_file():
            raise CompareError(f"{path}: no such file")
    rows = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            try:
                rows[int(row["seed"])] = {key: float(value) for key, value in row.items()}
            except (KeyError, TypeError, ValueError):
                raise CompareError(f"{table}: unreadable row {row}") from None
    if sorted(rows) != list(SEEDS):
        raise CompareError(f"{table}: seeds {sorted(rows)}, expected 1 to 40")
    figures = runner.read_figures(log.read_text(), log)
    for key in ("sigma_out_mv", "sigma_vos_mv", "divider_random_mv"):
        if key not in figures:
            raise CompareError(f"{log}: no {key}")
    return rows, figures


def compare(mc, rows, figures):
    seeds = list(SEEDS)
    measured = np.array([mc[seed] for seed in seeds])
    predicted = np.array([rows[seed]["vout_mv"] for seed in seeds])
    sigma_mc = crossing.spread(measured)

    # refuse a model whose seeds all predict the same output
    crossing.spread(predicted)
    correlation = float(np.corrcoef(measured, predicted)[0, 1])
    divider = figures["divider_random_mv"]
    amplifier_part = sigma_mc**2 - divider**2
    closed_loop_vos = 0.5 * math.sqrt(amplifier_part) if amplifier_part > 0 else math.nan
    return {
        "correlation": correlation,
        "mc_sigma_mv": sigma_mc,
        "model_sigma_mv": figures["sigma_out_mv"],
        "agreement_pct": abs(figures["sigma_out_mv"] / sigma_mc - 1) * 100,
        "sigma_vos_mv": figures["sigma_vos_mv"],
        "closed_loop_vos_mv": closed_loop_vos,
        "mean_difference_mv": float(np.mean(predicted - measured)),
        "rms_difference_mv": float(np.std(predicted - measured, ddof=1)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mc", default="build/signoff/serldo/spec/mc", help="folder of the mc runs")
    parser.add_argument("--model", default="build/signoff/serldo/spec/model", help="folder of the model runs")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    print(f"compare: mc runs in {arguments.mc}, model in {arguments.model}, corner {arguments.corner}")
    result = compare(mc_outputs(arguments.mc, arguments.corner),
                     *model_outputs(arguments.model, arguments.corner))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CompareError, budget.ModelError, crossing.RampError) as error:
        print(f"compare: failed: {error}")
        sys.exit(1)

# ngspice runs of the project's own command benches

import os
import re
import subprocess

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RunError(Exception):
    pass


def read_figures(text, source):
    """Every 'name = number' line of a log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{source}: unreadable figure {line.strip()!r}") from None
    return figures


def run_deck(folder, name, deck, required):
    """Run one deck in its folder on one thread, and return its figures; fail on any error or missing figure."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if result.returncode != 0:
        raise RunError(f"{path}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RunError(f"{path}: {line.strip()}")
    figures = read_figures(text, path)
    for key in required:
        if key not in figures:
            raise RunError(f"{path}: printed no {key}")
    return figures

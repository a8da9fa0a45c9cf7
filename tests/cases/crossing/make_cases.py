# Ramp waveforms for the crossing tests

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LOAD_A = 100e-6
WIDTH_V = 0.5e-3


def hold_current(drive, offset):
    """Hold current of a high-gain amplifier: the load below the offset, the pass device above it."""
    return -LOAD_A * np.tanh((offset - drive) / WIDTH_V) + 0.5 * LOAD_A * (drive > offset) * (drive - offset) / 1e-3


def triangle(start, peak, ramp_s, points=401):
    time = np.linspace(0, 2 * ramp_s, points)
    drive = np.where(time <= ramp_s,
                     start + (peak - start) * time / ramp_s,
                     peak - (peak - start) * (time - ramp_s) / ramp_s)
    return time, drive


def write(name, time, drive, current, rows=None, cut_last_line=False):
    lines = [" time            drive           ihold          "]
    lines += [f" {t:.8e} {v:.8e} {i:.8e} " for t, v, i in zip(time, drive, current)][:rows]
    if cut_last_line:
        lines[-1] = lines[-1][:20]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text)
    print(f"make_cases: {name}")


def main():
    # known offset of +3 mV, no lag, 10 mV/ms up then down
    time, drive = triangle(-0.01, 0.01, 2e-3)
    write("known_3mv.txt", time, drive, hold_current(drive, 3e-3))

    # same circuit with the ramp's sign swapped: down first, then up
    write("swapped_3mv.txt", time, -drive, hold_current(-drive, 3e-3))

    # lagged pair: the amplifier follows its input 2 ms late, offset -1.5 mV, lag 4 mV at 2 mV/ms
    time, drive = triangle(-0.012, 0.012, 12e-3, points=1201)
    delay = 2e-3
    seen = np.interp(time - delay, time, drive, left=drive[0])
    write("lagged_minus1p5mv.txt", time, drive, hold_current(seen, -1.5e-3))

    # a ramp whose span misses the offset
    time, drive = triangle(-0.01, 0.01, 2e-3)
    write("no_crossing.txt", time, drive, hold_current(drive, 0.02))

    # a file cut off mid-line, and one cut at a line end after both crossings
    write("truncated_mid_line.txt", time, drive, hold_current(drive, 3e-3), rows=300, cut_last_line=True)
    write("truncated_late.txt", time, drive, hold_current(drive, 3e-3), rows=380)

    # a number that ngspice never writes
    write("garbled.txt", time, drive, hold_current(drive, 3e-3))
    garbled = (HERE / "garbled.txt").read_text().replace("e-03 ", "e-O3 ", 1)
    (HERE / "garbled.txt").write_text(garbled)


if __name__ == "__main__":
    main()

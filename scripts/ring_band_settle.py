"""Band step settling from ring bench waveforms"""

import argparse
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from pllbench.ring import window_frequency  # noqa: E402
from pllbench.spice import read_table  # noqa: E402

SIGNALS = ["o1p", "o3p", "o3n", "vctrl", "i(vprobe)"]
DECKS = ("ring_bands_*", "ring_hot", "ring_cold")


def changes(deck, source):
    """Times at which one PWL source of the deck starts a new level."""
    values = re.search(rf"^{source} \S+ 0 PWL\((.*)\)", deck, re.M).group(1).split()
    times = [round(float(values[index].rstrip("n")) * 1e-9, 13) for index in range(0, len(values), 2)]
    return times[1:-1:2]


def band_steps(folder, settle, earlier):
    """For every band step of one deck: the bits that changed and the frequency change, in percent,
    of each earlier window against the bench's own window."""
    name = folder.name
    deck = (folder / f"{name}.sp").read_text()
    levels = set(changes(deck, "Vset"))
    masks = {}
    for bit in range(5):
        for time in changes(deck, f"Vband{bit}_s"):
            masks[time] = masks.get(time, 0) | 1 << bit
    steps = sorted(set(masks) | levels)
    table = read_table(folder / f"{name}.dat", SIGNALS)
    time, difference = table["time"], table["o3p"] - table["o3n"]
    for start, stop in zip(steps, steps[1:] + [time[-1] - 0.1e-9]):
        if start in levels:
            continue
        width = stop - start - settle
        reference = window_frequency(time, difference, start + settle, stop)
        for wait in earlier:
            frequency = window_frequency(time, difference, start + wait, start + wait + width)
            yield masks[start], wait, 100.0 * (frequency / reference - 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a corner's folder of a ring bench run")
    parser.add_argument("--settle", type=float, default=1.0, help="the run's own band settle in ns")
    parser.add_argument("--earlier", default="0.4,0.5,0.6,0.7", help="settles to try in ns")
    arguments = parser.parse_args()
    earlier = [float(value) * 1e-9 for value in arguments.earlier.split(",")]

    # collect every band step of the band and temperature decks
    changed = {}
    for pattern in DECKS:
        for folder in sorted(arguments.run.glob(pattern)):
            print(f"reading {folder.name}", flush=True)
            for mask, wait, change in band_steps(folder, arguments.settle * 1e-9, earlier):
                changed.setdefault((mask, wait), []).append(change)
    if not changed:
        sys.exit(f"no band steps found below {arguments.run}")

    # print the change by the bits that switched
    for (mask, wait), values in sorted(changed.items()):
        values = numpy.array(values)
        print(f"bits {mask:05b}, {wait * 1e9:.1f} ns: {values.size} steps, worst {numpy.abs(values).max():.3f} %, "
              f"mean {values.mean():+.4f} %, rms {values.std():.4f} %")


if __name__ == "__main__":
    main()

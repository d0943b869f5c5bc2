import argparse
import tempfile
import time
from pathlib import Path

import numpy as np

from . import kit
from .tables import LENGTHS, VSB, TableError, deck, device_vectors, read_raw


def sweeps(folder, text):
    kit.run_ngspice(folder, text, f"in {folder.name}", TableError)
    return read_raw(folder / "sweep.raw")


def main(argv=None):
    parser = argparse.ArgumentParser(description="One corner and temperature of the tables, from one ngspice run "
                                                 "with loops and from one ngspice run per sweep.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)

    try:
        root = kit.kit_root()
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            start = time.monotonic()
            looped = sweeps(folder / "looped", deck(args.corner, [args.temp], LENGTHS, root))
            looped_time = time.monotonic() - start

            start = time.monotonic()
            single = []
            for length in LENGTHS:
                for vsb in VSB:
                    text = deck(args.corner, [args.temp], [length], root, vsbs=(vsb,), noise=vsb == 0)
                    single += sweeps(folder / f"single_{length:g}_{vsb:g}", text)
            single_time = time.monotonic() - start
    except (kit.KitError, TableError) as error:
        raise SystemExit(f"benchmark: {error}")

    if len(looped) != len(single):
        raise SystemExit(f"benchmark: {len(looped)} sweeps from the looped run, {len(single)} from single runs")
    difference = 0.0
    for a, b in zip(looped, single):
        for device in ("nfet", "pfet"):
            first, second = device_vectors(a)[(device, "id")], device_vectors(b)[(device, "id")]
            scale = np.maximum(np.abs(second), 1e-12)
            difference = max(difference, float(np.max(np.abs(first - second) / scale)))

    runs = len(LENGTHS) * len(VSB)
    print(f"corner {args.corner}, {args.temp:g} °C, {len(LENGTHS)} lengths, {len(VSB)} VSB")
    print(f"one ngspice run with loops: {looped_time:.1f} s")
    print(f"one ngspice run per sweep ({runs} runs): {single_time:.1f} s")
    print(f"ratio: {single_time / looped_time:.1f}")
    print(f"largest difference of ID between the two, relative to ID or 1 pA: {difference:.2g}")


if __name__ == "__main__":
    main()

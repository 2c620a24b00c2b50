"""Benches at the crossings of the specification's ranges."""

import argparse
import csv
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .deck import ROOT

CONFIG = "signoff/arobridgesar.toml"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.08, 1.32]
TEMPERATURES = [-40, 105]
PASSIVES = {"ss": "wcs", "ff": "bcs"}


class CrossingError(RuntimeError):
    """A crossing run whose figures could not be read."""


def corner_name(process, vdd, temp, passive=None):
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{process}_{volts}_{degrees}c" + (f"_{passive}" if passive else "")


def crossing_corners():
    """Every process, supply and temperature, then the passives against the transistors."""
    corners = []
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                passive = PASSIVES.get(process)
                corners.append({"name": corner_name(process, vdd, temp), "process": process,
                                "vdd": vdd, "temp": temp, "passive": passive})

    # slow devices with fast passives, and the reverse
    corners.append({"name": corner_name("ss", 1.08, -40, "bcs"), "process": "ss",
                    "vdd": 1.08, "temp": -40, "passive": "bcs"})
    corners.append({"name": corner_name("ff", 1.32, 105, "wcs"), "process": "ff",
                    "vdd": 1.32, "temp": 105, "passive": "wcs"})
    return corners


def corner_config(corner, folder):
    """A configuration that adds one crossing corner to the project's own."""
    lines = [
        f'include = "{CONFIG}"',
        f'name = "crossing_{corner["name"]}"',
        "",
        "[[corner]]",
        f'name = "{corner["name"]}"',
        f'process = "{corner["process"]}"',
        f'vdd = {corner["vdd"]:.2f}',
        f'temp = {corner["temp"]}',
    ]
    if corner["passive"]:
        lines += [f'{key} = "{corner["passive"]}"' for key in ("res", "cap", "hbt")]
    lines.append("params = {vrefp = 1.0}")
    path = Path(folder) / f'{corner["name"]}.toml'
    path.write_text("\n".join(lines) + "\n")
    return path


def parse_figures(text, bench, corner):
    """The figures that signoff sim printed for one bench at one corner."""
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            figures = {}
            for item in line[len(prefix):].split(","):
                name, _, value = item.strip().partition("=")
                if not name or not value:
                    raise CrossingError(f"unreadable figure {item!r} of {bench} at {corner}")
                figures[name.strip()] = value.strip()
            return figures
    raise CrossingError(f"no figures of {bench} at {corner}")


def run_one(bench, corner, folder):
    config = corner_config(corner, folder)
    started = time.time()
    # the crossings are of process, supply and temperature; mismatch runs at tt alone
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner["name"], "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = Path(folder) / f'{bench}.{corner["name"]}.log'
    log.write_text(result.stdout + result.stderr)
    try:
        figures = parse_figures(result.stdout, bench, corner["name"])
        status = "ran" if result.returncode == 0 else f"exit {result.returncode}"
    except CrossingError as error:
        figures, status = {}, f"failed: {error}"
    print(f"  {bench} at {corner['name']}: {status}, {time.time() - started:.0f} s", flush=True)
    return corner["name"], status, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", help="only these crossing corners")
    arguments = parser.parse_args(argv)

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    corners = [c for c in crossing_corners() if not arguments.corner or c["name"] in arguments.corner]
    failed = 0
    for bench in arguments.benches:
        print(f"{bench} at {len(corners)} crossings, {arguments.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            rows = list(pool.map(lambda corner: run_one(bench, corner, folder), corners))

        # write the table of this bench
        names = sorted({name for _, _, figures in rows for name in figures})
        with open(folder / f"{bench}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "status"] + names)
            for corner, status, figures in rows:
                writer.writerow([corner, status] + [figures.get(name, "") for name in names])
                if status != "ran":
                    failed += 1
        print(f"wrote {folder / (bench + '.csv')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

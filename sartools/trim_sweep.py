"""Trim search over the mismatch seeds at one process, supply and temperature."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .deck import ROOT

FIGURES = ["offset_before_mv", "offset_after_mv", "ctrim_code", "cpu_s"]
OFFSET_LIMIT_MV = 1.95


def read_figures(text):
    """The figures that one trim bench printed, all of them or none."""
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if not found:
            raise ValueError(f"the trim bench printed no {name}")
        figures[name] = float(found.group(1))
    return figures


def run_seed(process, vdd, temp, seed):
    command = [sys.executable, "-m", "sartools.trim_bench", "--process", process,
               "--vdd", f"{vdd:g}", "--temp", f"{temp:g}", "--seed", str(seed)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "trim_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{process}_{vdd:g}v_{temp:g}c_seed{seed}.log").write_text(result.stdout + result.stderr)
    try:
        figures = read_figures(result.stdout)
        status = "ran" if result.returncode == 0 else f"exit {result.returncode}"
    except ValueError as error:
        figures, status = {}, f"failed: {error}"
    print(f"  seed {seed:2d}: {status} {figures}", flush=True)
    return seed, status, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--seed", type=int, action="append", help="only these seeds")
    arguments = parser.parse_args(argv)

    print(f"trim search on seeds 1 to {arguments.seeds} at {arguments.process}, "
          f"{arguments.vdd:g} V, {arguments.temp:g} C, {arguments.jobs} at a time", flush=True)
    seeds = arguments.seed or range(1, arguments.seeds + 1)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(lambda seed: run_seed(arguments.process, arguments.vdd, arguments.temp, seed), seeds))

    # write the table and judge the worst seed
    folder = ROOT / "build" / "trim_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    suffix = "_rerun" if arguments.seed else ""
    path = folder / f"{arguments.process}_{arguments.vdd:g}v_{arguments.temp:g}c{suffix}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "status"] + FIGURES)
        for seed, status, figures in rows:
            writer.writerow([seed, status] + [figures.get(name, "") for name in FIGURES])
    print(f"wrote {path}")

    failed = [seed for seed, status, _ in rows if status != "ran"]
    ran = [figures for _, status, figures in rows if status == "ran"]
    if ran:
        worst = max(figures["offset_after_mv"] for figures in ran)
        before = max(abs(figures["offset_before_mv"]) for figures in ran)
        codes = sorted(int(figures["ctrim_code"]) for figures in ran)
        print(f"offset before trim at most {before:.3f} mV, after trim at most {worst:.3f} mV "
              f"(limit {OFFSET_LIMIT_MV} mV), trim codes {codes[0]} to {codes[-1]}")
    if failed:
        print(f"seeds that did not finish: {failed}")
    return 1 if failed or not ran or worst > OFFSET_LIMIT_MV else 0


if __name__ == "__main__":
    sys.exit(main())

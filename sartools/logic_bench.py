"""Sequencer testbench around the real-number model, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .deck import ROOT, tool_environment

SOURCES = ["benches/logic_tb.sv", "model/sar_adc_model.sv", "rtl/sar_logic.sv"]
FIGURES = ["failures", "reset_unknown_outputs"]
SUMMARY = re.compile(r"^(\d+) conversions, (\d+) checks$", re.MULTILINE)


class BenchError(RuntimeError):
    """A testbench that did not run to its summary."""


def read_summary(text):
    """Figures of a testbench log; every figure must appear exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} appears {len(found)} times in the log")
        if not found[0].isdigit():
            raise BenchError(f"{name} = {found[0]} is not a count")
        figures[name] = int(found[0])

    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise BenchError("the log has no conversion and check count")
    figures["conversions"], figures["checks"] = (int(value) for value in summary[0])
    if figures["checks"] == 0:
        raise BenchError("the bench made no checks")

    # a failure line without a count to match is a bench fault
    listed = len(re.findall(r"^FAIL", text, flags=re.MULTILINE))
    if listed and figures["failures"] == 0:
        raise BenchError(f"{listed} failure lines but failures = 0")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench, run in {folder}")

    # compile the bench, model and sequencer
    compiled = folder / "logic_tb.vvp"
    sources = [str(ROOT / source) for source in SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled)] + sources,
                           capture_output=True, text=True, env=tool_environment())
    if build.returncode != 0 or build.stderr.strip():
        print(build.stdout + build.stderr, file=sys.stderr)
        print("logic bench failed: the sources did not compile cleanly", file=sys.stderr)
        return 1

    # run it, the bench stops itself after a fixed number of conversions
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                         env=tool_environment())
    cpu = os.times()
    (folder / "logic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout[-2000:] + run.stderr, file=sys.stderr)
        print(f"logic bench failed: vvp exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
        figures = read_summary(run.stdout)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu.children_user + cpu.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

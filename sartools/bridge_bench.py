"""Bridge trim search on the whole converter."""

import argparse
import os
import sys
import time
from pathlib import Path

from .deck import ROOT, SimulationError, corner_from_environment, shim_reversals, write_spiceinit
from .ngshared import Session
from .trim import BridgeFit, TrimError, bridge_code_text, committed_bridge_code
from .trim_bench import Tester, bridge_figures, bridge_search, flip_differences, flip_figures, trim_deck

COMMAND = "python3 -m sartools.bridge_bench"
COMMITTED = ROOT / "trim" / "bridge_code.txt"
CANDIDATE = "bridge_code.txt"


def corner_text(corner):
    cells = "signoff's netlist of the corner" if corner.signed_off else "the schematics in spice/"
    return f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), cells from {cells}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--seed", type=int, default=0, help="a mismatch draw; such a run writes no code file")
    arguments = parser.parse_args(argv)

    corner = corner_from_environment(arguments.process, arguments.vdd, arguments.temp, arguments.seed)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bridge" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(write_spiceinit(folder))
    print(f"bridge bench at {corner.name}, seed {corner.seed}, run in {folder}", flush=True)

    # drop a candidate left by an earlier run in this folder
    candidate = folder / CANDIDATE
    candidate.unlink(missing_ok=True)

    deck = trim_deck(corner)
    (folder / "bridge.sp").write_text("\n".join(deck) + "\n")

    # keep the Icarus shim's own messages on stderr out of the figures
    shim_log = open(folder / "shim.log", "w")
    saved_stderr = os.dup(2)
    os.dup2(shim_log.fileno(), 2)

    session = Session(folder / "bridge.log")
    tester = Tester(session, corner)
    flips = None
    try:
        session.start_up(os.environ["SPICE_USERINIT_DIR"])
        session.load(deck)
        flips = bridge_search(tester)
        fit = BridgeFit(flip_differences(flips))
        counts = session.statistics()
    except (SimulationError, TrimError) as error:
        failure = error
    else:
        failure = None
    finally:
        session.close()
        os.dup2(saved_stderr, 2)
        shim_log.close()

    # print what was measured, even for a line that the fit refused
    if flips:
        print("\n".join(flip_figures(flips)))
    print(f"slow_decisions = {tester.metastable}")
    print(f"cosim_reversals = {shim_reversals((folder / 'shim.log').read_text())}")
    # ngspice runs inside this process, so its CPU time is this process's
    print(f"cpu_s = {time.process_time():.1f}", flush=True)
    if failure:
        print(f"bridge bench failed: {failure}", file=sys.stderr)
        return 1
    for figure_name, count in counts.items():
        print(f"{figure_name} = {count}")
    # The error before trim is taken at code 3, which every converter deck holds.
    print("\n".join(bridge_figures(fit)), flush=True)

    # write the candidate code of a nominal run
    if corner.seed:
        print(f"seed {corner.seed} is a mismatch draw, so no code file is written")
    else:
        candidate.write_text(bridge_code_text(fit.code, fit.crossing, COMMAND, corner_text(corner)))
        print(f"candidate bridge code {fit.code} written to {candidate}")

    # hold the committed code against the fitted crossing
    try:
        committed = committed_bridge_code(COMMITTED)
    except TrimError as error:
        print(f"bridge bench failed: {error}; run make bridge-code", file=sys.stderr)
        return 1
    print(f"committed_code = {committed}")
    print(f"code_distance = {abs(committed - fit.crossing):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

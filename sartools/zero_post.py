"""Offset-mode codes against zero-input codes, from the zero bench's table."""

import os
import sys
from pathlib import Path

from .deck import RUN_STATISTICS as RUN_FIGURES, SimulationError, analysis_seconds, run_statistics
from .waves import WaveError, read_codes, read_table

BITS = [f"v(d{bit})" for bit in range(9, -1, -1)]

# conversion roles in the deck, the first is a warm-up
GROUPS = {
    "code 6": {"normal": [1, 2], "offset mode": [3, 4]},
    "code 25": {"normal": [5, 6], "offset mode": [7, 8]},
}


def code_delta(codes):
    """Largest difference of the mean codes of the two modes at one trim code."""
    if len(codes) < 9:
        raise WaveError(f"{len(codes)} codes delivered, 9 expected")
    worst = 0.0
    for name, roles in GROUPS.items():
        means = {role: sum(codes[i] for i in slots) / len(slots) for role, slots in roles.items()}
        delta = means["offset mode"] - means["normal"]
        print(f"trim {name}: normal {[codes[i] for i in roles['normal']]}, "
              f"offset mode {[codes[i] for i in roles['offset mode']]}, delta {delta:+.2f} LSB")
        worst = max(worst, abs(delta))
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        codes, _ = read_codes(read_table(folder / "zero.dat"), BITS, "v(valid)", supply)
        worst = code_delta(list(codes))
        log = (folder / "run.log").read_text(errors="replace")
        counts = run_statistics(log)
        if set(counts) != set(RUN_FIGURES):
            raise SimulationError(f"the deck's log gave {sorted(counts)} of the transient counts")
        cpu = analysis_seconds(log)
    except (WaveError, SimulationError, OSError) as error:
        print(f"zero bench failed: {error}", file=sys.stderr)
        return 1
    print(f"code_delta_lsb = {worst:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

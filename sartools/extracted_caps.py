"""Parasitic capacitance of the extracted DAC half"""

import argparse
import re
import sys
from collections import defaultdict

UNIT_FF = 24.6
TOP_BUDGET_FF = 0.12 * 32 * UNIT_FF
LSB_BUDGET_FF = 0.3 * UNIT_FF
COUPLING_BUDGET_FF = 0.5
WEIGHT_KEY = "dac_weight_matching"
WEIGHT_BUDGET_LSB = 0.25

# units of each switched group, and what one unit is worth in LSB
# The LSB dummy switches only in the bridge test, so it takes no part in the
# common share of its array and is judged against the share of the others.
MSB_GROUPS = {"bm4": 16, "bm3": 8, "bm2": 4, "bm1": 2, "bm0": 1}
LSB_GROUPS = {"bl3": 8, "bl2": 4, "bl1": 2, "bl0": 1, "bd": 1}
MSB_UNIT_LSB = 16.0
TEST_ONLY_GROUPS = {"bd"}
LSB_UNIT_LSB = 1.0

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.I)


class NetlistError(Exception):
    pass


def value_of(text):
    """A SPICE number in farads."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALES[match[2].lower()]


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_capacitors(text, cell):
    """Capacitors of one subcircuit: a list of (net, net, farads)."""
    capacitors, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            values = [word for word in words[3:] if "=" not in word]
            given = [word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c=")]
            if len(words) < 4 or not (values or given):
                raise NetlistError(f"capacitor without a value: {line!r}")
            capacitors.append((words[1].lower(), words[2].lower(), value_of((values or given)[0])))
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return capacitors


def read_plates(text, cell, node):
    """Bottom plates of the MIM capacitors whose top plate is the node."""
    plates, inside = set(), False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 3 and words[3].lower().startswith("cap_"):
            if words[1].lower() == node:
                plates.add(words[2].lower())
    return plates


def summarise(capacitors, plates, top="top", lsb="lsb"):
    """Femtofarads on the top plate, on the LSB node and between the two.
    The LSB node's fringe to the bottom plates of its own capacitors adds to
    those capacitors, so it is kept apart from Cp,L."""
    to_other = defaultdict(lambda: defaultdict(float))
    for one, other, farads in capacitors:
        if one == other:
            continue
        to_other[one][other] += farads
        to_other[other][one] += farads
    if top not in to_other or lsb not in to_other:
        raise NetlistError(f"no parasitic capacitance on {top} or {lsb}")
    femto = {net: {other: farads * 1e15 for other, farads in row.items()} for net, row in to_other.items()}
    coupling = femto[lsb].get(top, 0.0)
    array = sum(value for other, value in femto[lsb].items() if other in plates and other != top)
    return {
        "top_ff": sum(femto[top].values()),
        "cp_lsb_ff": sum(femto[lsb].values()) - coupling - array,
        "lsb_array_ff": array,
        "coupling_ff": coupling,
        "top_by_net": femto[top],
        "lsb_by_net": femto[lsb],
    }


def group_weights(figures):
    """Wiring weight of each switched group against its proportional share.
    A group's bottom plate moves charge onto the top plate and the LSB node
    alike, so both couplings count, each at what a femtofarad there is worth.
    Within each array the common part is a gain error, which the bridge trim
    and the reference take up, and only the rest is a weight error. Groups
    with no plate in the netlist are left out."""
    present = figures.get("plates")
    rows = []
    for groups in (MSB_GROUPS, LSB_GROUPS):
        if present is not None:
            groups = {net: units for net, units in groups.items() if net in present}
        if not groups:
            continue
        extra = {}
        for net in groups:
            to_top = figures["top_by_net"].get(net, 0.0)
            to_lsb = figures["lsb_by_net"].get(net, 0.0)
            extra[net] = (to_top * MSB_UNIT_LSB + to_lsb * LSB_UNIT_LSB) / UNIT_FF
        converting = [net for net in groups if net not in TEST_ONLY_GROUPS] or list(groups)
        per_unit = sum(extra[net] for net in converting) / sum(groups[net] for net in converting)
        for net, units in groups.items():
            rows.append({
                "net": net,
                "units": units,
                "top_ff": figures["top_by_net"].get(net, 0.0),
                "lsb_ff": figures["lsb_by_net"].get(net, 0.0),
                "deviation_lsb": extra[net] - units * per_unit,
            })
    return rows


def worst_group(rows):
    """The group whose weight is furthest from its share."""
    return max(rows, key=lambda row: (abs(row["deviation_lsb"]), row["net"]))


def report(figures):
    """Lines against the budgets, and whether every figure is inside its budget."""
    rows = [
        ("top-plate parasitic", figures["top_ff"], TOP_BUDGET_FF),
        ("LSB-node parasitic Cp,L", figures["cp_lsb_ff"], LSB_BUDGET_FF),
        ("LSB to top coupling", figures["coupling_ff"], COUPLING_BUDGET_FF),
    ]
    lines, passed = [], True
    for name, value, budget in rows:
        verdict = "ok" if value <= budget else "OVER"
        passed = passed and value <= budget
        lines.append(f"{name:26s} {value:8.2f} fF  budget {budget:6.2f} fF  {verdict}")
    lines.append(f"{'LSB to its own plates':26s} {figures['lsb_array_ff']:8.2f} fF  (adds to the LSB and trim capacitors)")
    largest = sorted(figures["lsb_by_net"].items(), key=lambda item: -item[1])[:6]
    lines.append("LSB node by net: " + ", ".join(f"{net} {value:.2f}" for net, value in largest))

    # list the group weights
    rows = group_weights(figures)
    lines.append(f"{'group':6s} {'units':>5s} {'to top':>8s} {'to lsb':>8s} {'weight off':>11s}")
    for row in rows:
        verdict = "ok" if abs(row["deviation_lsb"]) <= WEIGHT_BUDGET_LSB else "OVER"
        lines.append(f"{row['net']:6s} {row['units']:5d} {row['top_ff']:5.2f} fF {row['lsb_ff']:5.2f} fF "
                     f"{row['deviation_lsb']:+7.3f} LSB  {verdict}")
    worst = worst_group(rows)
    within = abs(worst["deviation_lsb"]) <= WEIGHT_BUDGET_LSB
    lines.append(f"{'worst group weight':26s} {worst['deviation_lsb']:+8.3f} LSB ({worst['net']})  "
                 f"budget {WEIGHT_BUDGET_LSB:.2f} LSB  {'ok' if within else 'OVER'}")
    return lines, passed, within


def listed(pending, key):
    """Whether a pending list holds a row under the given key."""
    with open(pending) as file:
        return any(line.split()[:1] == [key] for line in file)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/dac_half.spice")
    parser.add_argument("--cell", default="dac_half")
    parser.add_argument("--pending", help="a pending list whose row WEIGHT_KEY lets a weight miss pass as listed")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as file:
            text = file.read()
        figures = summarise(read_capacitors(text, arguments.cell), read_plates(text, arguments.cell, "lsb"))
        figures["plates"] = read_plates(text, arguments.cell, "top") | read_plates(text, arguments.cell, "lsb")
    except (OSError, NetlistError) as error:
        print(f"extracted_caps: {error}", file=sys.stderr)
        return 2
    lines, passed, weights_within = report(figures)
    print(f"parasitics of {arguments.cell} from {arguments.netlist}")
    for line in lines:
        print(line)

    # a weight miss fails unless the pending list names it
    if not weights_within:
        if arguments.pending and listed(arguments.pending, WEIGHT_KEY):
            print(f"the group weights miss their budget, listed as {WEIGHT_KEY} in {arguments.pending}")
        else:
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

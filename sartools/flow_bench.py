"""Sequencer on the stock OpenROAD flow, timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 15
TIMING_MINUTES = 3

# every analog control and its clock-to-output budget
CONTROL_BUDGET_NS = 1.5
CONTROL_PORTS = ["smp", "lrst", "shrt", "cclk"] + [
    f"{bus}[{bit}]" for bus, width in (("park", 10), ("up", 10), ("up_n", 10), ("ctrim", 5), ("btrim", 3))
    for bit in range(width)
]

END_LINE = re.compile(r"^(\S+) \(output\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")


class FlowError(RuntimeError):
    """A flow run that failed, or a report that could not be read."""


def worst_slacks(text):
    """The worst setup and hold slack of one corner's timing log."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def section(text, start, end=None):
    """The lines between a start line and an end line of a timing log."""
    lines = text.splitlines()
    if lines.count(start) != 1:
        raise FlowError(f"expected one '{start}' section in the timing log")
    first = lines.index(start) + 1
    if end is None:
        return lines[first:]
    if end not in lines[first:]:
        raise FlowError(f"the '{start}' section has no end")
    return lines[first:lines.index(end, first)]


def end_delays(lines):
    """Required and actual delay by output port, from report_checks -format end."""
    delays = {}
    for line in lines:
        match = END_LINE.match(line.strip())
        if not match:
            if "(output)" in line:
                raise FlowError(f"unread line in the output report: {line.strip()}")
            continue
        port, required, actual = match.group(1), float(match.group(2)), float(match.group(3))
        if port in delays:
            raise FlowError(f"{port} appears twice in the output report")
        delays[port] = (required, actual)
    return delays


def control_delays(text):
    """The clock-to-output delay of every analog control, each held to its budget."""
    delays = end_delays(section(text, "analog controls", "comparator clock"))
    missing = [port for port in CONTROL_PORTS if port not in delays]
    if missing:
        raise FlowError(f"no constrained path to {', '.join(missing)}")
    extra = [port for port in delays if port not in CONTROL_PORTS]
    if extra:
        raise FlowError(f"the control report names {', '.join(extra)}, which is no analog control")
    loose = [port for port, (required, _) in delays.items() if abs(required - CONTROL_BUDGET_NS) > 1e-4]
    if loose:
        raise FlowError(f"{', '.join(loose)} not held to {CONTROL_BUDGET_NS} ns")
    return {port: actual for port, (_, actual) in delays.items()}


def comparator_clock_delay(text):
    """The delay from the clock pin to cclk, the clock passing the gate."""
    delays = end_delays(section(text, "comparator clock", None))
    if list(delays) != ["cclk"]:
        raise FlowError("the comparator clock report has no path from clk to cclk")
    return delays["cclk"][1]


def worst_control(delays):
    """The port with the longest clock-to-output delay, and that delay."""
    if not delays:
        raise FlowError("no control delays")
    port = max(delays, key=delays.get)
    return port, delays[port]


def cell_count(text):
    found = re.findall(r"^cells (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the timing log has no cell count")
    return int(found[0])


def worst_of_corners(figures):
    """The smallest figure over the corners, and its corner."""
    if not figures:
        raise FlowError("no corner was timed")
    corner = min(figures, key=figures.get)
    return corner, figures[corner]


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its final DRC report."""
    completed = log_text.rfind("[INFO DRT-0198] Complete detail routing.")
    if completed < 0:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log_text[:completed], flags=re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router's log counts {count} violations and its DRC report lists {listed}")
    return count


def run(command, log, cwd, env, minutes):
    """Run one tool with its output in a log, failing on a time-out or an exit status."""
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if status != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n{tail}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = folder / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    start = child_cpu_seconds()
    corner = os.environ.get("SIGNOFF_CORNER", "none")
    print(f"flow bench, sign-off corner {corner}, times slow and fast itself, run in {folder}", flush=True)

    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow at {flow_home}")
        if not shutil.which("openroad"):
            raise FlowError("openroad is not on the path")

        # run the whole flow afresh
        if work.exists():
            shutil.rmtree(work)
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, FLOW_HOME=str(flow_home))
        print("running the flow, synthesis to the final GDS", flush=True)
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}"], folder / "flow.log", folder, environment, FLOW_MINUTES)
        for name in ("6_final.odb", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")

        # read the router's result
        route_log = logs / "5_2_route.log"
        drc_report = reports / "5_route_drc.rpt"
        for path in (route_log, drc_report):
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        violations = route_violations(route_log.read_text(), drc_report.read_text())
        print(f"detailed routing left {violations} violations", flush=True)

        # time the routed block at each corner alone
        setup, hold, texts = {}, {}, {}
        for name, library in CORNER_LIBS.items():
            print(f"timing the routed block at the {name} corner", flush=True)
            timing_environment = dict(
                environment,
                SEQUENCER_CORNER=name,
                SEQUENCER_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / library),
                SEQUENCER_ODB=str(results / "6_final.odb"),
                SEQUENCER_SDC=str(ROOT / "flow" / "sar_logic.sdc"),
                SEQUENCER_RCX=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                SEQUENCER_SPEF=str(folder / f"sar_logic_{name}.spef"),
            )
            log = folder / f"timing_{name}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                log, folder, timing_environment, TIMING_MINUTES)
            text = log.read_text()
            errors = re.findall(r"^\[ERROR.*$|^Error:.*$", text, flags=re.MULTILINE)
            if errors:
                raise FlowError(f"{log}: {errors[0]}")
            setup[name], hold[name] = worst_slacks(text)
            texts[name] = text
            print(f"  {name}: setup slack {setup[name]:.4f} ns, hold slack {hold[name]:.4f} ns", flush=True)

        delays = control_delays(texts["slow"])
        port, control = worst_control(delays)
        print(f"slowest analog control at the slow corner: {port}, {control:.4f} ns after its edge", flush=True)
        clock_delay = comparator_clock_delay(texts["slow"])
        cells = cell_count(texts["slow"])
        setup_corner, setup_worst = worst_of_corners(setup)
        hold_corner, hold_worst = worst_of_corners(hold)
        print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner", flush=True)
    except (FlowError, OSError) as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    for name in CORNER_LIBS:
        print(f"setup_slack_{name}_ns = {setup[name]:.4f}")
        print(f"hold_slack_{name}_ns = {hold[name]:.4f}")
    print(f"route_violations = {violations}")
    print(f"control_delay_ns = {control:.4f}")
    print(f"cclk_delay_ns = {clock_delay:.4f}")
    print(f"cells = {cells}")
    # the flow and timing tools run as child processes
    print(f"cpu_s = {child_cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Corners, deck headers and ngspice runs for the converter benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LEAF_CELLS = ["bootstrap_switch", "switch_supply", "dac_half", "comparator", "vcm_buffer"]
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# passive corners that go with each process corner when run outside sign-off
PASSIVE_CORNER = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
DIODE_CORNER = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}

# The Icarus shim reports "time reversal" when ngspice rejects a time point
# that the sequencer has already passed. The sequencer then sees that input a
# fraction of a time step late, so it is counted, not failed.
SHIM_REVERSAL = r"^Error: time reversal \(.*\) in Icarus Shim VPI!$"

# transient counts that rusage prints, by the figure names of the benches
RUN_STATISTICS = {
    "time_points": "Transient timepoints",
    "accepted_points": "Accepted timepoints",
    "rejected_points": "Rejected timepoints",
    "iterations": "Transient iterations",
}
# ngspice times its analysis in CPU seconds of its own process
ANALYSIS_TIME = r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$"

FAILURE_PATTERNS = [
    r"^\s*Error(?!: time reversal \(.*\) in Icarus Shim VPI!$)",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"Transient solution failed",
    r"doAnalyses: TRAN",
    r"could not find a valid modelname",
    r"Unable to open input file",
]


class SimulationError(RuntimeError):
    """An ngspice run that failed or left an error in its log."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vrefp: float = 1.0
    header: str = ""
    netlist: str = ""
    seed: int = 0

    @property
    def signed_off(self):
        return bool(self.header)


def corner_from_environment(process="tt", vdd=1.2, temp=27.0, seed=0):
    """The sign-off corner when run by signoff, else the given one."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    if header:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vrefp=float(os.environ.get("SIGNOFF_VREFP", "1.0")),
            header=header,
            netlist=os.environ["SIGNOFF_NETLIST"],
            seed=int(os.environ.get("SIGNOFF_SEED") or 0),
        )
    if process not in PASSIVE_CORNER:
        raise ValueError(f"unknown process corner {process}")
    name = f"{process}_{vdd:g}v_{temp:g}c" + (f"_seed{seed}" if seed else "")
    return Corner(name=name, process=process, vdd=vdd, temp=temp, seed=seed)


def tool_environment():
    """The environment for tools that take TEMP or TMP as their temporary folder.

    A corner's temperature given as TEMP=105 can reach the environment, where
    iverilog would look for a folder named 105, so a value that names no
    folder is dropped.
    """
    environment = dict(os.environ)
    for name in ("TEMP", "TMP"):
        if name in environment and not os.path.isdir(environment[name]):
            del environment[name]
    return environment


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"
    if not root.is_dir():
        raise SimulationError(f"kit models not found under {root}")
    return root


def header_lines(corner, dac_netlist=None):
    """Model and cell lines that open every deck of this corner.

    Outside sign-off, dac_netlist names an extracted dac_half that stands in
    for its schematic.
    """
    if corner.signed_off:
        return [f".include {corner.header}", f".include {corner.netlist}"]

    models = kit_models() / "models"
    passive = PASSIVE_CORNER[corner.process]
    # a seed draws mismatch, as signoff does for its samples
    suffix = "_mismatch" if corner.seed else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{DIODE_CORNER[corner.process]}",
        f".option seed={corner.seed}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param vrefp={corner.vrefp:g}",
    ]
    lines += [f".include {ROOT}/spice/{cell}.spice" for cell in LEAF_CELLS]
    if dac_netlist:
        # the extraction is flat, so it replaces the schematic file whole
        lines[lines.index(f".include {ROOT}/spice/dac_half.spice")] = f".include {Path(dac_netlist).resolve()}"
    return lines


def write_spiceinit(folder):
    """Load the kit's compact models when signoff has not set them up."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return tool_environment()
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = tool_environment()
    environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_ngspice(deck, folder, separate_errors=False):
    """Run one deck in batch mode and fail on any error in its log.

    The run has no wall-clock limit of its own, because its time depends on
    the load of the machine. signoff bounds a bench with its minutes.

    With separate_errors, ngspice's messages on stderr go to a log of their
    own, because a note written there can land in the middle of a printed
    figure. Both logs are searched for errors, and the stdout log is returned.
    """
    folder = Path(folder)
    environment = write_spiceinit(folder)
    log = folder / (Path(deck).stem + ".log")
    messages = folder / (Path(deck).stem + ".messages.log")
    with open(log, "w") as handle, open(messages, "w") as errors:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder, stdout=handle, stderr=errors if separate_errors else subprocess.STDOUT,
            env=environment,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    for source, searched in ((log, text), (messages, messages.read_text(errors="replace"))):
        for pattern in FAILURE_PATTERNS:
            found = re.search(pattern, searched, flags=re.MULTILINE)
            if found:
                line = searched[found.start():].splitlines()[0]
                raise SimulationError(f"{line.strip()} (in {source})")
    return text


def shim_reversals(text):
    return len(re.findall(SHIM_REVERSAL, text, flags=re.MULTILINE))


def run_statistics(text):
    """The transient counts of a log that ran rusage, by figure name."""
    figures = {}
    for name, label in RUN_STATISTICS.items():
        found = re.search(rf"^{label} = (\d+)$", text, flags=re.MULTILINE)
        if found:
            figures[name] = int(found.group(1))
    return figures


def analysis_seconds(text):
    """The CPU time of the analyses of a log that ran rusage."""
    found = re.findall(ANALYSIS_TIME, text, flags=re.MULTILINE)
    if not found:
        raise SimulationError("the log holds no analysis time from rusage")
    return float(found[-1])


def sequencer_model(folder=None, root=ROOT):
    """The d_cosim model of the compiled sequencer, for a run in folder."""
    compiled = root / "build" / "rtl" / "sar_cosim.vvp"
    if not compiled.is_file():
        raise SimulationError(f"{compiled} is missing, run make rtl first")

    # ngspice lowercases the whole model line, quoted path included, so a
    # batch run names the sequencer from its own folder
    path = os.path.relpath(compiled, folder) if folder else str(compiled)
    if path != path.lower():
        raise SimulationError(f"{path} has capitals, which ngspice would lowercase; use a checkout path without them")
    return f'.model sar_sequencer d_cosim simulation="ivlng" sim_args=["{path}"] delay=0.7n'

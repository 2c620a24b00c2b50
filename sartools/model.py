"""Real-number converter model in Icarus, and its linearity and spectrum.

Example, the ideal model on a DC input and on the sine bench's instants:

    from sartools import model
    codes = model.run_model({}, {"dc": 0.1}, 4)
    codes = model.run_model(parameters, {"sine": (0.8, 2.34375e6, 0.0, 0.0)}, 32,
                            first_edge=converter.FIRST_EDGE, reset_release=converter.RESET_RELEASE)
"""

import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import converter
from .deck import tool_environment
from .sinefit import fit_sine

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "rtl" / "sar_logic.sv"]
CODES = 1024
GROUPS = ["m4", "m3", "m2", "m1", "m0", "l3", "l2", "l1", "l0", "d"]
UNITS = {"m4": 16, "m3": 8, "m2": 4, "m1": 2, "m0": 1, "l3": 8, "l2": 4, "l1": 2, "l0": 1, "d": 1}
BRIDGE_CODES = 8
ROLLOVERS = [16 * k + offset for k in range(1, 64) for offset in (-1, 0)]
RECORD = 1024
RECORD_CYCLES = 479
RECORD_AMPLITUDE = 0.8
TRANSITION_RESOLUTION = 2e-8


class ModelError(RuntimeError):
    """A model run that failed or a record that can't be measured."""


def ideal_weight(group):
    """Top-plate step per volt of one half's bottom plate, for ideal capacitors."""
    return UNITS[group] / (32 if group.startswith("m") else 512)


def lsb(vrefp=1.0):
    return 2 * vrefp / CODES


def parameter_text(parameters):
    lines = []
    for name, value in sorted(parameters.items()):
        if not isinstance(name, str) or not name or any(character.isspace() for character in name):
            raise ModelError(f"parameter name {name!r} is not one word")
        number = float(value)
        if not math.isfinite(number):
            raise ModelError(f"parameter {name} is {value!r}")
        lines.append(f"{name} {number!r}")
    return "\n".join(lines) + "\n"


def compile_model(folder):
    """Compile the model and its driver into folder, and return the image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the PATH")
    image = Path(folder).resolve() / "model_tb.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(path) for path in SOURCES],
        capture_output=True, text=True, env=tool_environment(),
    )
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_driver(folder, plusargs, parameters=None, parameter_file=None):
    """Run the compiled driver once and return the lines of its output file."""
    folder = Path(folder).resolve()
    image = folder / "model_tb.vvp"
    if not image.is_file():
        compile_model(folder)
    out = folder / "model_out.txt"
    out.unlink(missing_ok=True)
    arguments = [f"+out={out}"]
    if parameter_file is not None:
        arguments.append(f"+params={Path(parameter_file).resolve()}")
    elif parameters:
        path = folder / "model_parameters.txt"
        path.write_text(parameter_text(parameters))
        arguments.append(f"+params={path}")
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, cwd=folder,
                            env=tool_environment())
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"model run failed: {text.strip()[-800:]}")
    if not out.is_file():
        raise ModelError("model run wrote no output")
    return out.read_text().splitlines()


def input_plusargs(signal):
    """Plusargs of an input description: a number (DC volts), {"dc": v},
    {"sine": (amplitude, frequency_hz, phase_rad, start_s)} or {"ramp": (start_v, volts_per_s)}."""
    if isinstance(signal, (int, float)) and not isinstance(signal, bool):
        signal = {"dc": signal}
    if not isinstance(signal, dict) or len(signal) != 1:
        raise ModelError(f"input {signal!r} is not one of dc, sine or ramp")
    (kind, value), = signal.items()
    if kind == "dc":
        return {"dc": f"{float(value)!r}"}
    if kind == "sine" and len(value) == 4:
        amplitude, frequency, phase, start = (float(item) for item in value)
        return {"amplitude": repr(amplitude), "frequency": repr(frequency), "phase": repr(phase), "start": repr(start)}
    if kind == "ramp" and len(value) == 2:
        start, slope = (float(item) for item in value)
        return {"ramp_start": repr(start), "ramp_slope": repr(slope)}
    raise ModelError(f"input {signal!r} is not one of dc, sine or ramp")


def run_model(parameters, signal, conversions, noise=False, seed=1, first_edge=converter.FIRST_EDGE,
              reset_release=converter.RESET_RELEASE, period=converter.PERIOD, tm=0, ctrim=16, btrim=3,
              folder=None, detail=False):
    """Codes of consecutive conversions from the first after reset.

    With detail, returns a dict with the codes, each conversion's sampling
    instant and the input value there.
    """
    if not isinstance(conversions, int) or conversions < 1:
        raise ModelError(f"{conversions!r} conversions")
    plusargs = {
        "mode": "convert",
        "conversions": conversions,
        "first_edge": repr(float(first_edge)),
        "period": repr(float(period)),
        "reset_release": repr(float(reset_release)),
        "tm": int(tm),
        "ctrim": int(ctrim),
        "btrim": int(btrim),
        "noise": int(bool(noise)),
        "seed": int(seed),
    }
    plusargs.update(input_plusargs(signal))
    with tempfile.TemporaryDirectory() as scratch:
        lines = run_driver(folder or scratch, plusargs, parameters)
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != conversions or any(len(row) != 3 for row in rows):
        raise ModelError(f"model wrote {len(rows)} rows for {conversions} conversions")
    codes = np.array([int(row[0]) for row in rows])
    if detail:
        return {
            "codes": codes,
            "instants": np.array([float(row[1]) for row in rows]),
            "inputs": np.array([float(row[2]) for row in rows]),
        }
    return codes


def transition_levels(parameters, btrim=3, ctrim=16, folder=None, resolution=TRANSITION_RESOLUTION,
                      rollovers_only=False):
    """DC input at each transition into codes 1 to 1023, noise off, by bisection in the model.

    With rollovers_only, only the transitions into codes 1, 16k - 1 to 16k + 1
    and 1023 are found and the others are NaN.
    """
    plusargs = {"mode": "transitions", "btrim": int(btrim), "ctrim": int(ctrim), "noise": 0,
                "resolution": repr(float(resolution))}
    if rollovers_only:
        plusargs["rollovers"] = 1
    with tempfile.TemporaryDirectory() as scratch:
        lines = run_driver(folder or scratch, plusargs, parameters)
    return parse_transitions(lines)


def parse_transitions(lines):
    levels = np.full(CODES, np.nan)
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"transition line {line!r} is not 'code volts'")
        code, volts = int(words[0]), float(words[1])
        if not 1 <= code < CODES or not math.isfinite(volts):
            raise ModelError(f"transition line {line!r} is out of range")
        levels[code] = volts
    return levels


def linearity(levels):
    """DNL of codes 1 to 1022 and endpoint INL of transitions 1 to 1023, in LSB.

    levels[c] is the transition into code c (levels[0] unused). The LSB is
    the average code width between the first and last transitions, so a
    gain error of the DAC does not show. DNL and INL are NaN where undefined.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels[1:])):
        raise ModelError("need the transitions into every code from 1 to 1023")
    if np.any(np.diff(levels[1:]) < 0):
        raise ModelError("transition levels are not monotonic")
    width = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    if not width > 0:
        raise ModelError("the transitions span no range")
    dnl = np.full(CODES, np.nan)
    dnl[1:CODES - 1] = np.diff(levels[1:]) / width - 1
    inl = np.full(CODES, np.nan)
    inl[1:] = (levels[1:] - levels[1]) / width - np.arange(CODES - 1)
    return {"dnl": dnl, "inl": inl, "lsb_v": width}


def worst(values, codes=None):
    """Largest magnitude and its code, over the given codes or every defined one.

    A tie goes to the lower code.
    """
    values = np.asarray(values, dtype=float)
    if codes is None:
        codes = [code for code in range(values.size) if math.isfinite(values[code])]
    best_code, best = None, -1.0
    for code in codes:
        value = values[code]
        if not math.isfinite(value):
            raise ModelError(f"no value at code {code}")
        if abs(value) > best:
            best_code, best = code, abs(value)
    if best_code is None:
        raise ModelError("no value to take the worst of")
    return best, best_code


def rollover_dnl(dnl):
    """Worst |DNL| of codes 16k - 1 and 16k, k = 1 to 63, and its code."""
    return worst(dnl, ROLLOVERS)


def rollover_from_levels(levels):
    """Rollover DNL from the transitions around the rollovers and at both ends."""
    levels = np.asarray(levels, dtype=float)
    needed = sorted({1, CODES - 1} | {code + step for code in ROLLOVERS for step in (0, 1)})
    if levels.shape != (CODES,) or not all(math.isfinite(levels[code]) for code in needed):
        raise ModelError("need the transitions at both ends and around every rollover")
    width = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    if not width > 0:
        raise ModelError("the transitions span no range")
    dnl = np.full(CODES, np.nan)
    for code in ROLLOVERS:
        dnl[code] = (levels[code + 1] - levels[code]) / width - 1
    return rollover_dnl(dnl)


def best_bridge_code(rollover_by_code):
    """The bridge code of least rollover DNL; a tie goes to the lower code."""
    if len(rollover_by_code) != BRIDGE_CODES:
        raise ModelError(f"need the rollover DNL of all {BRIDGE_CODES} bridge codes")
    values = [float(rollover_by_code[code]) for code in range(BRIDGE_CODES)]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise ModelError(f"rollover DNL {values} holds a negative or missing value")
    return min(range(BRIDGE_CODES), key=lambda code: (values[code], code))


def record_frequency(cycles=RECORD_CYCLES, points=RECORD, conversion=converter.CONVERSION):
    return cycles / (points * conversion)


def sine_record(parameters, noise=True, seed=1, btrim=3, ctrim=16, amplitude=RECORD_AMPLITUDE,
                cycles=RECORD_CYCLES, points=RECORD, folder=None):
    """A coherent record near Nyquist and its fit."""
    frequency = record_frequency(cycles, points)
    codes = run_model(parameters, {"sine": (amplitude, frequency, 0.3, 0.0)}, points, noise=noise, seed=seed,
                      btrim=btrim, ctrim=ctrim, folder=folder)
    return codes, fit_sine(codes, cycles)


def spectrum(codes):
    """Power of each bin in dB against a full-scale sine, the record unwindowed."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ModelError("need a flat record of at least 8 codes")
    magnitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    full_scale = CODES / 2
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(magnitude, 1e-20) / full_scale)

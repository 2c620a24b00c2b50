"""Datasheet from a sign-off run and the model's records."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from .deck import ROOT

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CONFIGS = ["signoff/arobridgesar.limits.toml", "signoff/arobridgesar.toml", "signoff/dac_half.limits.toml"]
TEMPLATE = ROOT / "doc" / "datasheet.in.md"

# what each bench simulates
SOURCES = {
    "sine": "transistors, extracted DAC",
    "zero": "transistors, extracted DAC",
    "trim": "transistors, extracted DAC",
    "bridge": "transistors, extracted DAC",
    "dac_settling": "extracted DAC halves",
    "model": "model, extracted DAC weights",
    "logic": "model",
    "flow": "routed sequencer",
}
SCHEMATIC = "schematic"
# figures of the sine bench that set the model against the transistors
MODEL_AGAINST_TRANSISTORS = ("sine.enob_model", "sine.enob_delta_bits", "sine.codes_differing")


class DatasheetError(RuntimeError):
    """A run or record that the datasheet can't be made from."""


def row_figures(root=ROOT):
    """Row name to figure, from the sign-off configurations."""
    figures = {}
    for name in CONFIGS:
        path = root / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            figures[spec["name"]] = (spec["figure"], spec.get("about", spec["name"]), spec)
    return figures


def read_values(path):
    """Rows of a values.csv: {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            values[line["row"]].append((line["where"], value, line["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}"


def performance_table(values, figures):
    """One line a row, a column a corner, mismatch samples as their range."""
    lines = [
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Samples at tt | From |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for row, (figure, about, spec) in figures.items():
        if row not in values:
            continue
        by_corner, samples = {}, []
        for where, value, unit in values[row]:
            if " sample " in where:
                samples.append(value)
            else:
                by_corner[where] = value
        cells = [number(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
        spread = f"{number(min(samples))} to {number(max(samples))} ({len(samples)})" if samples else ""
        bench = figure.split(".")[0]
        source = SOURCES.get(bench, SCHEMATIC)
        if figure in MODEL_AGAINST_TRANSISTORS:
            source = "model against transistors, extracted DAC"
        stretch = " (stretch)" if spec.get("stretch") and "stretch" not in about else ""
        lines.append(f"| {about}{stretch} | {limit_text(spec)} | {values[row][0][2]} | "
                     + " | ".join(cells) + f" | {spread} | {source} |")
    return "\n".join(lines)


def read_codes(log):
    """The record of a sine run's log."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = re.findall(r"^codes: ([\d ]+)$", log.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{log} holds {len(found)} code records, expected one")
    return np.array([int(code) for code in found[0].split()])


def spectrum_db(codes):
    """Power of each bin against a full-scale sine, DC dropped."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise DatasheetError("a spectrum needs a flat record of at least 8 codes")
    magnitude = np.abs(np.fft.rfft(codes - codes.mean())) / (codes.size / 2)
    full_scale = 512.0
    with np.errstate(divide="ignore"):
        power = 20 * np.log10(np.maximum(magnitude, 1e-12) / full_scale)
    return np.arange(magnitude.size)[1:], power[1:]


def read_trim(run):
    """Offset before and after trim of every seed of the trim bench."""
    pairs = []
    logs = Path(run, "spec", "trim").glob("*/command.log")
    for log in sorted(logs, key=lambda path: [int(part) if part.isdigit() else part
                                              for part in re.split(r"(\d+)", path.parent.name)]):
        text = log.read_text()
        before = re.findall(r"^offset_before_mv = (\S+)$", text, flags=re.MULTILINE)
        after = re.findall(r"^offset_after_signed_mv = (\S+)$", text, flags=re.MULTILINE)
        if len(before) != 1 or len(after) != 1:
            raise DatasheetError(f"{log} has no single offset before and after trim")
        pairs.append((float(before[0]), float(after[0])))
    if not pairs:
        raise DatasheetError(f"no trim runs under {run}")
    return np.array(pairs)


def read_table(path, columns):
    """Named columns of a whitespace or comma table with a header line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if path.suffix == ".csv":
        lines = [[cell.strip() for cell in line] for line in csv.reader(rows)]
    else:
        lines = [line.split() for line in rows]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) if word else math.nan for word in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(header):
        raise DatasheetError(f"{path} has ragged or empty rows")
    return {name: data[:, header.index(name)] for name in columns}


def plot_all(run, model, plots):
    """Write the datasheet's plots and return their file names."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots.mkdir(parents=True, exist_ok=True)
    written = {}

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(plots / name, dpi=90)
        plt.close(figure)
        written[name] = plots / name
        print(f"  wrote {plots / name}")

    # transistor spectrum at tt
    bins, power = spectrum_db(read_codes(Path(run, "spec", "sine", "tt", "command.log")))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.stem(bins, power, bottom=-100, basefmt=" ")
    axis.set(xlabel="bin (32 conversions, 15 cycles)", ylabel="dBFS", ylim=(-100, 0),
             title="Transistors with the extracted DAC, tt")
    save(figure, "spectrum_transistors_tt.png")

    # model spectrum and linearity at tt
    spectrum = read_table(Path(model, "spectrum.csv"), ["bin", "power_dbfs"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(spectrum["bin"], spectrum["power_dbfs"], linewidth=0.7)
    axis.set(xlabel="bin (1024 conversions)", ylabel="dBFS", ylim=(-120, 0),
             title="Model with noise, tt")
    save(figure, "spectrum_model_tt.png")

    linearity = read_table(Path(model, "dnl_inl.csv"), ["code", "dnl_lsb", "inl_lsb"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(linearity["code"], linearity["dnl_lsb"], linewidth=0.6)
    upper.set(ylabel="DNL (LSB)", title="Model, extracted DAC weights, committed bridge code, tt")
    lower.plot(linearity["code"], linearity["inl_lsb"], linewidth=0.6)
    lower.set(xlabel="code", ylabel="INL (LSB)")
    save(figure, "linearity_model_tt.png")

    # offset before and after trim over the seeds
    trim = read_trim(run)
    figure, axis = plt.subplots(figsize=(6, 3))
    seeds = np.arange(1, len(trim) + 1)
    axis.plot(seeds, trim[:, 0], "o", label="before trim")
    axis.plot(seeds, trim[:, 1], "s", label="after trim")
    axis.axhline(1.95, color="grey", linewidth=0.5)
    axis.axhline(-1.95, color="grey", linewidth=0.5)
    axis.set(xlabel="mismatch seed", ylabel="offset (mV)", title="Comparator offset, extracted DAC, tt")
    axis.legend()
    save(figure, "trim_offset_tt.png")

    # VCM loop gain and phase margin
    loop = read_table(Path(run, "spec", "vcm", "tt", "vcm_loop.dat"),
                      ["frequency", "gain_sample", "margin_sample", "gain_convert", "margin_convert"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for load in ["sample", "convert"]:
        upper.semilogx(loop["frequency"], loop[f"gain_{load}"], label=f"{load} load")
        lower.semilogx(loop["frequency"], loop[f"margin_{load}"] - 180, label=f"{load} load")
    upper.set(ylabel="loop gain (dB)", title="VCM buffer loop, schematic, tt")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.legend()
    lower.set(xlabel="Hz", ylabel="phase (deg)")
    save(figure, "vcm_loop_tt.png")
    return written


def fill(template, fields):
    """Put the fields into the template's @NAME@ markers, every one of them."""
    text = template
    for name, value in fields.items():
        marker = f"@{name}@"
        if marker not in text:
            raise DatasheetError(f"the template has no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise DatasheetError(f"the template still holds {', '.join(left)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/arobridgesar", help="folder of a signoff run of the converter")
    parser.add_argument("--drawn", default="build/signoff/dac_half", help="folder of a signoff run of dac_half")
    parser.add_argument("--model", help="model records at tt (default: the run's model bench at tt)")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args(argv)

    try:
        model_records = arguments.model or Path(arguments.run, "spec", "model", "tt")
        print(f"datasheet from {arguments.run} and {model_records}")
        figures = row_figures()
        values = read_values(Path(arguments.run, "spec", "values.csv"))
        drawn = read_values(Path(arguments.drawn, "spec", "values.csv"))
        values.update(drawn)
        plots = plot_all(arguments.run, model_records, ROOT / arguments.plots)
        text = fill(TEMPLATE.read_text(), {
            "RUN": arguments.name,
            "PERFORMANCE": performance_table(values, figures),
        })
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1

    header = ("<!-- Generated by `make datasheet` (sartools/datasheet.py) from doc/datasheet.in.md, "
              f"the sign-off run named below and the model records. Do not edit by hand. -->\n")
    Path(ROOT / arguments.out).write_text(header + text)
    print(f"wrote {arguments.out} with {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())

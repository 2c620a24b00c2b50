"""Model bench: block runs at one corner, then the model's long records."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import model
from .deck import ROOT, SimulationError, corner_from_environment
from .extracted_caps import NetlistError, read_capacitors, read_plates, summarise
from .model_blocks import GROUPS, BlockError, run_blocks
from .sinefit import RecordError
from .trim import TrimError, committed_bridge_code

BRIDGE_CODE_FILE = ROOT / "trim" / "bridge_code.txt"
EXTRACTED_DAC = ROOT / "build" / "extracted" / "dac_half.spice"
NOISE_SEED = 1


class BridgeCodeError(ValueError):
    """A committed bridge code that is missing or can't be read."""


def read_bridge_code(path=BRIDGE_CODE_FILE):
    """The committed bridge code: comment lines, then one line 'btrim = N'."""
    try:
        return committed_bridge_code(path)
    except TrimError as error:
        raise BridgeCodeError(str(error)) from error


def dac_parasitics(netlist):
    """Cp,L and the LSB-node coupling to the top plate, in fF, from an extracted netlist."""
    try:
        text = Path(netlist).read_text()
        capacitors = read_capacitors(text, "dac_half")
        if not capacitors:
            raise NetlistError(f"dac_half in {netlist} has no parasitic capacitors, it is not extracted")
        return summarise(capacitors, read_plates(text, "dac_half", "lsb"))
    except OSError as error:
        raise NetlistError(f"can't read {netlist}: {error}") from error


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def write_records(folder, levels, linear, codes, fit, spectrum, blocks, parameters, corner, btrim, dac_kind):
    """Long records of the model: DNL and INL by code, the spectrum, the weights and parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    origin = (f"# Written by python3 -m sartools.model_bench at {corner.name} ({corner.process}, {corner.vdd:g} V, "
              f"{corner.temp:g} C), model with {dac_kind} DAC weights, bridge code {btrim}.\n")

    lines = [origin, "code,transition_v,dnl_lsb,inl_lsb\n"]
    for code in range(model.CODES):
        cells = [levels[code], linear["dnl"][code], linear["inl"][code]]
        lines.append(f"{code}," + ",".join("" if np.isnan(value) else f"{value:.6g}" for value in cells) + "\n")
    (folder / "dnl_inl.csv").write_text("".join(lines))

    frequency = np.arange(spectrum.size) / (codes.size * model.converter.CONVERSION)
    lines = [origin, f"# 1024-point coherent record with noise, {model.RECORD_CYCLES} cycles, "
             f"{model.RECORD_AMPLITUDE:g} V peak differential, no window; dB against a full-scale sine.\n",
             "bin,frequency_hz,power_dbfs\n"]
    lines += [f"{index},{frequency[index]:.6g},{spectrum[index]:.3f}\n" for index in range(spectrum.size)]
    (folder / "spectrum.csv").write_text("".join(lines))
    (folder / "sine_codes.txt").write_text(origin + "\n".join(str(code) for code in codes) + "\n")

    lines = [origin, "# weights in LSB of 1.953 mV: top-plate step per volt on one half's bottom plate times 512\n",
             "btrim," + ",".join(GROUPS) + ",c_top_ff\n"]
    for code in range(model.BRIDGE_CODES):
        weights = blocks.weights_lsb(code)
        lines.append(f"{code}," + ",".join(f"{weights[group]:.4f}" for group in GROUPS)
                     + f",{blocks.c_top[code] * 1e15:.2f}\n")
    (folder / "weights.csv").write_text("".join(lines))
    (folder / "model_parameters.txt").write_text(origin + model.parameter_text(parameters))
    print(f"records written to {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--btrim", type=int, choices=range(8),
                        help="bridge code in place of the committed one, for runs by hand")
    parser.add_argument("--dac-netlist", help="an extracted dac_half to simulate outside sign-off")
    parser.add_argument("--records", help="folder for the long records (default: the run folder)")
    arguments = parser.parse_args(argv)

    corner = corner_from_environment(arguments.process, arguments.vdd, arguments.temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model bench at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, run in {folder}", flush=True)

    # take the bridge code
    if arguments.btrim is not None:
        btrim = arguments.btrim
        print(f"bridge code {btrim} given by hand")
    else:
        try:
            btrim = read_bridge_code()
        except BridgeCodeError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 2
        print(f"bridge code {btrim} from {BRIDGE_CODE_FILE.relative_to(ROOT)}")

    # read the extracted parasitics
    if corner.signed_off:
        netlist, dac_netlist = corner.netlist, None
    else:
        netlist = arguments.dac_netlist or EXTRACTED_DAC
        dac_netlist = arguments.dac_netlist
    try:
        parasitics = dac_parasitics(netlist)
    except NetlistError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    if corner.signed_off:
        dac_kind = "extracted" if read_capacitors(Path(netlist).read_text(), "dac_half") else "schematic"
    else:
        dac_kind = "extracted" if dac_netlist else "schematic"
    print(f"DAC weights from the {dac_kind} dac_half", flush=True)

    # run the blocks, then the model
    started = time.time()
    cpu_before = child_cpu()
    try:
        blocks = run_blocks(corner, folder, dac_netlist=dac_netlist)
        ngspice_cpu = child_cpu() - cpu_before
        parameters = blocks.model_parameters()

        print("model runs ...", flush=True)
        work = folder / "model"
        work.mkdir(exist_ok=True)
        model.compile_model(work)
        rollover = {}
        for code in range(model.BRIDGE_CODES):
            levels = model.transition_levels(parameters, btrim=code, folder=work, rollovers_only=True)
            rollover[code], _ = model.rollover_from_levels(levels)
        best = model.best_bridge_code(rollover)

        levels = model.transition_levels(parameters, btrim=btrim, folder=work)
        linear = model.linearity(levels)
        rollover_value, rollover_code = model.rollover_dnl(linear["dnl"])
        dnl_value, dnl_code = model.worst(linear["dnl"])
        inl_value, inl_code = model.worst(linear["inl"])

        codes, fit = model.sine_record(parameters, noise=True, seed=NOISE_SEED, btrim=btrim, folder=work)
        _, quiet = model.sine_record(parameters, noise=False, btrim=btrim, folder=work)
        spectrum = model.spectrum(codes)
    except (SimulationError, BlockError, model.ModelError, RecordError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    model_cpu = child_cpu() - cpu_before - ngspice_cpu

    records = Path(arguments.records) if arguments.records else folder
    write_records(records, levels, linear, codes, fit, spectrum, blocks, parameters, corner, btrim, dac_kind)

    # print the weights
    print(f"weights in LSB ({dac_kind} DAC), bridge error m0 - (l3 + l2 + l1 + l0 + d):")
    print("btrim " + " ".join(f"{group:>8s}" for group in GROUPS) + "   bridge_error")
    for code in range(model.BRIDGE_CODES):
        weights = blocks.weights_lsb(code)
        error = weights["m0"] - sum(weights[group] for group in ("l3", "l2", "l1", "l0", "d"))
        print(f"{code:5d} " + " ".join(f"{weights[group]:8.3f}" for group in GROUPS) + f"   {error:+8.3f}")
    print(f"ngspice CPU by run: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in blocks.cpu_s.items()))
    print(f"wall time {time.time() - started:.0f} s")
    print("The model's noise is an estimate: the comparator's from .noise, plus kT/C of the sampled top plates.")

    # print the figures
    print(f"rollover_dnl_lsb = {rollover_value:.4f}")
    print(f"rollover_worst_code = {rollover_code}")
    print(f"btrim_committed = {btrim}")
    print(f"btrim_best = {best}")
    for code in range(model.BRIDGE_CODES):
        print(f"rollover_dnl_lsb_b{code} = {rollover[code]:.4f}")
    print(f"dnl_lsb = {dnl_value:.4f}")
    print(f"dnl_worst_code = {dnl_code}")
    print(f"inl_lsb = {inl_value:.4f}")
    print(f"inl_worst_code = {inl_code}")
    print(f"sndr_noise_db = {fit['sinad_db']:.3f}")
    print(f"enob_noise = {fit['enob']:.4f}")
    print(f"sfdr_noise_db = {fit['sfdr_db']:.3f}")
    print(f"sndr_noise_off_db = {quiet['sinad_db']:.3f}")
    print(f"cp_lsb_ff = {parasitics['cp_lsb_ff']:.3f}")
    print(f"c_bridge_coupling_ff = {parasitics['coupling_ff']:.3f}")
    print(f"c_top_ff = {blocks.c_top[btrim] * 1e15:.2f}")
    print(f"cmp_trip_mv = {blocks.trip['trip_v'] * 1e3:.4f}")
    print(f"cmp_trip_code = {blocks.trip['trip_code']}")
    print(f"cmp_trim_step_lsb = {blocks.trip['trim_step_v'] / model.lsb(corner.vrefp):.4f}")
    print(f"cmp_noise_uv_rms = {blocks.noise['noise_v_rms'] * 1e6:.2f}")
    print(f"cmp_noise_bandwidth_mhz = {blocks.noise['bandwidth_hz'] / 1e6:.1f}")
    print(f"ktc_uv_rms = {blocks.ktc_v_rms * 1e6:.2f}")
    print(f"sample_gain = {blocks.switch['gain']:.6f}")
    print(f"sample_delay_ps = {blocks.switch['delay_s'] * 1e12:.2f}")
    print(f"sample_k3 = {blocks.switch['k3']:.4g}")
    print(f"sample_hd3_db = {blocks.switch['hd3_db']:.2f}")
    print(f"cpu_ngspice_s = {ngspice_cpu:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_s = {ngspice_cpu + model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

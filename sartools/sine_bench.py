"""Sine bench: 32 coherent conversions of the whole converter on transistors."""

import argparse
import os
import sys
from pathlib import Path

from . import converter
from .deck import ROOT, SimulationError, corner_from_environment, run_ngspice, run_statistics, shim_reversals
from .model import ModelError, run_model
from .model_blocks import BlockError, run_blocks
from .sinefit import RecordError, fit_sine
from .trim import TrimError, committed_bridge_code
from .waves import WaveError, mean_power, read_codes, read_table, sampled_deviation

RECORD = 32
CYCLES_IN_RECORD = 15
# the first conversions after the supply ramp wait for VCM to settle
WARM_UP = 2
INPUT_HZ = CYCLES_IN_RECORD / RECORD / converter.CONVERSION
PEAK_PER_SIDE = 0.4
COMMON_MODE = 0.5
BRIDGE_CODE_FILE = ROOT / "trim" / "bridge_code.txt"
# codes that differ by more than this between model and transistors are counted
CODE_TOLERANCE = 1


def sine_deck(corner, ctrim, btrim, folder=None, reltol=None, dac_netlist=None, largest_step=None, xtrtol=None):
    vinp = f"sin({COMMON_MODE} {PEAK_PER_SIDE} {INPUT_HZ:.8g})"
    vinn = f"sin({COMMON_MODE} {-PEAK_PER_SIDE} {INPUT_HZ:.8g})"
    lines = converter.converter_lines(corner, vinp, vinn, ctrim=ctrim, btrim=btrim, folder=folder,
                                      dac_netlist=dac_netlist)
    if xtrtol:
        lines.append(f".options xtrtol={xtrtol}")
    if reltol:
        lines.append(f".options reltol={reltol:g}")

    stop = converter.conversion_start(WARM_UP + RECORD) + 3e-9
    saved = ["v(valid)"] + [f"v({bit})" for bit in converter.DATA_BITS]
    saved += ["v(smp)", "v(xadc.vcm)", "v(xadc.topp)", "v(xadc.topn)", "i(vdd)", "i(vref)"]
    lines += [
        f".tran 1n {stop:.6g} 0 {largest_step:g} uic" if largest_step else f".tran 1n {stop:.6g} uic",
        "",
        ".control",
        "save " + " ".join(saved),
    ]
    lines += [
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata sine.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(table, corner):
    bits = [f"v({bit})" for bit in converter.DATA_BITS]
    codes, ends = read_codes(table, bits, "v(valid)", corner.vdd)
    if codes.size < WARM_UP + RECORD:
        raise WaveError(f"{codes.size} codes delivered, {WARM_UP + RECORD} expected")
    record = codes[WARM_UP:WARM_UP + RECORD]
    fit = fit_sine(record, CYCLES_IN_RECORD)

    start = converter.conversion_start(WARM_UP)
    stop = converter.conversion_start(WARM_UP + RECORD)
    power = mean_power(table, {"i(vdd)": corner.vdd, "i(vref)": corner.vrefp}, start, stop)
    vcm_error, vcm_mean, _ = sampled_deviation(table, "v(xadc.vcm)", "v(smp)", corner.vdd, start, stop)
    return record, fit, power, vcm_error, vcm_mean


def model_record(corner, folder, ctrim, btrim, dac_netlist=None):
    """The model's record of the same sine, noise off, from block runs at this corner.

    The model samples the bench's differential source sine at its own sampling
    instants, so the sampling error is the switch run's and not the
    transistor run's.
    """
    # the record needs the DAC weights at the held bridge code alone
    blocks = run_blocks(corner, folder / "blocks", ctrim=ctrim, dac_netlist=dac_netlist, codes=(btrim,))
    parameters = blocks.model_parameters()
    sine = {"sine": (2 * PEAK_PER_SIDE, INPUT_HZ, 0.0, 0.0)}
    codes = run_model(parameters, sine, WARM_UP + RECORD, noise=False, ctrim=ctrim, btrim=btrim,
                      first_edge=converter.FIRST_EDGE, reset_release=converter.RESET_RELEASE,
                      period=converter.PERIOD)
    return codes[WARM_UP:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--ctrim", type=int, default=16)
    parser.add_argument("--btrim", type=int, help="bridge code in place of the committed one")
    parser.add_argument("--reltol", type=float, help="reltol of the transistor run, for a reference run")
    parser.add_argument("--dac-netlist", help="an extracted dac_half to simulate outside sign-off")
    parser.add_argument("--largest-step", type=float, help="largest time step in seconds, for a reference run")
    parser.add_argument("--xtrtol", type=int, help="truncation tolerance with the sequencer in the circuit")
    arguments = parser.parse_args(argv)

    corner = corner_from_environment(arguments.process, arguments.vdd, arguments.temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sim" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"sine bench at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, run in {folder}")

    try:
        btrim = arguments.btrim if arguments.btrim is not None else committed_bridge_code(BRIDGE_CODE_FILE)
    except TrimError as error:
        print(f"sine bench failed: {error}", file=sys.stderr)
        return 1
    print(f"bridge code {btrim}" + (" given by hand" if arguments.btrim is not None else ", the committed one"))
    if corner.signed_off:
        dac_netlist = None
        print(f"DAC halves from the sign-off netlist {corner.netlist}")
    elif arguments.dac_netlist:
        dac_netlist = Path(arguments.dac_netlist).resolve()
        if not dac_netlist.is_file():
            print(f"sine bench failed: no extracted DAC at {dac_netlist}", file=sys.stderr)
            return 1
        print(f"DAC halves extracted, from {dac_netlist}")
    else:
        dac_netlist = None
        print("DAC halves from the dac_half schematic")

    deck = folder / "sine.sp"
    deck.write_text(sine_deck(corner, arguments.ctrim, btrim, folder, arguments.reltol, dac_netlist,
                              arguments.largest_step, arguments.xtrtol))
    try:
        log = run_ngspice(deck, folder)
        table = read_table(folder / "sine.dat")
        record, fit, power, vcm_error, vcm_mean = measure(table, corner)
    except (SimulationError, WaveError, RecordError) as error:
        print(f"sine bench failed: {error}", file=sys.stderr)
        return 1

    # ngspice runs as a child, so its CPU time is the children's share
    cpu = os.times()
    transistor_cpu = cpu.children_user + cpu.children_system
    print("codes: " + " ".join(str(code) for code in record), flush=True)

    # run the blocks and the model on the same sine
    print("model of the same record ...", flush=True)
    try:
        model_codes = model_record(corner, folder, arguments.ctrim, btrim, dac_netlist)
        model_fit = fit_sine(model_codes, CYCLES_IN_RECORD)
    except (SimulationError, BlockError, ModelError, WaveError, RecordError) as error:
        print(f"sine bench failed in the model: {error}", file=sys.stderr)
        return 1
    differing = int(sum(abs(int(a) - int(b)) > CODE_TOLERANCE for a, b in zip(model_codes, record)))
    print("model codes: " + " ".join(str(code) for code in model_codes))
    cpu = os.times()
    print(f"enob = {fit['enob']:.4f}")
    print(f"sndr_db = {fit['sinad_db']:.3f}")
    print(f"sfdr_db = {fit['sfdr_db']:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"vcm_sample_error_mv = {abs(vcm_error) * 1e3:.3f}")
    print(f"vcm_mean_v = {vcm_mean:.4f}")
    print(f"amplitude_lsb = {fit['amplitude']:.3f}")
    print(f"enob_model = {model_fit['enob']:.4f}")
    print(f"enob_delta_bits = {abs(model_fit['enob'] - fit['enob']):.4f}")
    print(f"enob_delta_signed_bits = {model_fit['enob'] - fit['enob']:.4f}")
    print(f"codes_differing = {differing}")
    print(f"cpu_s = {transistor_cpu:.1f}")
    print(f"model_cpu_s = {cpu.children_user + cpu.children_system - transistor_cpu:.1f}")
    print(f"cosim_reversals = {shim_reversals(log)}")
    for name, count in run_statistics(log).items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

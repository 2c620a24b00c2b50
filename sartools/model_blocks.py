"""Block runs that give the converter model its parameters."""

import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import converter
from .deck import ROOT, SimulationError, header_lines, run_ngspice
from .waves import WaveError, column, read_table

BOLTZMANN = 1.380649e-23
GROUPS = ["m4", "m3", "m2", "m1", "m0", "l3", "l2", "l1", "l0", "d"]
BRIDGE_CODES = 8
CTRIM_IN_USE = 16
AC_HZ = 1e6

# the sine bench's input
INPUT_HZ = 15 / 32 / converter.CONVERSION
PEAK_PER_SIDE = 0.4
COMMON_MODE = 0.5

# The sequencer harness puts smp's 100 ps edge 20 ps + 0.7 ns + 0.8 ns after
# the clock edge, so its middle is 1.57 ns late.
HARNESS_DELAY = 1.57e-9
EDGE = 100e-12
SWITCH_FRAMES = range(1, 9)
HELD_AFTER_EDGE = 6e-9

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class BlockError(RuntimeError):
    """A block run whose log or table lacks a figure."""


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = {NUMBER}\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"the log holds {len(found)} lines '{name} = number', expected one")
    value = float(found[0])
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def bits_of(code, width):
    return [code >> bit & 1 for bit in range(width - 1, -1, -1)]


def block_header(corner, dac_netlist=None):
    """Deck header; outside sign-off an extracted dac_half may stand in for the schematic."""
    return header_lines(corner, None if corner.signed_off else dac_netlist)


def pins(names, levels):
    return [f"v{name} {name} 0 dc {level:g}" for name, level in zip(names, levels)]


# DAC weights

def dac_deck(corner, ctrim=CTRIM_IN_USE, dac_netlist=None, codes=tuple(range(BRIDGE_CODES))):
    """AC steps of the top-plate difference per volt on each group's bottom plates, at every bridge code.

    Both DAC halves sit on the comparator as in the converter. Each group in
    turn is switched to the reference of its half, the P half's carrying
    +1 V of AC drive and the N half's -1 V, while the others stay parked at
    VCM, so the weight is half the AC difference of the top plates. The
    comparator's input capacitance between the plates then counts as it does
    in a conversion. Each top plate carries an off input switch on the
    switch supply and floats but for 1 Gohm to VCM that sets its operating
    point. A last run drives 1 A into the P top plate for its capacitance. A
    plate moved to ground steps by the same weight, because the capacitors are
    linear.
    """
    vdd = corner.vdd
    park = [f"park_{group}" for group in GROUPS]
    up = [f"up_{group}" for group in GROUPS]
    lines = [f"DAC weights at {corner.name}"]
    lines += block_header(corner, dac_netlist)
    lines += [
        "",
        "* supplies, VCM, and the references that carry the AC drive",
        f"vdd vdd 0 dc {vdd:g}",
        f"vref_p vrefp_p 0 dc {corner.vrefp:g} ac 0",
        f"vref_n vrefp_n 0 dc {corner.vrefp:g} ac 0 180",
        f"vref_switch vrefp_switch 0 dc {corner.vrefp:g}",
        f"vcm vcm 0 dc {corner.vrefp / 2:g}",
        "",
        "* every group parked, LSB nodes and top plates released",
    ]
    lines += pins(park, [vdd] * len(GROUPS))
    lines += pins(up, [0] * len(GROUPS))
    lines += pins(["lrst", "shrt", "btrim2", "btrim1", "btrim0"], [0] * 5)
    park_ports = " ".join(park)
    up_ports = " ".join(up)
    for side in ("p", "n"):
        lines += [
            f"xdac_{side} top_{side} lsb_{side} {park_ports}",
            f"+ {up_ports} lrst shrt btrim2 btrim1 btrim0 vrefp_{side} vcm vdd 0 dac_half",
            f"rtop_{side} top_{side} vcm 1g",
            f"rlsb_{side} lsb_{side} vcm 1g",
        ]
    lines += [
        "itop 0 top_p dc 0 ac 0",
        "",
        "* comparator across the top plates with its clock low",
        "vclk clk 0 dc 0",
    ]
    lines += pins([f"ctrim{bit}" for bit in range(4, -1, -1)], [vdd * bit for bit in bits_of(ctrim, 5)])
    lines += [
        "xcmp top_p top_n clk ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 outp outn vdd 0 comparator",
        "",
        "* input switches off, on their supply, fed by the bench's source",
        "vsmp smp 0 dc 0",
        "xsupply vrefp_switch vdd vsw 0 switch_supply",
    ]
    for side in ("p", "n"):
        lines += [
            f"vin_{side} in_source_{side} 0 dc {COMMON_MODE:g}",
            f"rin_{side} in_source_{side} pin_{side} 50",
            f"xcpin_{side} pin_{side} 0 cap_cmim w=57.74u l=57.74u",
            f"xswitch_{side} pin_{side} top_{side} smp vsw 0 bootstrap_switch",
        ]
    lines += ["", ".control"]
    for code in codes:
        lines.append(f"* bridge code {code}")
        for bit, level in zip((2, 1, 0), bits_of(code, 3)):
            lines.append(f"alter vbtrim{bit} dc = {vdd * level:g}")
        lines += ["alter vref_p acmag = 1", "alter vref_n acmag = 1"]
        for group in GROUPS:
            lines += [
                f"alter vpark_{group} dc = 0",
                f"alter vup_{group} dc = {vdd:g}",
                f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                "let weight = real(v(top_p) - v(top_n)) / 2",
                f"echo \"weight_{group}_b{code} = $&weight\"",
                "destroy all",
                f"alter vpark_{group} dc = {vdd:g}",
                f"alter vup_{group} dc = 0",
            ]
        lines += [
            "alter vref_p acmag = 0",
            "alter vref_n acmag = 0",
            "alter itop acmag = 1",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"let capacitance = -1 / (2 * pi * {AC_HZ:g} * imag(v(top_p)))",
            f"echo \"c_top_b{code} = $&capacitance\"",
            "destroy all",
            "alter itop acmag = 0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dac(log, codes=tuple(range(BRIDGE_CODES))):
    weights = {}
    for code in codes:
        for group in GROUPS:
            value = figure(log, f"weight_{group}_b{code}")
            if not 0 < value < 1:
                raise BlockError(f"weight of {group} at bridge code {code} is {value}, outside 0 to 1")
            weights[group, code] = value
    top = {code: figure(log, f"c_top_b{code}") for code in codes}
    if not all(100e-15 < value < 10e-12 for value in top.values()):
        raise BlockError(f"top-plate capacitance {top} is implausible")
    return weights, top


# comparator trip point and noise

def comparator_trip_deck(corner, ctrim=CTRIM_IN_USE):
    """Trip point at the code in use and at both ends of the trim, as comparator_trim does."""
    vdd = corner.vdd
    lines = [f"comparator trip point at {corner.name}"]
    lines += header_lines(corner)
    lines += [
        f".param cm={COMMON_MODE:g} vtest=0 bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 tramp=300p",
        "* tighten chgtol, as the comparator decks do",
        ".options method=gear reltol=1e-4 chgtol=1e-16",
        f"vsup vdd 0 pwl(0 0 {{tramp}} {vdd:g})",
        "vclk clksrc 0 pulse(0 {vdd} 6n 100p 100p 7.59n 15.385n)".replace("{vdd}", f"{vdd:g}"),
        "rclk clksrc clk 1k",
        "vinp srcp 0 pwl(0 0 {tramp} {cm+vtest/2})",
        "vinn srcn 0 pwl(0 0 {tramp} {cm-vtest/2})",
        "rinp srcp inp 1k",
        "rinn srcn inn 1k",
        "xplatep inp 0 cap_cmim w=23.04u l=23.04u",
        "xplaten inn 0 cap_cmim w=23.04u l=23.04u",
    ]
    for bit in range(4, -1, -1):
        lines += [
            f"vtrim{bit} trimsrc{bit} 0 pwl(0 0 {{tramp}} {{{vdd:g}*bit{bit}}})",
            f"rtrim{bit} trimsrc{bit} trim{bit} 1k",
        ]
    lines += [
        "xdut inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 comparator",
        "cloadp outp 0 5f",
        "cloadn outn 0 5f",
        "",
        ".control",
        "save v(outp) v(outn)",
    ]
    for label, code, steps in (("in_use", ctrim, 12), ("low", 0, 8), ("high", 31, 8)):
        lines.append(f"* bisect the trip point at code {code}")
        for bit, level in zip(range(4, -1, -1), bits_of(code, 5)):
            lines.append(f"alterparam bit{bit} = {level}")
        lines += [
            "set lo = -40m",
            "set hi = 40m",
            f"repeat {steps}",
            "  let mid = ($lo + $hi) / 2",
            "  set midv = \"$&mid\"",
            "  alterparam vtest = $midv",
            "  reset",
            "  tran 10p 13.5n",
            "  let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]",
            "  if decision > 0",
            "    set hi = $midv",
            "  else",
            "    set lo = $midv",
            "  end",
            "end",
            "let trip = ($lo + $hi) / 2",
            f"echo \"trip_{label}_v = $&trip\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_comparator_trip(log, ctrim=CTRIM_IN_USE):
    trip = figure(log, "trip_in_use_v")
    low, high = figure(log, "trip_low_v"), figure(log, "trip_high_v")
    for value in (trip, low, high):
        if abs(value) >= 0.039:
            raise BlockError(f"trip point {value} V reached the end of the bisection bracket")
    step = (high - low) / 31
    if step <= 0:
        raise BlockError(f"trim step {step} V does not raise the trip point")
    return {"trip_v": trip, "trip_code": ctrim, "trim_step_v": step}


def comparator_noise_deck(corner, ctrim=CTRIM_IN_USE, common_mode=COMMON_MODE):
    """Input-referred noise, an estimate from .noise, as comparator_noise integrates it.

    A 100 ps pulse at each step up to the observation point weighs the
    input's impulse sensitivity, which gives the noise bandwidth, and the
    .noise density of a static copy held where integration starts is
    integrated over it. One common mode is run, the converter's own.
    """
    vdd = corner.vdd
    lines = [f"comparator noise at {corner.name}"]
    lines += header_lines(corner)
    lines += [
        f".param cm={common_mode:g} tpulse=100n apulse=1m tramp=300p",
        ".options method=gear reltol=1e-4 chgtol=1e-16",
        f"vsup vdd 0 dc {vdd:g} pwl(0 0 {{tramp}} {vdd:g})",
    ]
    for bit, level in zip(range(4, -1, -1), bits_of(ctrim, 5)):
        value = vdd * level
        lines.append(f"vtrim{bit} trim{bit} 0 dc {value:g} pwl(0 0 {{tramp}} {value:g})")
    lines += [
        "",
        "* pulse the inputs of a clocked copy",
        f"vclk clk 0 pulse(0 {vdd:g} 1n 100p 100p 7.59n 15.385n)",
        "vcmclocked cmclocked 0 dc {cm} pwl(0 0 {tramp} {cm})",
        "vpulsep inpclocked cmclocked pulse(0 {apulse/2} {tpulse} 1p 1p 99p 100n)",
        "vpulsen innclocked cmclocked pulse(0 {-apulse/2} {tpulse} 1p 1p 99p 100n)",
        "xclocked inpclocked innclocked clk trim4 trim3 trim2 trim1 trim0 outpclocked outnclocked vdd 0 comparator",
        "",
        "* hold a static copy where integration starts",
        f"vclkhigh clkhigh 0 dc {vdd:g} pwl(0 0 {{tramp}} {vdd:g})",
        "vcmheld cmheld 0 dc {cm} pwl(0 0 {tramp} {cm})",
        "vdiff inpheld cmheld dc 0 ac 1",
        "xheld inpheld cmheld clkhigh trim4 trim3 trim2 trim1 trim0 outpheld outnheld vdd 0 comparator",
        "lholdp xheld.drainp vdd 1e12",
        "lholdn xheld.drainn vdd 1e12",
        "",
        ".control",
        "save v(xclocked.latchp) v(xclocked.latchn)",
        "",
        "* find the observation point without a pulse",
        "alterparam tpulse = 100n",
        "reset",
        "alter lholdp = 1n",
        "alter lholdn = 1n",
        "tran 5p 6n",
        "let split = v(xclocked.latchp) - v(xclocked.latchn)",
        "let splitsize = abs(split)",
        "let tobs = -1",
        "meas tran tobs when splitsize=0.1",
        "meas tran splitbase find split at=tobs",
        "echo \"observation_s = $&tobs\"",
        "set tobsv = \"$&tobs\"",
        "set basev = \"$&splitbase\"",
        "",
        "* weigh a pulse at each step up to the observation point",
        "set tpv = 1n",
        "set sumw = 0",
        "set sumw2 = 0",
        "let remaining = $tobsv - 1n",
        "while remaining > 0",
        "  alterparam tpulse = $tpv",
        "  reset",
        "  alter lholdp = 1n",
        "  alter lholdn = 1n",
        "  tran 5p 6n",
        "  let split = v(xclocked.latchp) - v(xclocked.latchn)",
        "  meas tran splitpulse find split at=$tobsv",
        "  let weight = (splitpulse - $basev) / (1m * 100p)",
        "  let sumwnext = $sumw + weight * 100p",
        "  let sumw2next = $sumw2 + weight * weight * 100p",
        "  set sumw = \"$&sumwnext\"",
        "  set sumw2 = \"$&sumw2next\"",
        "  let tnext = $tpv + 100p",
        "  set tpv = \"$&tnext\"",
        "  let remaining = $tobsv - tnext",
        "end",
        "let bandwidth = $sumw2 / (2 * $sumw * $sumw)",
        "set bandwidthv = \"$&bandwidth\"",
        "echo \"bandwidth_hz = $&bandwidth\"",
        "",
        "* integrate the input-referred density over that bandwidth",
        "alterparam tpulse = 100n",
        "reset",
        "noise v(xheld.drainp, xheld.drainn) vdiff dec 200 1k $bandwidthv",
        "let rms = inoise_total",
        "echo \"noise_v_rms = $&rms\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_comparator_noise(log):
    observation = figure(log, "observation_s")
    if not 1e-9 < observation < 6e-9:
        raise BlockError(f"the latch did not resolve within the run (observation point {observation} s)")
    bandwidth = figure(log, "bandwidth_hz")
    noise = figure(log, "noise_v_rms")
    if not 1e6 < bandwidth < 1e12 or not 0 < noise < 0.01:
        raise BlockError(f"noise {noise} V rms over {bandwidth} Hz is implausible")
    return {"noise_v_rms": noise, "bandwidth_hz": bandwidth}


# sampling switches

def switch_sampling_instants():
    """Middle of smp's falling edge at the switches in the frames that are fitted."""
    return np.array([converter.conversion_start(frame) + 1.5 * converter.PERIOD + HARNESS_DELAY
                     for frame in SWITCH_FRAMES])


def switch_deck(corner):
    """Both input switches on one switch supply, sampling the sine bench's input.

    smp has the converter's timing, rising at cycle 0 and falling in the middle of cycle 1,
    and each top plate is a load like the DAC's with the comparator input.
    The held difference is read 6 ns after each sampling edge, before the
    first decision.
    """
    vdd = corner.vdd
    rise = converter.FIRST_START + HARNESS_DELAY - EDGE / 2
    width = 1.5 * converter.PERIOD - EDGE
    stop = switch_sampling_instants()[-1] + HELD_AFTER_EDGE + 1e-9
    lines = [f"input switch sampling at {corner.name}"]
    lines += header_lines(corner)
    lines += [
        ".options method=gear reltol=1e-4",
        "",
        "* ramp the supply and reference as the converter decks do",
        f"vdd vdd_source 0 pwl(0 0 {converter.RAMP:g} {vdd:g})",
        "rdd vdd_source vdd 1",
        "cdd vdd 0 100p",
        f"vref vrefp_source 0 pwl(0 0 {converter.RAMP:g} {corner.vrefp:g})",
        "rref vrefp_source vrefp 10",
        "cref vrefp 0 100p",
        "xsupply vrefp vdd vsw 0 switch_supply",
        "",
        "* sample clock with the converter's timing and 100 ps edges",
        f"vsmp smp 0 pulse(0 {vdd:g} {rise:.6g} {EDGE:g} {EDGE:g} {width:.6g} {converter.CONVERSION:.6g})",
        "",
        "* the sine bench's input through 50 ohm and 5 pF",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [
            f"vin{side} source_{side} 0 sin({COMMON_MODE:g} {sign * PEAK_PER_SIDE:g} {INPUT_HZ:.8g})",
            f"rin{side} source_{side} pin_{side} 50",
            f"xcpin_{side} pin_{side} 0 cap_cmim w=57.74u l=57.74u",
            f"xswitch_{side} pin_{side} top_{side} smp vsw 0 bootstrap_switch",
            f"xcdac_{side} top_{side} 0 cap_cmim w=23.09u l=23.09u",
            f"ccomparator_{side} top_{side} 0 30f",
        ]
    lines += [
        "",
        f".tran 50p {stop:.6g} uic",
        ".control",
        "save v(top_p) v(top_n) v(smp)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata switch.dat v(top_p) v(top_n) v(smp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_switch(instants, held, amplitude=2 * PEAK_PER_SIDE, frequency=INPUT_HZ):
    """Gain, delay and cubic term of sampled differential values against the input.

    held = gain * (x + k3 * x^3) with x the input at instants + delay. The
    delay comes from the phase of the fundamental. The third harmonic in
    phase with the cube gives k3, and its whole size gives hd3_db.
    """
    instants = np.asarray(instants, dtype=float)
    held = np.asarray(held, dtype=float)
    if instants.shape != held.shape or held.size < 6 or not np.all(np.isfinite(held)):
        raise BlockError(f"need at least 6 finite held values, got {held.size}")
    angle = 2 * math.pi * frequency * instants
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.sin(3 * angle), np.cos(3 * angle), np.ones_like(angle)])
    (in_phase, quadrature, third_sine, third_cosine, _), *_ = np.linalg.lstsq(basis, held, rcond=None)
    phase = math.atan2(quadrature, in_phase)
    delay = phase / (2 * math.pi * frequency)

    # split the third harmonic against the cube of the delayed input
    first = math.hypot(in_phase, quadrature)
    third = third_sine * math.cos(3 * phase) + third_cosine * math.sin(3 * phase)
    third_quadrature = third_cosine * math.cos(3 * phase) - third_sine * math.sin(3 * phase)
    gain = (first + 3 * third) / amplitude
    if not 0.5 < gain < 1.5:
        raise BlockError(f"sampling gain {gain} is implausible")
    k3 = -4 * third / (gain * amplitude ** 3)
    hd3 = math.hypot(third, third_quadrature) / abs(first)
    return {
        "gain": gain,
        "delay_s": delay,
        "k3": k3,
        "hd3_db": 20 * math.log10(hd3) if hd3 > 0 else -300.0,
    }


def read_switch(table):
    time_axis = column(table, "time")
    instants = switch_sampling_instants()
    reads = instants + HELD_AFTER_EDGE
    if reads[-1] > time_axis[-1]:
        raise BlockError("the switch run ended before the last held value")
    held = np.interp(reads, time_axis, column(table, "v(top_p)")) - np.interp(reads, time_axis, column(table, "v(top_n)"))
    return fit_switch(instants, held)


# kT/C

def ktc_v_rms(capacitance, temp_c):
    """Differential kT/C noise of two sampled top plates."""
    if not capacitance > 0:
        raise BlockError(f"sampling capacitance {capacitance} F is not positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# all block runs at one corner

@dataclass
class Blocks:
    weights: dict
    c_top: dict
    trip: dict
    noise: dict
    switch: dict
    ktc_v_rms: float
    cpu_s: dict = field(default_factory=dict)

    def weights_lsb(self, code, vrefp=1.0):
        """Weights of one bridge code in LSB of the ideal full scale."""
        lsb = 2 * vrefp / 1024
        return {group: self.weights[group, code] * vrefp / lsb for group in GROUPS}

    def model_parameters(self):
        """Parameters for sartools.model at the comparator code in use."""
        parameters = {f"weight_{group}_b{code}": self.weights[group, code]
                      for code in self.c_top for group in GROUPS}
        parameters.update({
            "sample_gain": self.switch["gain"],
            "sample_delay_s": self.switch["delay_s"],
            "sample_k3": self.switch["k3"],
            "logic_delay_s": HARNESS_DELAY,
            "ktc_v_rms": self.ktc_v_rms,
            "cmp_offset_v": -self.trip["trip_v"],
            "cmp_offset_code": self.trip["trip_code"],
            "cmp_trim_step_v": self.trip["trim_step_v"],
            "cmp_noise_v_rms": self.noise["noise_v_rms"],
        })
        return parameters


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def timed_run(deck_text, name, folder, cpu):
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    before = child_cpu()
    started = time.time()
    print(f"  running {name} ...", flush=True)
    try:
        log = run_ngspice(deck, folder, separate_errors=True)
    finally:
        cpu[name] = child_cpu() - before
    print(f"  {name} done, {cpu[name]:.1f} s CPU, {time.time() - started:.0f} s wall", flush=True)
    return log


def run_dac(corner, folder, cpu, dac_netlist=None, codes=tuple(range(BRIDGE_CODES))):
    log = timed_run(dac_deck(corner, dac_netlist=dac_netlist, codes=codes), "dac_weights", folder, cpu)
    return read_dac(log, codes)


def run_blocks(corner, folder, ctrim=CTRIM_IN_USE, on_weights=None, dac_netlist=None,
               codes=tuple(range(BRIDGE_CODES))):
    """Every block run of the model at one corner, one ngspice run after another.

    on_weights, when given, is called with the DAC results as soon as they are in.
    dac_netlist, outside sign-off, is an extracted dac_half for the DAC run.
    codes are the bridge codes whose DAC weights are taken; a record at the
    held code needs that code alone.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    weights, c_top = run_dac(corner, folder, cpu, dac_netlist, codes)
    if on_weights:
        on_weights(weights, c_top)
    trip = read_comparator_trip(timed_run(comparator_trip_deck(corner, ctrim), "comparator_trip", folder, cpu), ctrim)
    noise = read_comparator_noise(timed_run(comparator_noise_deck(corner, ctrim), "comparator_noise", folder, cpu))
    timed_run(switch_deck(corner), "switch", folder, cpu)
    try:
        switch = read_switch(read_table(folder / "switch.dat"))
    except WaveError as error:
        raise BlockError(str(error)) from error
    # the sampling capacitance is that of the middle bridge code, or of the one code run
    ktc = ktc_v_rms(c_top.get(3, next(iter(c_top.values()))), corner.temp)
    return Blocks(weights, c_top, trip, noise, switch, ktc, cpu)


__all__ = ["BlockError", "Blocks", "SimulationError", "run_blocks", "fit_switch", "ktc_v_rms", "GROUPS"]

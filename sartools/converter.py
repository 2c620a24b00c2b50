"""The whole converter with its sequencer, as a bench deck."""

from .deck import ROOT, header_lines, sequencer_model

CLOCK_HZ = 65e6
PERIOD = 1 / CLOCK_HZ
CYCLES = 13
CONVERSION = CYCLES * PERIOD
FIRST_EDGE = 1e-9 + 50e-12
BIAS_CURRENT = 2e-6

# Every source starts at 0 V and the supplies ramp up, so the run starts from
# the unpowered state and shows start-up. The decks start the transient with
# uic, because at ss_cold the operating point of the unpowered converter,
# whose top plates and bootstrap capacitors float, fails gmin and source
# stepping. The sequencer is held in reset until the supplies are up.
RAMP = 100e-9
RESET_RELEASE = RAMP + 10e-9
# the first conversion starts at the first rising edge after reset
FIRST_START = FIRST_EDGE + (int((RESET_RELEASE - FIRST_EDGE) / PERIOD) + 1) * PERIOD

DATA_BITS = [f"d{bit}" for bit in range(9, -1, -1)]

# With ngspice's own step control the converter decks stopped with "timestep
# too small" at a diode of an input switch's isolated well: during the supply
# ramp (zero at ss_cold, trim at one seed), during a conversion (sine at ss,
# 1.32 V, -40 C) and in a mismatch sample. Each ran to the end with the largest
# step held at 100 ps. Three changes to how the well is tied did not remove the
# stop (design notes, the held time step), so the trim and bridge decks, which
# use this line, and the zero deck hold it; the sine deck keeps ngspice's own.
LARGEST_STEP = "100p"


def transient(stop):
    """The transient line of a converter deck, from the unpowered state."""
    return f".tran 1n {stop} 0 {LARGEST_STEP} uic"


def conversion_start(index):
    return FIRST_START + index * CONVERSION


def level(bit):
    return "{vdd}" if bit else "0"


def converter_lines(corner, vinp, vinn, ctrim=16, btrim=3, test_mode=0, folder=None, dac_netlist=None):
    """Deck lines of the converter, its sequencer and the bench around it.

    vinp and vinn are the source specifications of the two input generators,
    each of which feeds its pin through 50 ohm with 5 pF at the pin. A batch
    run passes its folder, from which the sequencer is named. Outside
    sign-off, dac_netlist names an extracted dac_half for both halves.
    """
    lines = [f"* converter at {corner.name}"]
    lines += header_lines(corner, None if corner.signed_off else dac_netlist)
    lines += [
        f".include {ROOT}/spice/adc.spice",
        f".include {ROOT}/benches/sequencer.spice",
        sequencer_model(folder),
        "",
        "* ramp the supply, reference and bias",
        f"vdd vdd_source 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "rdd vdd_source vdd 1",
        "cdd vdd 0 100p",
        f"vref vrefp_source 0 pwl(0 0 {RAMP:g} {{vrefp}})",
        "rref vrefp_source vrefp 10",
        "cref vrefp 0 100p",
        f"ibias vdd ibias pwl(0 0 {RAMP:g} {BIAS_CURRENT:g})",
        "",
        "* inputs through the source impedance",
        f"vinp inp_source 0 {vinp}",
        "rinp inp_source vinp 50",
        "cinp vinp 0 5p",
        f"vinn inn_source 0 {vinn}",
        "rinn inn_source vinn 50",
        "cinn vinn 0 5p",
        "",
        "* clock and reset",
        f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
        "cclk clk 0 20f",
        "* A tester can pull the reset low again through vrst_test.",
        f"vrst rst_ramp 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {{vdd}})",
        "vrst_test rst_source rst_ramp 0",
        "rrst rst_source rst_n 1k",
        "crst rst_n 0 100f",
        "",
        "* test mode and trim pins, each with a 100 ps edge",
    ]
    pins = {"tm1": test_mode & 2, "tm0": test_mode & 1}
    pins.update({f"ci{bit}": ctrim >> bit & 1 for bit in range(4, -1, -1)})
    pins.update({f"bi{bit}": btrim >> bit & 1 for bit in range(2, -1, -1)})
    for pin, bit in pins.items():
        lines += [f"v{pin} {pin}_source 0 {level(bit)}", f"r{pin} {pin}_source {pin} 1k", f"c{pin} {pin} 0 100f"]

    park = " ".join(f"park{bit}" for bit in range(9, -1, -1))
    up = " ".join(f"up{bit}" for bit in range(9, -1, -1))
    upn = " ".join(f"upn{bit}" for bit in range(9, -1, -1))
    trims = "ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 btrim2 btrim1 btrim0"
    lines += [
        "",
        "* sequencer and converter",
        "xseq clk rst_n tm1 tm0 ci4 ci3 ci2 ci1 ci0 bi2 bi1 bi0 outp smp lrst shrt cclk",
        f"+ {park} {up} {upn} {trims} {' '.join(DATA_BITS)} valid sequencer",
        "xadc vinp vinn smp lrst shrt cclk",
        f"+ {park} {up} {upn} {trims} outp outn vrefp ibias vdd 0 adc",
        "",
        ".options method=gear reltol=1e-3",
    ]
    return lines


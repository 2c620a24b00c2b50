"""Comparator trim search, played as a tester would on the whole converter."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import converter
from .deck import ROOT, SimulationError, corner_from_environment, shim_reversals, write_spiceinit
from .ngshared import Session
from .trim import BridgeFit, TrimError, bisect_trip, search_bridge, search_trim

LSB = 2.0 / 1024
START_CODE = 16
TRIP_BRACKET = 0.032
TRIP_STEPS = 10
COMMON_MODE = 0.5
# wait for VCM to settle after the supply ramp before the first frame
SETTLE = 200e-9


class Tester:
    """Drives the converter's pins in one ngspice session, so the mismatch draw is kept.

    Every search step is a frame that pulses the reset for one cycle with its
    pins set, so the conversion that follows starts at a known edge.
    """

    def __init__(self, session, corner):
        self.session = session
        self.vdd = corner.vdd
        self.edge = round((converter.FIRST_START + SETTLE - converter.FIRST_EDGE) / converter.PERIOD)
        self.metastable = 0

    def pins(self, ctrim=None, test_mode=None, differential=None, reset=None, btrim=None):
        commands = []
        if ctrim is not None:
            commands += [f"alter vci{bit} dc={self.vdd * (ctrim >> bit & 1):g}" for bit in range(5)]
        if btrim is not None:
            commands += [f"alter vbi{bit} dc={self.vdd * (btrim >> bit & 1):g}" for bit in range(3)]
        if test_mode is not None:
            commands += [f"alter vtm{bit} dc={self.vdd * (test_mode >> bit & 1):g}" for bit in range(2)]
        if differential is not None:
            commands += [
                f"alter vinp dc={COMMON_MODE + differential / 2:.9g}",
                f"alter vinn dc={COMMON_MODE - differential / 2:.9g}",
            ]
        if reset is not None:
            commands.append(f"alter vrst_test dc={-self.vdd if reset else 0:g}")
        for command in commands:
            self.session.command(command)

    def frame(self, cycles, **pins):
        """Reset with the pins set, then run until the given cycle of the conversion.

        Each frame starts where the last one stopped, 0.45 cycles after a
        rising edge, and cycle 0 starts at the second rising edge after that.
        The run stops 0.45 cycles after the rising edge of the last cycle,
        while the comparator holds its decision and after the data loads.
        """
        if not self.session.started:
            self.session.run_until(self.rising(self.edge) + 0.45 * converter.PERIOD)
        self.pins(reset=True, **pins)
        self.session.run_until(self.rising(self.edge + 1) + 0.3 * converter.PERIOD)
        self.pins(reset=False)
        self.edge += 2 + cycles
        self.session.run_until(self.rising(self.edge) + 0.45 * converter.PERIOD)

    def convert(self, ctrim, test_mode):
        """One whole conversion, read in cycle 12."""
        self.frame(12, ctrim=ctrim, test_mode=test_mode, differential=0.0)
        code = 0
        for bit in converter.DATA_BITS:
            level = self.session.last(f"v({bit})") / self.vdd
            if 0.1 < level < 0.9:
                raise SimulationError(f"{bit} is undecided after the conversion at edge {self.edge}")
            code = 2 * code + int(level > 0.5)
        return code

    def first_decision(self, ctrim, test_mode=0, differential=0.0):
        """The decision of cycle 2, on the sampled input or on the shorted plates."""
        self.frame(2, ctrim=ctrim, test_mode=test_mode, differential=differential)
        return self.decision()

    def bridge_decisions(self, ctrim, btrim):
        """The two decisions of a tm = 10 frame, cycle 2 and then cycle 3.

        The frame runs cycles 0 to 3 alone. Its reset is asserted while the
        last frame still holds clk high and released before the next rising
        edge, which starts cycle 0, so that no whole cycle is spent in reset.
        """
        if not self.session.started:
            self.session.run_until(self.rising(self.edge) + 0.45 * converter.PERIOD)
        self.pins(reset=True, ctrim=ctrim, btrim=btrim, test_mode=2)
        self.session.run_until(self.rising(self.edge) + 0.8 * converter.PERIOD)
        self.pins(reset=False)

        # read cycle 2, then cycle 3
        self.edge += 3
        self.session.run_until(self.rising(self.edge) + 0.45 * converter.PERIOD)
        plus = self.decision()
        self.edge += 1
        self.session.run_until(self.rising(self.edge) + 0.45 * converter.PERIOD)
        minus = self.decision()
        return plus, minus

    def decision(self):
        """The comparator's decision while clk is high in the cycle just reached."""
        level = self.session.last("v(outp)") / self.vdd
        if 0.1 < level < 0.9:
            # An input within the noise of the trip point can leave the latch
            # slow to resolve. Read it again just before the falling edge,
            # where the sequencer registers it, and take its side of mid-rail.
            self.metastable += 1
            self.session.run_until(self.rising(self.edge) + 0.49 * converter.PERIOD)
            level = self.session.last("v(outp)") / self.vdd
        return level > 0.5

    @staticmethod
    def rising(edge):
        return converter.FIRST_EDGE + edge * converter.PERIOD


def bridge_search(tester):
    """The tm = 10 flip codes t+ and t- at every bridge code."""
    def decisions(btrim, ctrim):
        plus, minus = tester.bridge_decisions(ctrim, btrim)
        print(f"  btrim {btrim}, ctrim {ctrim:2d}: tm = 10 decisions {int(plus)} {int(minus)}", flush=True)
        return plus, minus

    flips = search_bridge(decisions)
    for btrim, (plus, minus) in enumerate(flips):
        print(f"btrim {btrim}: t+ {plus}, t- {minus}, difference {minus - plus}")
    return flips


def flip_differences(flips):
    return [minus - plus for plus, minus in flips]


def flip_figures(flips):
    return [f"flip_difference_b{btrim} = {difference}" for btrim, difference in enumerate(flip_differences(flips))]


def bridge_figures(fit):
    """Figure lines of the fitted bridge line, errors in LSB."""
    return [
        f"btrim_code = {fit.code}",
        f"btrim_crossing = {fit.crossing:.4f}",
        f"bridge_error_before_lsb = {fit.error_before:.4f}",
        f"bridge_error_after_lsb = {fit.error_after:.4f}",
        f"bridge_error_before_measured_lsb = {fit.measured_error(fit.centre):.4f}",
        f"bridge_error_after_measured_lsb = {fit.measured_error(fit.code):.4f}",
        f"comparator_step_lsb = {fit.comparator_step:.4f}",
    ]


def trim_deck(corner):
    dc = f"dc {COMMON_MODE}"
    lines = converter.converter_lines(corner, dc, dc, ctrim=START_CODE, btrim=3)
    lines += [converter.transient("20u"), ".end"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--bridge", action="store_true", help="search the bridge trim too, on the same draw")
    arguments = parser.parse_args(argv)

    corner = corner_from_environment(arguments.process, arguments.vdd, arguments.temp, arguments.seed)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "trim" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(write_spiceinit(folder))
    print(f"trim bench at {corner.name}, seed {corner.seed}, run in {folder}")

    # keep the Icarus shim's own messages on stderr out of the figures
    shim_log = open(folder / "shim.log", "w")
    saved_stderr = os.dup(2)
    os.dup2(shim_log.fileno(), 2)

    session = Session(folder / "trim.log")
    tester = Tester(session, corner)
    try:
        session.start_up(os.environ["SPICE_USERINIT_DIR"])
        session.load(trim_deck(corner))

        # search the trim code on offset-mode decisions, then two conversions
        def decides_high(code):
            result = tester.first_decision(code, test_mode=1)
            print(f"  ctrim {code:2d}: offset-mode decision {int(result)}")
            return result

        def offset_code(code):
            result = tester.convert(code, test_mode=1)
            print(f"  ctrim {code:2d}: offset-mode code {result}")
            return result

        code = search_trim(offset_code, decides_high=decides_high)

        # measure the offset on the normal path, untrimmed and trimmed
        before = bisect_trip(lambda x: tester.first_decision(START_CODE, differential=x), TRIP_BRACKET, TRIP_STEPS)
        print(f"offset before trim, code {START_CODE}: {before * 1e3:.4f} mV")
        after = bisect_trip(lambda x: tester.first_decision(code, differential=x), TRIP_BRACKET, TRIP_STEPS)

        # sweep ctrim in tm = 10 frames at every bridge code
        if arguments.bridge:
            flips = bridge_search(tester)
            print("\n".join(flip_figures(flips)))
            fit = BridgeFit(flip_differences(flips))
        counts = session.statistics()
    except (SimulationError, TrimError) as error:
        failure = error
    else:
        failure = None
    finally:
        session.close()
        os.dup2(saved_stderr, 2)
        shim_log.close()

    # report a failure where the caller sees it, not in the shim's log
    if failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"offset_after_mv = {abs(after) * 1e3:.4f}")
    print(f"offset_after_signed_mv = {after * 1e3:.4f}")
    print(f"ctrim_code = {code}")
    if arguments.bridge:
        # seeded draws print their bridge code and never write it
        print("\n".join(bridge_figures(fit)))
    print(f"slow_decisions = {tester.metastable}")
    print(f"cosim_reversals = {shim_reversals((folder / 'shim.log').read_text())}")
    # ngspice runs inside this process, so its CPU time is this process's
    print(f"cpu_s = {time.process_time():.1f}")
    for figure_name, count in counts.items():
        print(f"{figure_name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

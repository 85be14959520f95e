"""Input offset of sense_latch by bisection of the bit-line differential, one transient per step."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import SimulationFailed, parse, run  # noqa: E402
from timeline import MARGIN_STROBE_WIDTH, STROBE_WIDTH  # noqa: E402

COMMON_MV = 60.0
MARGIN_COMMON_MV = 120.0
SPAN_MV = 50.0
RESOLUTION_MV = 0.1
OVERDRIVE_MV = 10.0
NORMAL_SOURCE = (1000.0, 1000.0)
MARGIN_SOURCE = (4100.0, 1400.0)
WIRE_FF = 20.0
EDGE_NS = 0.15

# read timing, ns
PRESET_AT = 0.3
PRESET_WIDTH = 1.0
STROBE_AT = 2.0
# the offset search strobes for the margin read's minimum STROBE high time: offset sets the
# margin threshold, and on the extracted column at ss_cold the latch needs more than the
# normal read's 2 ns to decide an input of a few mV (note: Offset search stopped at ss_cold)
SEARCH_STROBE_WIDTH = MARGIN_STROBE_WIDTH
PRESET_SAMPLE = 1.9
HOLD_SAMPLE = 4.6
LATE_SAMPLE = 5.4
STOP = 5.5


class OffsetNotFound(RuntimeError):
    pass


def rppd_length_um(ohms):
    """Length of a 1 um wide rppd resistor: about 258 ohm per square plus 70 ohm of heads at tt."""
    return round((ohms - 70.0) / 258.0, 2)


def pulse(start, width, vdd="{vdd}"):
    rise, fall = start + EDGE_NS, start + width
    return f"pwl(0 0 {start}n 0 {rise:.3f}n {vdd} {fall}n {vdd} {fall + EDGE_NS:.3f}n 0)"


def deck(differential_mv, common_mv=COMMON_MV, sources=NORMAL_SOURCE, preset=0, vdd=1.2, inputs_v=None,
         timed=False, kick=False, strobe_ns=None):
    """Deck body for one read: preset DOUT to preset, then strobe with INP - INN = differential_mv.

    The strobe is STROBE_WIDTH long unless strobe_ns is given; the samples after it and the
    end of the run keep their distance from the strobe's fall.
    """
    width = STROBE_WIDTH if strobe_ns is None else strobe_ns
    if not width > 0:
        raise ValueError(f"strobe width {width!r} ns")
    later = width - STROBE_WIDTH
    if inputs_v is None:
        inputs_v = ((common_mv + differential_mv / 2) / 1000, (common_mv - differential_mv / 2) / 1000)
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    half = vdd / 2
    lines = [
        f'.include "{kit}"',
        "vdd vdd 0 {vdd}",
        "",
        "* bit lines behind their source impedance",
        f"vbl blsrc 0 {inputs_v[0]:.6f}",
        f"vblb blbsrc 0 {inputs_v[1]:.6f}",
        f"xrbl blsrc inp 0 rppd w=1e-6 l={rppd_length_um(sources[0])}e-6 m=1 b=0",
        f"xrblb blbsrc inn 0 rppd w=1e-6 l={rppd_length_um(sources[1])}e-6 m=1 b=0",
        "",
        "* controls from kit buffers",
        f"vsae saesrc 0 {pulse(STROBE_AT, width)}",
        f"vpre presrc 0 {pulse(PRESET_AT, PRESET_WIDTH)}",
        f"vpval pvalsrc 0 {'{vdd}' if preset else 0}",
        "xbsae sae saesrc vdd 0 sg13g2_buf_1",
        "xbpre pre presrc vdd 0 sg13g2_buf_1",
        "xbpval pval pvalsrc vdd 0 sg13g2_buf_1",
        "",
        "* the latch in its column, with the links, loads, precharge and reference select off",
        "xdut 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 sae pre pval 0 dout vdd 0 inp inn 0 column",
        "",
        "* next stage and wire",
        "xload dload dout vdd 0 sg13g2_inv_1",
        f"xcwire dout 0 cparasitic C={WIRE_FF:g}f",
        "",
        ".control",
        "save v(dout) v(sae) v(inp) v(inn)" if kick else "save v(dout) v(sae)",
        f"tran 20p {STOP + later:g}n",
        f"meas tran dout_preset find v(dout) at={PRESET_SAMPLE}n",
        f"meas tran dout_held find v(dout) at={HOLD_SAMPLE + later:g}n",
        f"meas tran dout_late find v(dout) at={LATE_SAMPLE + later:g}n",
    ]
    if timed:
        lines += [
            f"meas tran strobe_edge when v(sae)={half:.4f} rise=1",
            f"meas tran dout_edge when v(dout)={half:.4f} cross=1 td={STROBE_AT}n",
            "let t_decide_ns = (dout_edge - strobe_edge) * 1e9",
            "print t_decide_ns",
        ]
    if kick:
        end = STROBE_AT + width
        lines += [
            f"meas tran inp_top max v(inp) from={STROBE_AT}n to={end}n",
            f"meas tran inn_top max v(inn) from={STROBE_AT}n to={end}n",
            "let inp_peak = inp_top",
            "let inn_peak = inn_top",
            "print inp_peak",
            "print inn_peak",
        ]
    lines.append("rusage time")
    lines.append(".endc")
    return "\n".join(lines)


SAMPLES = ("dout_preset", "dout_held", "dout_late")


def states(values, vdd):
    """DOUT after the preset and twice after SAE falls: 0, 1, or None at mid-rail."""
    found = {}
    for key in SAMPLES:
        value = values.get(key, math.nan)
        if not math.isfinite(value):
            raise SimulationFailed(f"no value for {key}")
        found[key] = None if 0.2 * vdd < value < 0.8 * vdd else int(value > vdd / 2)
    return found


def steady(values, vdd, preset):
    """DOUT took its preset, sat at a rail each time and held its decision after SAE fell."""
    found = states(values, vdd)
    return None not in found.values() and found["dout_preset"] == preset and found["dout_held"] == found["dout_late"]


def decision(values, vdd, preset=0):
    """True where DOUT was 1 after SAE fell."""
    if not steady(values, vdd, preset):
        raise SimulationFailed(f"DOUT not steady after a preset to {preset}: {states(values, vdd)}")
    return bool(states(values, vdd)["dout_held"])


def bisect(decide, span_mv=SPAN_MV, resolution_mv=RESOLUTION_MV):
    """The differential input at which decide turns from False to True, searched over both signs."""
    low, high = -span_mv, span_mv
    if decide(low):
        raise OffsetNotFound(f"DOUT is already 1 at {low:g} mV")
    if not decide(high):
        raise OffsetNotFound(f"DOUT never flips to 1 up to {high:g} mV")
    while high - low > resolution_mv:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


class Latch:
    """The latch in ngspice at the corner and sample that signoff set up."""

    def __init__(self, vdd):
        self.vdd = vdd

    def decide(self, differential_mv, preset=0, **options):
        values = run("latch_offset_step", deck(differential_mv, preset=preset, vdd=self.vdd, **options))
        return decision(values, self.vdd, preset)

    def decision_time(self, differential_mv):
        values = run("latch_offset_timed", deck(differential_mv, vdd=self.vdd, timed=True), wanted=("t_decide_ns",))
        if not decision(values, self.vdd):
            raise SimulationFailed(f"DOUT stayed 0 for {differential_mv:.2f} mV")
        return values["t_decide_ns"]

    def kick(self):
        """Peak rise of each bit line above its source while SAE is high, equal inputs behind unequal impedances."""
        body = deck(0.0, common_mv=MARGIN_COMMON_MV, sources=MARGIN_SOURCE, vdd=self.vdd, kick=True)
        values = run("latch_offset_kick", body, wanted=("inp_peak", "inn_peak"))
        return tuple(1000 * values[key] - MARGIN_COMMON_MV for key in ("inp_peak", "inn_peak"))

    def read_errors(self, offset_mv):
        """Reads 10 mV either side of the threshold, from either preset, that did not give the input's sign."""
        errors = 0
        for preset in (0, 1):
            for sign in (-1, 1):
                values = run("latch_offset_read", deck(offset_mv + sign * OVERDRIVE_MV, preset=preset, vdd=self.vdd))
                errors += decision(values, self.vdd, preset) != (sign > 0)
        return errors

    def high_input_faults(self):
        """Reads with both bit lines near VDD, from either preset, whose DOUT did not stay steady."""
        faults = 0
        for level in (self.vdd, self.vdd - 0.2, self.vdd - 0.4):
            for preset in (0, 1):
                values = run("latch_offset_high", deck(0.0, inputs_v=(level, level), preset=preset, vdd=self.vdd))
                faults += not steady(values, self.vdd, preset)
        return faults


def main():
    if "SIGNOFF_VDD" not in os.environ:
        print("latch_offset: SIGNOFF_VDD not set: run this bench through signoff", file=sys.stderr)
        return 1
    latch = Latch(float(os.environ["SIGNOFF_VDD"]))
    try:
        offset = bisect(lambda mv: latch.decide(mv, strobe_ns=SEARCH_STROBE_WIDTH))
        print(f"vos_mv = {offset:.2f}")
        print(f"t_decide_ns = {latch.decision_time(offset + OVERDRIVE_MV):.3f}")
        if not os.environ.get("SIGNOFF_SEED"):
            margin = bisect(lambda mv: latch.decide(mv, common_mv=MARGIN_COMMON_MV, sources=MARGIN_SOURCE,
                                                    strobe_ns=SEARCH_STROBE_WIDTH))
            print(f"vos_margin_mv = {margin:.2f}")
            kick_inp, kick_inn = latch.kick()
            print(f"kick_inp_mv = {kick_inp:.1f}")
            print(f"kick_inn_mv = {kick_inn:.1f}")
            print(f"read_errors = {latch.read_errors(offset)}")
            print(f"high_input_faults = {latch.high_input_faults()}")
    except (SimulationFailed, OffsetNotFound) as error:
        print(f"latch_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

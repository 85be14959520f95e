"""Late decisions of sense_latch: strobes cut short while the StrongARM is still deciding."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch_offset  # noqa: E402
from latch_offset import OffsetNotFound, bisect, deck, pulse  # noqa: E402
from ngspice_run import SimulationFailed, run  # noqa: E402

STEP_MV = 2.0
PRESETS = (0, 1)
SHORTEST_NS = 0.2
LONGEST_NS = 3.0
WIDTH_RESOLUTION_NS = 0.0005
CUT_OFFSETS_PS = (2, 5, 10, 20, 50, 100, 200)
SAME_PRESET_OFFSETS_PS = (2, 10)
SAMPLE_DELAYS_NS = {"dout_first": 0.5, "dout_second": 2.0}
RAIL_FRACTION = 0.2


class LateDecisionNotFound(RuntimeError):
    pass


def late_deck(differential_mv, width_ns, preset, vdd):
    """latch_offset's read with the strobe cut to width_ns and DOUT sampled after SAE falls."""
    body = deck(differential_mv, preset=preset, vdd=vdd)
    strobe = f"vsae saesrc 0 {pulse(latch_offset.STROBE_AT, latch_offset.STROBE_WIDTH)}"
    if strobe not in body:
        raise SimulationFailed("the offset deck no longer has the strobe source that this bench shortens")
    body = body.replace(strobe, f"vsae saesrc 0 {pulse(latch_offset.STROBE_AT, width_ns)}")
    stop = latch_offset.STROBE_AT + width_ns + latch_offset.EDGE_NS + max(SAMPLE_DELAYS_NS.values()) + 0.5
    control = [
        ".control",
        "save v(dout) v(sae)",
        f"tran 5p {stop:.4f}n",
        f"meas tran dout_preset find v(dout) at={latch_offset.PRESET_SAMPLE}n",
        f"meas tran sae_fall when v(sae)={vdd / 2:.4f} fall=1",
    ]
    for name, delay in SAMPLE_DELAYS_NS.items():
        control += [f"let t_{name} = sae_fall + {delay}e-9", f"meas tran {name} find v(dout) at=$&t_{name}"]
    control += ["rusage time", ".endc"]
    return body[:body.index(".control")] + "\n".join(control)


def level(value, vdd):
    """0 or 1 for a sample within 20 % of the supply from a rail (latch_offset's rule), None between."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationFailed(f"a DOUT sample is not a number: {value!r}")
    if value < RAIL_FRACTION * vdd:
        return 0
    if value > (1 - RAIL_FRACTION) * vdd:
        return 1
    return None


def bad_samples(values, vdd, preset, decided):
    """Samples after SAE fell that are mid-rail or hold neither the preset nor the decided value.

    A read whose preset did not take is a fault of the set-up, not a late decision, and raises.
    """
    missing = [key for key in ("dout_preset", *SAMPLE_DELAYS_NS) if key not in values]
    if missing:
        raise SimulationFailed(f"no value for {', '.join(missing)}")
    if level(values["dout_preset"], vdd) != preset:
        raise SimulationFailed(f"DOUT did not take the preset {preset}: {values['dout_preset']!r} V")
    return sum(level(values[key], vdd) not in (preset, decided) for key in SAMPLE_DELAYS_NS)


def cut_strobes(read, vdd, decided, shortest=SHORTEST_NS, longest=LONGEST_NS, resolution=WIDTH_RESOLUTION_NS):
    """The strobe width, found by bisection, at which read(width) turns to the decided value."""

    def settles(width):
        return level(read(width)["dout_second"], vdd) == decided

    if settles(shortest):
        raise LateDecisionNotFound(f"the latch already decides with a {shortest} ns strobe")
    if not settles(longest):
        raise LateDecisionNotFound(f"the latch does not decide with a {longest} ns strobe")
    low, high = shortest, longest
    while high - low > resolution:
        middle = round((low + high) / 2, 6)
        if settles(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def cut_widths(cut_ns, offsets_ps=CUT_OFFSETS_PS):
    """Strobe widths either side of the metastable cut, shortest first."""
    offsets = sorted(sign * offset for offset in offsets_ps for sign in (-1, 1))
    return [round(cut_ns + offset / 1000, 6) for offset in offsets]


class Reader:
    """One input and preset, read through ngspice with a strobe of a given width."""

    def __init__(self, vdd, differential_mv, preset):
        self.vdd, self.differential_mv, self.preset = vdd, differential_mv, preset

    def __call__(self, width_ns):
        body = late_deck(self.differential_mv, width_ns, self.preset, self.vdd)
        return run("latch_late_read", body, wanted=("dout_preset", *SAMPLE_DELAYS_NS))


def settled(vdd, differential_mv):
    """DOUT long after the longest strobe from preset 0."""
    values = Reader(vdd, differential_mv, 0)(LONGEST_NS)
    if level(values["dout_preset"], vdd) != 0:
        raise SimulationFailed(f"DOUT did not take the preset 0: {values['dout_preset']:.3f} V")
    found = level(values["dout_second"], vdd)
    if found is None:
        raise SimulationFailed(f"DOUT mid-rail 2 ns after a full strobe at {differential_mv:.2f} mV")
    return bool(found)


def main():
    if "SIGNOFF_VDD" not in os.environ:
        print("latch_late: SIGNOFF_VDD not set: run this bench through signoff", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        offset = bisect(lambda mv: settled(vdd, mv))
        print(f"vos_mv = {offset:.2f}")
        bad = 0
        for differential, decided, name in ((offset + STEP_MV, 1, "one"), (offset - STEP_MV, 0, "zero")):
            # A cut within about a picosecond of the metastable width leaves any latch between the rails
            # for a while, so the bisection's own reads are not counted.
            cut = cut_strobes(Reader(vdd, differential, 1 - decided), vdd, decided)
            for preset in PRESETS:
                reader = Reader(vdd, differential, preset)
                for width in cut_widths(cut, CUT_OFFSETS_PS if preset != decided else SAME_PRESET_OFFSETS_PS):
                    values = reader(width)
                    found = bad_samples(values, vdd, preset, decided)
                    bad += found
                    if found:
                        samples = ", ".join(f"{values[key]:.3f}" for key in SAMPLE_DELAYS_NS)
                        print(f"latch_late: {differential:.2f} mV, strobe {width:.4f} ns, preset {preset}: "
                              f"DOUT {samples} V", file=sys.stderr)
            print(f"t_cut_{name}_ns = {cut:.4f}")
        print(f"bad_samples = {bad}")
    except (SimulationFailed, OffsetNotFound, LateDecisionNotFound) as error:
        print(f"latch_late: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

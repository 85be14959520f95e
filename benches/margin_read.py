"""Margin-read threshold of one column with its shifters, reference leg, guard and control, by bisection of the bench resistor."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_run  # noqa: E402
from timeline import MARGIN_STROBE_DELAY, MARGIN_STROBE_WIDTH  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PINS = ("a_0", "a_1", "a_2", "din", "pgm", "margin", "rwl", "strobe")
CONTROLS = ("SBT", "SBC", "WBT", "WBC", "PCH", "REFT", "REFC", "SAE", "PRE", "PVAL")
STEPS = 6
BRACKET = (0.85, 1.18)


def bisect(passes, low, high, steps=STEPS):
    """The resistance where passes() turns from False (below) to True (above), on a log scale."""
    if passes(low) or not passes(high):
        raise ngspice_run.SimulationFailed(f"the threshold is not between {low:g} and {high:g} ohm")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if passes(middle) else (middle, high)
    return math.sqrt(low * high)


def zero_crossing(points):
    """The first x where y goes from below zero to zero or above, interpolated; points is [(x, y)] in rising x."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 < 0 <= y1:
            return x0 + (x1 - x0) * (-y0) / (y1 - y0)
    raise ngspice_run.SimulationFailed("the bit lines do not cross in the sweep")


def sweep_points(path):
    """[(x, y)] of a two-column wrdata file."""
    try:
        points = [tuple(map(float, line.split())) for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise ngspice_run.SimulationFailed(f"{path}: {error}") from None
    if len(points) < 10 or any(len(point) != 2 for point in points):
        raise ngspice_run.SimulationFailed(f"{path} holds no sweep of two columns")
    return points


# The bisection and the DC sweep step at 1e-4, which the threshold's percent shifts need
# (Operating points of the margin read failing at the cold corners); a window read lies 30 %
# or more from the threshold and steps at the 1e-3 of every other bench.
THRESHOLD_RELTOL = "1e-4"
WINDOW_RELTOL = "1e-3"


def circuit(side, ohms, reltol=THRESHOLD_RELTOL):
    """One column on control column 0; the bench resistor sits between FSOURCE and the tested link's top."""
    control = ["a_0", "a_1", "a_2", "din", "pgm", "margin", "rwl", "strobe", "rwlt", "rwlc"]
    for name in CONTROLS + ("PT", "PC"):
        control += [f"{name.lower()}_0"] + [f"{name.lower()}_open{i}" for i in range(1, 8)]
    tested, other = ("ft", "fc") if side == "true" else ("fc", "ft")
    lines = [
        f".options reltol={reltol} trtol=7",
        f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        f'.include "{ROOT / "build/rtl/efuse_ctrl.spice"}"',
        "v_vdd vdd_source 0 {vdd}", "r_vdd vdd_source vdd 0.5",
        "v_fsource fsource_source 0 0", "r_fsource fsource_source fsource 1",
        *(f"x_drive_{pin} {pin} pin_{pin} vdd 0 sg13g2_buf_2" for pin in PINS),
        "xctrl vdd 0 " + " ".join(control) + " efuse_ctrl",
        "xguard novdd fsource vdd 0 supply_guard",
        "xref nref fsource 0 ref_leg",
        "xcol ft fc pd pdb rwlt rwlc " + " ".join(f"{name.lower()}_0" for name in CONTROLS) + " nref dout vdd 0 bl blb 0 column",
        "xshift_t pt_0 novdd pd fsource vdd 0 level_shifter",
        "xshift_c pc_0 novdd pdb fsource vdd 0 level_shifter",
        "x_load load dout vdd 0 sg13g2_inv_1",
        "xwire_rwlt rwlt 0 cparasitic C=120f", "xwire_rwlc rwlc 0 cparasitic C=120f",
        "xwire_nref nref 0 cparasitic C=90f", "xwire_novdd novdd 0 cparasitic C=90f",
        f"r_bench fsource {tested} {ohms:.6g}", f"r_intact fsource {other} 1m",
    ]
    return "\n".join(lines) + "\n"


RWL_AT = 3.0
STROBE_AT = RWL_AT + MARGIN_STROBE_DELAY
SAMPLE_AT = STROBE_AT + MARGIN_STROBE_WIDTH + 2.8


def pin_sources(din, margin_levels):
    """A margin read of column 0: controls set at 2 ns, RWL at 3 ns, STROBE after the margin-read delay."""
    def pwl(points):
        return "pwl(" + " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points) + ")"
    steady = {"a_0": 0, "a_1": 0, "a_2": 0, "pgm": 0}
    strobe_end = STROBE_AT + MARGIN_STROBE_WIDTH
    lines = [f"v_{pin} pin_{pin} 0 0" for pin in steady]
    lines.append(f"v_din pin_din 0 {pwl([(0, 0), (2, 0), (2.15, din)])}")
    lines.append(f"v_margin pin_margin 0 {pwl([(0, 0), (2, 0), (2.15, margin_levels)])}")
    lines.append(f"v_rwl pin_rwl 0 {pwl([(0, 0), (RWL_AT, 0), (RWL_AT + 0.15, 1), (strobe_end + 1, 1), (strobe_end + 1.15, 0)])}")
    lines.append(f"v_strobe pin_strobe 0 {pwl([(0, 0), (STROBE_AT, 0), (STROBE_AT + 0.15, 1), (strobe_end, 1), (strobe_end + 0.15, 0)])}")
    return "\n".join(lines) + "\n"


def side_din(side):
    return 1 if side == "true" else 0


def read_passes(side, ohms, tag, reltol=THRESHOLD_RELTOL):
    """A fresh margin read: True where DOUT returns DIN, that is where the link reads as blown."""
    din = side_din(side)
    body = circuit(side, ohms, reltol) + pin_sources(din, 1) + (
        f".tran 0.2n {SAMPLE_AT + 0.2:g}n\n.save dout\n.control\nrun\nmeas tran dout_v find v(dout) at={SAMPLE_AT:g}n\n"
        "print dout_v\nrusage time\n.endc\n")
    level = ngspice_run.run(f"{tag}", body, wanted=["dout_v"])["dout_v"]
    return decision(level, float(os.environ["SIGNOFF_VDD"]), din)


def decision(level, vdd, din):
    """True where DOUT returns DIN, False where it keeps the fail value, None at mid-rail (a latch still deciding)."""
    if 0.3 * vdd < level < 0.7 * vdd:
        return None
    return (level > vdd / 2) == bool(din)


def dc_threshold(side):
    """The bench resistance where BL and BLB cross in operating points of a margin read held static."""
    din = side_din(side)
    static = "\n".join([*(f"v_{pin} pin_{pin} 0 0" for pin in ("a_0", "a_1", "a_2", "pgm", "strobe")),
                        f"v_din pin_din 0 {{{din}*vdd}}", "v_margin pin_margin 0 {vdd}", "v_rwl pin_rwl 0 {vdd}"]) + "\n"
    tested, other = ("bl", "blb") if side == "true" else ("blb", "bl")
    body = circuit(side, 1000) + static + (
        f".control\nset wr_singlescale\ndc r_bench 500 20000 100\nlet d = v({tested}) - v({other})\n"
        f"wrdata dc_{side}.txt d\nrusage time\n.endc\n")
    ngspice_run.run(f"dc_{side}", body)
    points = sweep_points(ngspice_run.folder() / f"dc_{side}.txt")
    return zero_crossing(points)


def shift_pct(found, dc):
    """The transient threshold's departure from the DC crossing, in percent of the DC crossing."""
    if not dc > 0 or not found > 0:
        raise ValueError(f"thresholds must be positive: found {found}, dc {dc}")
    return 100.0 * (found - dc) / dc


WINDOW_OHMS = (2000.0, 5000.0)


def window_errors():
    """Fresh margin reads at the ends of the specification's threshold range: 2.0 kohm must pass as intact, 5.0 kohm as blown."""
    errors = 0
    for side in ("true", "complement"):
        low, high = WINDOW_OHMS
        errors += read_passes(side, low, f"{side}_window_low", WINDOW_RELTOL) is not False
        errors += read_passes(side, high, f"{side}_window_high", WINDOW_RELTOL) is not True
    return errors


SPREAD_STEPS = 4


def spread():
    """The true side's transient threshold to about 1 %, for the record of its spread over mismatch."""
    dc = dc_threshold("true")
    print(f"rth_dc_kohm = {dc / 1000:.4f}")
    counter = iter(range(100))
    found = bisect(lambda ohms: read_passes("true", ohms, f"true_{next(counter)}") is True,
                   BRACKET[0] * dc, BRACKET[1] * dc, steps=SPREAD_STEPS)
    print(f"rth_kohm = {found / 1000:.4f}")


def dc_only():
    for side in ("true", "complement"):
        print(f"rth_dc_kohm = {dc_threshold(side) / 1000:.4f}")


def main():
    errors = 0
    for side in ("true", "complement"):
        dc = dc_threshold(side)
        print(f"rth_dc_kohm = {dc / 1000:.4f}")
        counter = iter(range(100))
        found = bisect(lambda ohms: read_passes(side, ohms, f"{side}_{next(counter)}") is True,
                       BRACKET[0] * dc, BRACKET[1] * dc)
        print(f"rth_kohm = {found / 1000:.4f}")
        print(f"rth_shift_pct = {shift_pct(found, dc):.2f}")
        errors += read_passes(side, 0.95 * found, f"{side}_below") is not False
        errors += read_passes(side, 1.05 * found, f"{side}_above") is not True
    print(f"edge_errors = {errors}")


def window():
    """The window's errors, beside the true side's DC crossing, which shows the sample's mismatch."""
    print(f"rth_dc_kohm = {dc_threshold('true') / 1000:.4f}")
    print(f"window_errors = {window_errors()}")


MODES = {"threshold": main, "dc": dc_only, "spread": spread, "window": window}


def run_mode(arguments):
    mode = arguments[0] if arguments else "threshold"
    if mode not in MODES or len(arguments) > 1:
        raise SystemExit(f"margin_read: unknown mode {' '.join(arguments)!r}; threshold, dc, spread or window")
    MODES[mode]()


if __name__ == "__main__":
    run_mode(sys.argv[1:])

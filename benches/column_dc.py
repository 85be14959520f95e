"""Margin-read threshold of the column alone, where BL and BLB cross in a DC sweep of the bench resistor."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_run  # noqa: E402
from margin_read import sweep_points, zero_crossing  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PORTS = "ft fc pd pdb rwlt rwlc sbt sbc wbt wbc pch reft refc sae pre pval nref dout vdd 0 bl blb 0"

# control levels of a margin read held static, as efuse_ctrl drives them (load switches active low)
LEVELS = {
    "true": {"rwlt": 1, "rwlc": 0, "sbt": 1, "sbc": 0, "wbt": 0, "wbc": 1, "reft": 0, "refc": 1, "pval": 0},
    "complement": {"rwlt": 0, "rwlc": 1, "sbt": 0, "sbc": 1, "wbt": 1, "wbc": 0, "reft": 1, "refc": 0, "pval": 1},
}
IDLE = {"pd": 0, "pdb": 0, "pch": 0, "sae": 0, "pre": 0}


def deck(side):
    tested, other = ("ft", "fc") if side == "true" else ("fc", "ft")
    near, far = ("bl", "blb") if side == "true" else ("blb", "bl")
    levels = {**IDLE, **LEVELS[side]}
    lines = [
        f'.include "{ROOT / "build/xschem/ref_leg.spice"}"',
        f'.include "{Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}"',
        "v_vdd vdd 0 {vdd}",
        "v_fsource fsource 0 0",
        "xref nref fsource 0 ref_leg",
        f"xcol {PORTS} column",
        "x_load load dout vdd 0 sg13g2_inv_1",
        f"r_bench fsource {tested} 1000",
        f"r_intact fsource {other} 1m",
        *(f"v_{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items()),
        ".control",
        "set wr_singlescale",
        "dc r_bench 500 20000 100",
        f"let d = v({near}) - v({far})",
        f"wrdata dc_{side}.txt d",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def main():
    for side in ("true", "complement"):
        ngspice_run.run(f"dc_{side}", deck(side))
        crossing = zero_crossing(sweep_points(ngspice_run.folder() / f"dc_{side}.txt"))
        print(f"rth_dc_kohm = {crossing / 1000:.4f}")


if __name__ == "__main__":
    main()

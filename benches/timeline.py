"""Pin sequences of the array benches: PWL sources for the pins and the checks that go with them."""

import dataclasses
import json
import sys
from pathlib import Path

PINS = ("A_0", "A_1", "A_2", "DIN", "PGM", "MARGIN", "RWL", "STROBE")
EDGE = 0.15

# read cycle, ns from the start of the cycle
SETUP = 1.0
STROBE_DELAY = 6.0
STROBE_WIDTH = 2.0
RWL_WIDTH = 9.0
READ_PERIOD = 15.0

# program window, ns
FSOURCE_RAMP = 20.0
FSOURCE_SETTLE = 20.0
PGM_WIDTH = 60.0
PGM_GAP = 10.0
FSOURCE_FALL_WAIT = 40.0


def bit(index):
    """The level expression of bit index of the pattern parameter, as 0 or 1."""
    return f"(floor(pattern/{2 ** index})-2*floor(pattern/{2 ** (index + 1)}))"


@dataclasses.dataclass
class Check:
    """DOUT[column] at time must be value: 0, 1, ('bit', i, inverted) or ('hold', t_ref)."""

    time: float
    column: int
    value: object
    what: str


@dataclasses.dataclass
class Timeline:
    levels: dict = dataclasses.field(default_factory=lambda: {pin: [(0.0, "0")] for pin in PINS})
    fsource: list = dataclasses.field(default_factory=lambda: [(0.0, "0")])
    checks: list = dataclasses.field(default_factory=list)
    reads: list = dataclasses.field(default_factory=list)
    programs: list = dataclasses.field(default_factory=list)
    now: float = 0.0

    def set(self, pin, time, level):
        points = self.levels[pin]
        if points[-1][1] != level:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))

    def address(self, time, column):
        for index in range(3):
            self.set(f"A_{index}", time, "1" if column >> index & 1 else "0")

    def read(self, margin, column=0, din="0", strobe=True, expect=None, hold_others=False):
        """One read cycle. din is a level expression; expect is the DOUT value of each checked column."""
        start = self.now
        self.address(start, column)
        self.set("DIN", start, din)
        self.set("MARGIN", start, "1" if margin else "0")
        rise = start + SETUP
        self.set("RWL", rise, "1")
        if strobe:
            self.set("STROBE", rise + STROBE_DELAY, "1")
            self.set("STROBE", rise + STROBE_DELAY + STROBE_WIDTH, "0")
        self.set("RWL", rise + RWL_WIDTH, "0")
        self.now = start + READ_PERIOD
        after = rise + STROBE_DELAY + STROBE_WIDTH + 0.5
        before = self.now + SETUP - 0.2
        self.reads.append({"rwl": rise, "strobe": rise + STROBE_DELAY, "margin": margin, "column": column})
        for checked, value in (expect or {}).items():
            label = f"{'margin' if margin else 'normal'} read at {rise:g} ns, column {checked}"
            self.checks.append(Check(after, checked, value, label + " after strobe"))
            self.checks.append(Check(before, checked, value, label + " before next read"))
        if hold_others:
            for other in range(8):
                if other != column:
                    self.checks.append(Check(before, other, ("hold", start), f"column {other} holds through a margin read at {rise:g} ns"))
        return rise

    def program(self, fsource, bits):
        """One FSOURCE window; bits is a list of (column, din expression)."""
        start = self.now
        self.fsource += [(start, "0"), (start + FSOURCE_RAMP, fsource)]
        time = start + FSOURCE_RAMP + FSOURCE_SETTLE
        for column, din in bits:
            self.address(time, column)
            self.set("DIN", time, din)
            self.set("PGM", time + 1.0, "1")
            self.set("PGM", time + 1.0 + PGM_WIDTH, "0")
            self.programs.append({"start": time + 1.0, "column": column})
            time += 1.0 + PGM_WIDTH + PGM_GAP
        self.fsource += [(time, fsource), (time + FSOURCE_RAMP, "0")]
        self.now = time + FSOURCE_RAMP + FSOURCE_FALL_WAIT

    def pwl(self):
        """ngspice PWL sources named v_PIN on nodes pin_PIN (0 to 1 scaled by vdd), and v_fsource_set on fsource_set."""
        lines = []
        for pin, points in self.levels.items():
            values = " ".join(f"{time:.3f}n {{{level}*vdd}}" for time, level in points)
            lines.append(f"v_{pin.lower()} pin_{pin.lower()} 0 pwl({values})")
        values = " ".join(f"{time:.3f}n {{{level}}}" for time, level in self.fsource)
        lines.append(f"v_fsource_set fsource_set 0 pwl({values})")
        return "\n".join(lines) + "\n"

    def schedule(self):
        return {"end_ns": self.now, "checks": [dataclasses.asdict(check) for check in self.checks],
                "reads": self.reads, "programs": self.programs}


def patterns(fsource="fsource"):
    """Blank screen, every bit programmed in one FSOURCE window, margin verify, two normal reads."""
    line = Timeline()
    line.now = 2.0
    for column in range(8):
        for din in (0, 1):
            line.read(True, column, str(din), expect={column: 1 - din}, hold_others=True)
    line.program(fsource, [(column, bit(column)) for column in range(8)])
    for column in range(8):
        line.read(True, column, bit(column), expect={column: ("bit", column, False)}, hold_others=True)
    for _ in range(2):
        line.read(False, expect={column: ("bit", column, False) for column in range(8)})
    return line


def read_normal(blown_true):
    """Presets that leave every DOUT at the complement of its value, then two normal reads, the first one timed."""
    line = Timeline()
    line.now = 2.0
    for column in range(8):
        din = int(blown_true[column])
        line.read(True, column, str(din), strobe=False, expect={column: 1 - din})
    expect = {column: int(blown_true[column]) for column in range(8)}
    line.read(False, expect=expect)
    line.read(False, expect=expect)
    return line


def read_current():
    """A normal read and both margin reads of column 0 on intact links."""
    line = Timeline()
    line.now = 2.0
    line.read(False)
    line.read(True, 0, "0")
    line.read(True, 0, "1")
    return line


BENCHES = {"patterns": patterns, "read_current": read_current, "read_normal": lambda: read_normal([column % 2 == 0 for column in range(8)])}


def main(name, folder):
    line = BENCHES[name]()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_pins.sp").write_text(f"* generated by benches/timeline.py for {name}\n" + line.pwl()
                                            + f".param t_end={line.now:.3f}n\n")
    (folder / f"{name}_schedule.json").write_text(json.dumps(line.schedule(), indent=1) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])

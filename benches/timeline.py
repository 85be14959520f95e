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
MARGIN_STROBE_DELAY = 30.0
STROBE_WIDTH = 2.0
MARGIN_STROBE_WIDTH = 4.0
RWL_AFTER_STROBE = 1.0
READ_GAP = 6.0

# program window, ns
FSOURCE_RAMP = 50.0
FSOURCE_SETTLE = 200.0
PGM_WIDTH = 40.0
PGM_GAP = 5.0
FSOURCE_FALL_WAIT = 20.0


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
    read_columns: set = dataclasses.field(default_factory=set)
    programs: list = dataclasses.field(default_factory=list)
    now: float = 0.0
    early_change: bool = False
    released: float = None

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
        # with early_change, A, DIN and MARGIN move with the last RWL fall, which the read rules
        # allow once STROBE has fallen, so the array settles from one edge in place of two
        change = self.released if self.early_change and self.released is not None else start
        self.address(change, column)
        self.set("DIN", change, din)
        self.set("MARGIN", change, "1" if margin else "0")
        rise = start + SETUP
        delay = MARGIN_STROBE_DELAY if margin else STROBE_DELAY
        width = MARGIN_STROBE_WIDTH if margin else STROBE_WIDTH
        if not strobe:
            # a read with no strobe only presets DOUT, so RWL is held as long as in a normal read
            delay, width = STROBE_DELAY, STROBE_WIDTH
        rwl_width = delay + width + RWL_AFTER_STROBE
        self.set("RWL", rise, "1")
        if strobe:
            self.set("STROBE", rise + delay, "1")
            self.set("STROBE", rise + delay + width, "0")
        self.set("RWL", rise + rwl_width, "0")
        self.released = rise + rwl_width
        self.now = rise + rwl_width + READ_GAP - SETUP
        after = rise + delay + width + 0.5
        before = self.now + SETUP - 0.2
        self.reads.append({"rwl": rise, "strobe": rise + delay if strobe else None, "margin": margin, "column": column})
        for checked, value in (expect or {}).items():
            label = f"{'margin' if margin else 'normal'} read at {rise:g} ns, column {checked}"
            self.checks.append(Check(after, checked, value, label + " after strobe"))
            self.checks.append(Check(before, checked, value, label + " before next read"))
        if hold_others:
            # a latch that was never read holds its power-up state, which may sit between the rails
            for other in sorted(self.read_columns - {column}):
                self.checks.append(Check(before, other, ("hold", start), f"column {other} holds through a margin read at {rise:g} ns"))
        self.read_columns |= {column} if margin else set(range(8))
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
            self.programs.append({"start": time + 1.0, "width": PGM_WIDTH, "column": column, "din": din})
            time += 1.0 + PGM_WIDTH + PGM_GAP
        self.fsource += [(time, fsource), (time + FSOURCE_RAMP, "0")]
        self.now = time + FSOURCE_RAMP + FSOURCE_FALL_WAIT
        self.released = None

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
                "reads": self.reads, "programs": self.programs, "late": getattr(self, "late", None)}


def blank_screen():
    """Both margin reads of every bit on a fresh array, each failing to the preset value."""
    line = Timeline(early_change=True)
    line.now = 2.0
    for column in range(8):
        for din in (0, 1):
            line.read(True, column, str(din), expect={column: 1 - din}, hold_others=True)
    return line


def patterns(fsource="fsource"):
    """Every bit programmed in one FSOURCE window, margin verify, a normal read.

    The blank screen on a fresh array does not depend on the pattern, so it is a bench of its own.
    """
    line = Timeline(early_change=True)
    line.now = 2.0
    line.program(fsource, [(column, bit(column)) for column in range(8)])
    for column in range(8):
        line.read(True, column, bit(column), expect={column: ("bit", column, False)}, hold_others=True)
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


def program(fsource="fsource"):
    """Single links programmed on intact links, then a pulse whose FSOURCE falls before PGM, then margin verifies."""
    line = Timeline()
    line.now = 2.0
    line.program(fsource, [(3, "1"), (5, "0")])
    start = line.now
    line.address(start, 6)
    line.set("DIN", start, "1")
    rise = start + FSOURCE_RAMP + FSOURCE_SETTLE
    line.fsource += [(start, "0"), (start + FSOURCE_RAMP, fsource), (rise + 30.0, fsource),
                     (rise + 30.0 + FSOURCE_RAMP, "0")]
    line.set("PGM", rise, "1")
    line.set("PGM", rise + 50.0 + FSOURCE_RAMP, "0")
    line.late = {"start": rise, "column": 6}
    line.now = rise + 50.0 + FSOURCE_RAMP + FSOURCE_FALL_WAIT
    for column in (6, 7):
        line.read(True, column, "1", expect={column: 1})
    return line


# bench links of the rig's column: 1 where a side is intact, 0 where it is blown to 10 kohm
LINKS = {"intact": (1, 1), "complement blown": (1, 0), "true blown": (0, 1)}
LINK_EDGE = 0.5
LINK_SETTLE = 2.0


@dataclasses.dataclass
class LinkTimeline(Timeline):
    """A timeline that also sets the bench links of the one-column rig between reads."""

    links: list = dataclasses.field(default_factory=lambda: [(0.0, "intact")])

    def set_links(self, state):
        """Change the links while RWL is low and FSOURCE at VSS, and wait for them before the next read."""
        if state not in LINKS:
            raise ValueError(f"no link state {state!r}")
        if state != self.links[-1][1]:
            self.links += [(self.now, self.links[-1][1]), (self.now + LINK_EDGE, state)]
            self.now += LINK_SETTLE

    def pwl(self):
        """The pin sources, and v_intact_t and v_intact_c on nodes intact_t and intact_c."""
        lines = [super().pwl()]
        for index, side in enumerate("tc"):
            values = " ".join(f"{time:.3f}n {LINKS[state][index]}" for time, state in self.links)
            lines.append(f"v_intact_{side} intact_{side} 0 pwl({values})\n")
        return "".join(lines)

    def schedule(self):
        return {**super().schedule(), "links": [list(point) for point in self.links]}


# the array's cases on columns 0 (intact), 2 (complement blown) and 3 (true blown), each on the
# rig's one column: its links, the read that leaves the pass value in DOUT (margin, DIN, strobe;
# None where the stale value is the one of the case before), the read with FSOURCE left at
# level (margin, DIN), and the values that read may return.
FSOURCE_CASES = [
    ("intact", (True, "0", True), (True, "1"), [0]),
    ("intact", (True, "1", True), (True, "0"), [1]),
    ("intact", None, (False, "0"), [0, 1]),
    ("complement blown", (True, "0", False), (False, "0"), [0]),
    ("true blown", None, (False, "0"), [0, 1]),
    ("true blown", (False, "0", True), (True, "1"), [0, 1]),
]


def fsource_read(level="fsource_hold"):
    """Reads of the rig's column with FSOURCE left at level, each after a read that leaves the pass value in DOUT."""
    line = LinkTimeline()
    line.now = 2.0
    for links, first, (test_margin, test_din), allowed in FSOURCE_CASES:
        line.set_links(links)
        if first is None:
            line.now += READ_GAP
        else:
            margin, din, strobe = first
            line.read(margin, 0, din, strobe=strobe)
        start = line.now
        line.fsource += [(start, "0"), (start + 2.0, level)]
        line.now = start + 3.0
        checked = len(line.checks)
        line.read(test_margin, 0, test_din, expect={0: ["any", allowed]})
        for check in line.checks[checked:]:
            check.what = f"{links}: {check.what}"
        line.fsource += [(line.now, level), (line.now + 2.0, "0")]
        line.now += 3.0
    return line


# supply_order: the stretch in which VDD passes 0.25 to 0.65 of its level and the logic and
# latches wake up, in us, for each value of late (VDD rises 8 us after FSOURCE for 0, and falls
# under FSOURCE for 1)
WAKE_WINDOWS = {0: (10.25, 10.65), 1: (4.35, 4.75)}
WAKE_STEP = 4.0


def step_guard(windows, step, selector="late"):
    """A source on a node of its own whose corners every step ns hold the time step to step inside a window.

    windows maps each value of the parameter selector, 0 or 1, to its window in us. The corners'
    times follow the parameter, so that a run has the corners of its own window alone.
    """
    (start, end), (other, other_end) = windows[0], windows[1]
    if abs((end - start) - (other_end - other)) > 1e-9:
        raise ValueError("the two windows must be equally long")
    shift = (other - start) * 1000.0
    count = round((end - start) * 1000.0 / step)
    times = [start * 1000.0 + index * step for index in range(count + 2)]
    levels = [index % 2 for index in range(count + 1)] + [0]
    values = " ".join(f"{{({time:.3f}+{selector}*({shift:.3f}))*1e-9}} {level}" for time, level in zip(times, levels))
    return f"v_step_guard step_guard 0 pwl(0 0 {values})\nr_step_guard step_guard 0 1meg\n"


def supply_order_pins():
    """Every pin held low, and the step guard over the run's supply transition."""
    lines = [f"v_{pin.lower()} pin_{pin.lower()} 0 0" for pin in PINS]
    return "\n".join(lines) + "\n" + step_guard(WAKE_WINDOWS, WAKE_STEP)


BENCHES = {"blank_screen": blank_screen, "patterns": patterns, "fsource_read": fsource_read, "program": program, "read_current": read_current, "read_normal": lambda: read_normal([column % 2 == 0 for column in range(8)])}


def main(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if name == "supply_order":
        (folder / f"{name}_pins.sp").write_text(f"* generated by benches/timeline.py for {name}\n" + supply_order_pins())
        return
    line = BENCHES[name]()
    (folder / f"{name}_pins.sp").write_text(f"* generated by benches/timeline.py for {name}\n" + line.pwl()
                                            + f".param t_end={line.now + 2.0:.3f}n\n")
    (folder / f"{name}_schedule.json").write_text(json.dumps(line.schedule(), indent=1) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])

"""Parameters of the read model from block runs at the corner signoff sets, the model's figures, and the
transistor margin threshold of one column to hold the model to."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fusemodel  # noqa: E402
import latch_offset  # noqa: E402
import margin_read  # noqa: E402
import ngspice_run  # noqa: E402
import timeline  # noqa: E402
from ngspice_run import SimulationFailed  # noqa: E402

SIDE = "true"
SWEEP_OHMS = (1000, 7000, 200)
BLOWN_OHMS = 1000.0
GATE_SHIFT_V = 0.01
# two halvings of this bracket leave the transistor threshold within about 2 %; the transient
# threshold stays within 3 % of the DC one by the margin_threshold_shift row
TRANSISTOR_BRACKET = (0.93, 1.075)
TRANSISTOR_STEPS = 2
OFFSET_SPAN_MV = 10.0
SHIFT_SPAN_MV = 8.0
OFFSET_RESOLUTION_MV = 0.1
NOISE_START_HZ = 1e3

# latch devices by their nets in the extracted column: (model, gate, channel)
LATCH_DEVICES = {
    "cross_pmos": ("sg13_lv_pmos", "xlatch_ob", {"xlatch_xa", "xlatch_oa"}),
    "cross_nmos": ("sg13_lv_nmos", "xlatch_ob", {"xlatch_oa", "vss"}),
}
INPUT_PAIR = {"xlatch_xa": ("bl", "xlatch_tail"), "xlatch_xb": ("blb", "xlatch_tail")}

# schematic instances whose sizes set the mismatch: (cell, instance)
SIZES = {
    "input_pair": ("sense_latch", "XMINP"),
    "cross_pmos": ("sense_latch", "XMPA"),
    "cross_nmos": ("sense_latch", "XMNA"),
    "read_device": ("fuse_pair", "XMRT"),
    "select_unit": ("bl_load", "XMXC1"),
    "load_unit": ("bl_load", "XRST"),
    "rref_unit": ("ref_leg", "XRR1"),
}
WEAK_UNITS = 3
RREF_UNITS = 4
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")


# kit mismatch parameters

def kit_parameter(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise SimulationFailed(f"{path} has no .param {name}")
    return float(match[1])


def resistor_sheet_mismatch(path, cell):
    """smm_rsh of a resistor cell of the kit's mismatch library, in percent."""
    text = Path(path).read_text()
    start = text.find(f".subckt {cell} ")
    end = text.find(f".ends {cell}", start)
    match = re.search(r"smm_rsh\s*=\s*([0-9.eE+-]+)", text[start:end]) if start >= 0 and end > start else None
    if not match:
        raise SimulationFailed(f"{path} gives no smm_rsh for {cell}")
    return float(match[1])


def to_um(value):
    scale = {"u": 1.0, "n": 1e-3, "e-6": 1.0}
    match = re.fullmatch(r"([0-9.]+)(u|n|e-6)", value)
    if not match:
        raise SimulationFailed(f"size {value!r} not understood")
    return float(match[1]) * scale[match[2]]


def device_size(cell, instance):
    """(w, l) in um of a schematic instance, from the netlist that the build wrote."""
    path = ROOT / "build/xschem" / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationFailed(f"{path}: {error}") from None
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == instance:
            fields = dict(token.split("=", 1) for token in tokens if "=" in token)
            return to_um(fields["w"]), to_um(fields["l"])
    raise SimulationFailed(f"{path} has no {instance}")


def mismatch_sigmas():
    """Kit sigmas of the devices that move the threshold and the offset: V for MOS, relative for resistors."""
    lv = KIT_MODELS / "sg13g2_moslv_mismatch.lib"
    hv = KIT_MODELS / "sg13g2_moshv_mismatch.lib"
    resistors = KIT_MODELS / "resistors_mod_mismatch.lib"
    coefficients = {
        "input_pair": kit_parameter(lv, "sg13g2_lv_pmos_delvto_mm"),
        "cross_pmos": kit_parameter(lv, "sg13g2_lv_pmos_delvto_mm"),
        "cross_nmos": kit_parameter(lv, "sg13g2_lv_nmos_delvto_mm"),
        "read_device": kit_parameter(hv, "sg13g2_hv_nmos_delvto_mm"),
        "select_unit": kit_parameter(hv, "sg13g2_hv_nmos_delvto_mm"),
        "load_unit": resistor_sheet_mismatch(resistors, "rhigh") / 100,
        "rref_unit": resistor_sheet_mismatch(resistors, "rppd") / 100,
    }
    sigmas = {name: fusemodel.pelgrom_sigma(coefficients[name], *device_size(*SIZES[name])) for name in SIZES}
    sigmas["weak_load"] = sigmas["load_unit"] / math.sqrt(WEAK_UNITS)
    sigmas["strong_load"] = sigmas["load_unit"]
    sigmas["rref"] = sigmas["rref_unit"] / math.sqrt(RREF_UNITS)
    return sigmas


# column operating points

def static_pins(margin, din):
    held = [f"v_{pin} pin_{pin} 0 0" for pin in ("a_0", "a_1", "a_2", "pgm", "strobe")]
    held += [f"v_din pin_din 0 {{{din}*vdd}}", f"v_margin pin_margin 0 {{{margin}*vdd}}", "v_rwl pin_rwl 0 {vdd}"]
    return "\n".join(held) + "\n"


def replace_line(text, old, new):
    if text.count(old + "\n") != 1:
        raise SimulationFailed(f"the column circuit has no single line {old!r}")
    return text.replace(old + "\n", new + "\n")


def metered(text):
    """The column circuit with a meter in series with the reference leg."""
    return replace_line(text, "xref nref fsource 0 ref_leg", "xref nref_meter fsource 0 ref_leg\nv_meter_ref nref nref_meter 0")


def shift_port(text, net, volts):
    """Drive one column input through a series source, which moves its devices' thresholds by -volts."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] == "xcol":
            if tokens.count(net) != 1:
                raise SimulationFailed(f"the column instance has no single port on {net}")
            tokens[tokens.index(net)] = f"{net}_shifted"
            lines[index] = " ".join(tokens) + f"\nv_shift_{net} {net}_shifted {net} {volts:g}"
            return "\n".join(lines) + "\n"
    raise SimulationFailed("the circuit has no column instance")


def link_node(netlist):
    """The tested link's bottom node inside the column, as the extracted or the schematic netlist names it."""
    if re.search(r"\bxpair_nt\b", netlist):
        return "xcol.xpair_nt"
    if re.search(r"^\.subckt fuse_pair\b", netlist, re.M | re.I):
        return "xcol.xpair.nt"
    raise SimulationFailed("the netlist names no bottom node of the true link")


def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationFailed("SIGNOFF_NETLIST not set: run this bench through signoff")
    return Path(path).read_text()


SWEEP_VECTORS = ("v(vdd)", "v(bl)", "v(blb)", "v(nref)", "v(ft)", "v(fsource)", "LINK", "i(v_meter_ref)")


def margin_sweep(tag, shift=None):
    """Rows of (bench ohms, vdd, bl, blb, nref, ft, fsource, link node, reference current) of a static margin read."""
    text = metered(margin_read.circuit(SIDE, 1000.0))
    if shift:
        text = shift_port(text, *shift)
    vectors = " ".join(link_node(netlist_text()).join(("v(", ")")) if name == "LINK" else name for name in SWEEP_VECTORS)
    start, stop, step = SWEEP_OHMS
    body = text + static_pins(1, 1) + (
        f".control\nset wr_singlescale\ndc r_bench {start} {stop} {step}\nwrdata {tag}.txt {vectors}\nrusage time\n.endc\n")
    ngspice_run.run(tag, body)
    return read_rows(ngspice_run.folder() / f"{tag}.txt", len(SWEEP_VECTORS) + 1)


def read_rows(path, columns):
    try:
        rows = [tuple(map(float, line.split())) for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"{path}: {error}") from None
    if len(rows) < 10 or any(len(row) != columns or not all(map(math.isfinite, row)) for row in rows):
        raise SimulationFailed(f"{path} holds no sweep of {columns} columns")
    return rows


def resistances(row):
    """The model's resistances at one operating point of the margin read."""
    bench, vdd, bl, blb, nref, ft, fsource, link, reference = row
    tested = (ft - fsource) / bench
    if not tested > 0 or not reference > 0:
        raise SimulationFailed(f"no read current at {bench:g} ohm: {tested:g} A, {reference:g} A")
    return {
        "bench": bench, "vdd": vdd, "bl": bl, "blb": blb,
        "weak": (vdd - bl) / tested, "read": (bl - link) / tested, "link": (link - ft) / tested,
        "strong": (vdd - blb) / reference, "select": (blb - nref) / reference, "rref": (nref - fsource) / reference,
    }


def model_dc(values):
    ratio = fusemodel.load_ratio(values["weak"], values["strong"])
    return fusemodel.dc_threshold(ratio, values["rref"], values["select"], values["read"], values["link"])


def at_threshold(rows):
    """The resistances where the model's own DC threshold equals the bench resistor, interpolated."""
    points = [(row[0], row[0] - model_dc(resistances(row))) for row in rows]
    found = margin_read.zero_crossing(points)
    for low, high in zip(rows, rows[1:]):
        if low[0] <= found <= high[0]:
            share = (found - low[0]) / (high[0] - low[0])
            values = {key: a + share * (resistances(high)[key] - a) for key, a in resistances(low).items()}
            values["ratio"] = fusemodel.load_ratio(values["weak"], values["strong"])
            values["dc"] = model_dc(values)
            return values
    raise SimulationFailed("the model's threshold lies outside the sweep")


def normal_split(side):
    """BL - BLB of a static normal read with the link of side blown by 1 kohm, and the bit-line noise."""
    tag = f"model_normal_{side}"
    body = margin_read.circuit(side, BLOWN_OHMS) + static_pins(0, 0) + (
        "v_noise_in noise_in 0 dc 0 ac 1\nr_noise_in noise_in 0 1k\n.options sparse\n"
        f".control\nop\nlet split = v(bl) - v(blb)\nlet common = (v(bl) + v(blb)) / 2\nprint split\nprint common\n"
        f"noise v(bl,blb) v_noise_in dec 10 {NOISE_START_HZ:g} {{band}}\nprint onoise_total\nrusage time\n.endc\n")
    return tag, body


def bit_lines(bandwidth_hz):
    """Splits of both normal reads at 1 kohm, their common level, and the bit lines' differential noise."""
    found = {}
    for side in ("true", "complement"):
        tag, body = normal_split(side)
        values = ngspice_run.run(tag, body.replace("{band}", f"{bandwidth_hz:.4g}"),
                                 wanted=("split", "common", "onoise_total"))
        found[side] = values
    return {
        "split_true": found["true"]["split"],
        "split_complement": -found["complement"]["split"],
        "common": (found["true"]["common"] + found["complement"]["common"]) / 2,
        "noise": max(found["true"]["onoise_total"], found["complement"]["onoise_total"]),
    }


def normal_sources(values, blown_ohms=BLOWN_OHMS):
    """Thevenin resistance of each bit line of a normal read, from the margin read's resistances."""
    strong, path = values["strong"], values["read"] + values["link"]
    blown = strong * (path + blown_ohms) / (strong + path + blown_ohms)
    intact = strong * path / (strong + path)
    return blown, intact


def margin_sources(values):
    weak, tested = values["weak"], values["read"] + values["link"] + values["dc"]
    strong, reference = values["strong"], values["select"] + values["rref"]
    return weak * tested / (weak + tested), strong * reference / (strong + reference)


# latch

def column_subckt(netlist):
    match = re.search(r"^\.subckt column\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise SimulationFailed("the netlist holds no column subcircuit")
    return match[0]


def rewire(subckt, model, channel, gate=None, new_gate=None, renames=None):
    """The subcircuit text with the gate or channel nets of the matching devices renamed.

    Devices are found by model, gate net and the set of their drain and source nets, as in the
    extracted column. A text in which no device matches raises.
    """
    lines = subckt.splitlines()
    changed = 0
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5] != model:
            continue
        if {tokens[1].lower(), tokens[3].lower()} != channel or (gate and tokens[2].lower() != gate):
            continue
        if new_gate:
            tokens[2] = new_gate
        for position in (1, 3):
            tokens[position] = (renames or {}).get(tokens[position].lower(), tokens[position])
        lines[index] = " ".join(tokens)
        changed += 1
    if not changed:
        raise SimulationFailed(f"no {model} on {sorted(channel)} in the column")
    return "\n".join(lines) + "\n"


def renamed(subckt, name, ports=()):
    header, rest = subckt.split("\n", 1)
    tokens = header.split()
    return " ".join([tokens[0], name, *tokens[2:], *ports]) + "\n" + rest


def shifted_column(netlist, device, volts):
    model, gate, channel = LATCH_DEVICES[device]
    text = renamed(rewire(column_subckt(netlist), model, channel, gate=gate, new_gate="shift_gate"), "column_shifted")
    return text.replace("\n.ends", f"\nv_shift_gate shift_gate {gate} {volts:g}\n.ends", 1)


def split_column(netlist):
    """A copy of the column whose input pair drains are ports, to bias and meter them."""
    text = column_subckt(netlist)
    for drain, (gate, tail) in INPUT_PAIR.items():
        text = rewire(text, "sg13_lv_pmos", {drain, tail}, gate=gate, renames={drain: drain.replace("xlatch_", "split_")})
    return renamed(text, "column_split", ("split_xa", "split_xb"))


def use_cell(body, cell):
    lines = body.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("xdut ") and line.endswith(" column"):
            lines[index] = line[: -len("column")] + cell
            return "\n".join(lines) + "\n"
    raise SimulationFailed("the latch deck has no column instance")


def settled_decision(values, vdd):
    """True where DOUT ends at 1 after a preset to 0.

    Near its offset the latch at ss_cold is still between the rails at the hold sample, so the
    later sample decides. DOUT falling back to 0 after it had been 1 fails.
    """
    found = latch_offset.states(values, vdd)
    if found["dout_preset"] != 0 or found["dout_late"] is None or (found["dout_held"], found["dout_late"]) == (1, 0):
        raise SimulationFailed(f"DOUT not settled after a preset to 0: {found}")
    return bool(found["dout_late"])


class Latch:
    def __init__(self, vdd, netlist):
        self.vdd = vdd
        self.netlist = netlist
        self.runs = 0

    def decide(self, differential_mv, common_mv, sources, extra="", strobe_ns=None):
        body = latch_offset.deck(differential_mv, common_mv=common_mv, sources=sources, vdd=self.vdd,
                                 strobe_ns=strobe_ns)
        if extra:
            body = use_cell(body, "column_shifted") + extra
        self.runs += 1
        values = ngspice_run.run("model_latch_step", body)
        return settled_decision(values, self.vdd)

    def offset_mv(self, common_mv, sources, extra="", around_mv=0.0, span_mv=OFFSET_SPAN_MV, strobe_ns=None):
        found = latch_offset.bisect(lambda mv: self.decide(around_mv + mv, common_mv, sources, extra, strobe_ns),
                                    span_mv=span_mv, resolution_mv=OFFSET_RESOLUTION_MV)
        return around_mv + found

    def sensitivity(self, device, common_mv, sources, base_mv, strobe_ns=None):
        """Input offset per volt of threshold shift of one device of a pair."""
        extra = shifted_column(self.netlist, device, GATE_SHIFT_V)
        shifted = self.offset_mv(common_mv, sources, extra, around_mv=base_mv, span_mv=SHIFT_SPAN_MV,
                                 strobe_ns=strobe_ns)
        return (shifted - base_mv) / 1000 / GATE_SHIFT_V

    def integration_window(self, common_mv, sources):
        """Seconds from the strobe's mid-rail to XA at a third of VDD, with equal inputs."""
        body = latch_offset.deck(0.0, common_mv=common_mv, sources=sources, vdd=self.vdd)
        body = replace_line(body, "save v(dout) v(sae)", "save v(dout) v(sae) v(xdut.xlatch_xa)")
        half, third = self.vdd / 2, self.vdd / 3
        body = replace_line(body, "rusage time", "\n".join([
            f"meas tran strobe_edge when v(sae)={half:.4f} rise=1",
            f"meas tran xa_edge when v(xdut.xlatch_xa)={third:.4f} rise=1 td={latch_offset.STROBE_AT}n",
            "let window = xa_edge - strobe_edge", "print window", "rusage time"]))
        values = ngspice_run.run("model_latch_window", body, wanted=("window",))
        if not 0 < values["window"] < 2e-9:
            raise SimulationFailed(f"integration window {values['window']:g} s out of range")
        return values["window"]

    def input_noise(self, common_v, bandwidth_hz):
        """Input-referred noise of the latch's input pair in saturation, drains held at a sixth of VDD."""
        kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        drain = self.vdd / 6
        body = "\n".join([
            f'.include "{kit}"', split_column(column_subckt(self.netlist)),
            "vdd vdd 0 {vdd}",
            f"v_inp inp 0 dc {common_v:.6f} ac 1", f"v_inn inn 0 dc {common_v:.6f}",
            "v_sae sae 0 {vdd}", "v_pre pre 0 0", "v_pval pval 0 0",
            f"v_drain_a split_xa 0 {drain:.4f}", f"v_drain_b split_xb 0 {drain:.4f}",
            "h_drain_a meter_a 0 v_drain_a 1k", "h_drain_b meter_b 0 v_drain_b 1k",
            "xdut 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 sae pre pval 0 dout vdd 0 inp inn 0 split_xa split_xb column_split",
            "xload dload dout vdd 0 sg13g2_inv_1",
            ".options sparse",
            ".control", "op", "let drain_current = abs(i(v_drain_a))", "print drain_current",
            f"noise v(meter_a,meter_b) v_inp dec 20 {NOISE_START_HZ:g} {bandwidth_hz:.4g}",
            "print inoise_total", "rusage time", ".endc"])
        values = ngspice_run.run("model_latch_noise", body, wanted=("drain_current", "inoise_total"))
        if not values["drain_current"] > 1e-6:
            raise SimulationFailed(f"the input pair carries {values['drain_current']:g} A, so it is not on")
        return values["inoise_total"]


# figures

def print_values(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise SimulationFailed(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def parameters(values):
    return {
        "k_ratio": values["ratio"], "rref_kohm": values["rref"] / 1000,
        "weak_kohm": values["weak"] / 1000, "strong_kohm": values["strong"] / 1000,
        "read_kohm": values["read"] / 1000, "select_kohm": values["select"] / 1000, "link_ohm": values["link"],
        "bl_at_threshold_mv": values["bl"] * 1000,
    }


def threshold_only():
    values = at_threshold(margin_sweep("model_sweep"))
    print_values({"rth_kohm": values["dc"] / 1000, **parameters(values)})


def transistor_threshold(guess_ohms):
    """The true side's transient threshold from margin_read's own reads and bisection."""
    counter = iter(range(100))
    low, high = TRANSISTOR_BRACKET
    return margin_read.bisect(
        lambda ohms: margin_read.read_passes(SIDE, ohms, f"model_transistor_{next(counter)}") is True,
        low * guess_ohms, high * guess_ohms, steps=TRANSISTOR_STEPS)


def device_sensitivities(base):
    """Ohm of read-device and select resistance per volt of threshold shift, from shifted gate drives."""
    read = at_threshold(margin_sweep("model_sweep_read", ("rwlt", GATE_SHIFT_V)))
    select = at_threshold(margin_sweep("model_sweep_select", ("refc_0", GATE_SHIFT_V)))
    return (read["read"] - base["read"]) / GATE_SHIFT_V, (select["select"] - base["select"]) / GATE_SHIFT_V


def full():
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = netlist_text()
    sigmas = mismatch_sigmas()
    base = at_threshold(margin_sweep("model_sweep"))
    read_sensitivity, select_sensitivity = device_sensitivities(base)
    gain = fusemodel.margin_gain(vdd, base["weak"], base["read"], base["link"], base["dc"])

    latch = Latch(vdd, netlist)
    margin_common = 1000 * (base["bl"] + base["blb"]) / 2
    margin_impedances = margin_sources(base)
    # A margin read holds STROBE for 4 ns, and at ss_cold the latch needs more than the 2 ns of
    # the normal read's strobe to resolve a few mV, so margin-read offsets are taken with the
    # margin read's width.
    strobe = timeline.MARGIN_STROBE_WIDTH
    vos_margin = latch.offset_mv(margin_common, margin_impedances, strobe_ns=strobe)
    sensitivities = {device: latch.sensitivity(device, margin_common, margin_impedances, vos_margin, strobe_ns=strobe)
                     for device in LATCH_DEVICES}
    offset_sigma = fusemodel.pair_offset_sigma(
        [(1.0, sigmas["input_pair"])] + [(sensitivities[device], sigmas[device]) for device in LATCH_DEVICES])

    terms = fusemodel.threshold_terms(base["ratio"], base["rref"], base["select"], base["read"], base["link"],
                                      vos_margin / 1000, gain)
    model = sum(terms.values())
    sigma, sigma_terms = fusemodel.threshold_sigma(
        base["ratio"], base["rref"], model, gain, offset_sigma, read_sensitivity, sigmas["read_device"],
        select_sensitivity, sigmas["select_unit"], sigmas["weak_load"], sigmas["strong_load"], sigmas["rref"])

    normal_impedances = normal_sources(base)
    normal_common = 500 * sum(fusemodel.normal_read(vdd, base["strong"], base["read"], base["link"], BLOWN_OHMS))
    vos_normal = latch.offset_mv(normal_common, normal_impedances)
    window = latch.integration_window(normal_common, normal_impedances)
    bandwidth = fusemodel.integration_bandwidth(window)
    lines = bit_lines(bandwidth)
    latch_noise = latch.input_noise(lines["common"], bandwidth)
    noise = math.hypot(latch_noise, lines["noise"])
    p_log10 = fusemodel.misread_log10(lines["split_true"], lines["split_complement"], vos_normal / 1000,
                                      offset_sigma, noise)

    transistor = transistor_threshold(base["dc"])

    print_values({
        "rth_kohm": model / 1000,
        "rth_dc_kohm": base["dc"] / 1000,
        **parameters(base),
        "rth_transistor_kohm": transistor / 1000,
        "rth_error_pct": fusemodel.error_pct(model, transistor),
        "rth_sigma_kohm": sigma / 1000,
        "rth_3sigma_low_kohm": (model - 3 * sigma) / 1000,
        "rth_3sigma_high_kohm": (model + 3 * sigma) / 1000,
        "p_misread_log10": p_log10,
        **{f"term_{name}_kohm": value / 1000 for name, value in terms.items()},
        **{f"sigma_{name}_kohm": value / 1000 for name, value in sigma_terms.items()},
        "gain_mv_per_kohm": gain * 1e6,
        "vos_margin_mv": vos_margin,
        "vos_normal_mv": vos_normal,
        "vos_sigma_mv": offset_sigma * 1000,
        **{f"sensitivity_{device}": abs(value) for device, value in sensitivities.items()},
        "read_sensitivity_ohm_per_mv": abs(read_sensitivity) / 1000,
        "select_sensitivity_ohm_per_mv": abs(select_sensitivity) / 1000,
        **{f"mismatch_{name}_mv": sigmas[name] * 1000
           for name in ("input_pair", "cross_pmos", "cross_nmos", "read_device", "select_unit")},
        **{f"mismatch_{name}_pct": sigmas[name] * 100 for name in ("weak_load", "strong_load", "rref")},
        "split_true_mv": lines["split_true"] * 1000,
        "split_complement_mv": lines["split_complement"] * 1000,
        "window_ps": window * 1e12,
        "noise_bandwidth_ghz": bandwidth / 1e9,
        "noise_latch_uv": latch_noise * 1e6,
        "noise_bit_lines_uv": lines["noise"] * 1e6,
        "latch_runs": latch.runs,
    })


MODES = {"full": full, "threshold": threshold_only}


def main(arguments):
    mode = arguments[0] if arguments else "full"
    if mode not in MODES or len(arguments) > 1:
        print(f"model: unknown mode {' '.join(arguments)!r}; full or threshold", file=sys.stderr)
        return 2
    if "SIGNOFF_VDD" not in os.environ:
        print("model: SIGNOFF_VDD not set: run this bench through signoff", file=sys.stderr)
        return 1
    try:
        MODES[mode]()
    except (SimulationFailed, latch_offset.OffsetNotFound, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import bench  # noqa: E402
import fusemodel  # noqa: E402
from ngspice_run import SimulationFailed  # noqa: E402  (found through the bench's own path)

VDD = 1.2


# threshold equations

def test_threshold_is_k_times_rref_without_read_devices():
    assert fusemodel.dc_threshold(3.0, 1100.0, 0.0, 0.0, 0.0) == 3300.0


def test_matched_select_cancels_the_read_device():
    assert fusemodel.dc_threshold(3.0, 1100.0, 600.0 / 3, 600.0, 0.0) == pytest.approx(3300.0, abs=1e-9)


def test_link_and_read_device_lower_the_threshold():
    assert fusemodel.dc_threshold(3.0, 1100.0, 0.0, 500.0, 45.0) == pytest.approx(2755.0)


def test_a_load_ratio_of_six_doubles_the_threshold():
    assert fusemodel.dc_threshold(6.0, 1100.0, 0.0, 0.0, 0.0) == 2 * fusemodel.dc_threshold(3.0, 1100.0, 0.0, 0.0, 0.0)


def test_the_dc_threshold_is_where_the_bit_lines_meet():
    ratio, rref, select, read, link, strong = 3.0, 1100.0, 180.0, 560.0, 45.0, 12000.0
    found = fusemodel.dc_threshold(ratio, rref, select, read, link)
    tested, reference = fusemodel.margin_read(VDD, ratio * strong, strong, read, link, found, rref, select)
    assert tested == pytest.approx(reference, rel=1e-12)
    above, _ = fusemodel.margin_read(VDD, ratio * strong, strong, read, link, 1.05 * found, rref, select)
    assert above > reference


def test_terms_add_up_to_the_threshold():
    terms = fusemodel.threshold_terms(3.06, 1100.0, 200.0, 580.0, 45.0, 0.002, 20e-6)
    assert terms["nominal"] == pytest.approx(3300.0)
    assert terms["load_ratio"] == pytest.approx(66.0)
    assert terms["read_device"] == pytest.approx(3.06 * 200.0 - 580.0)
    assert terms["link"] == -45.0
    assert terms["latch"] == pytest.approx(100.0)
    assert sum(terms.values()) == pytest.approx(fusemodel.dc_threshold(3.06, 1100.0, 200.0, 580.0, 45.0) + 100.0)


def test_positive_offset_raises_the_threshold():
    assert fusemodel.offset_shift(0.004, 20e-6) == pytest.approx(200.0)
    assert fusemodel.offset_shift(-0.004, 20e-6) == pytest.approx(-200.0)


def test_margin_gain_against_a_difference():
    weak, read, link, ohms = 36000.0, 590.0, 45.0, 3240.0
    gain = fusemodel.margin_gain(VDD, weak, read, link, ohms)
    step = 1.0
    up = fusemodel.divider(VDD, weak, read + link + ohms + step)
    down = fusemodel.divider(VDD, weak, read + link + ohms - step)
    assert gain == pytest.approx((up - down) / (2 * step), rel=1e-6)
    assert gain * 1e6 == pytest.approx(27.0, rel=0.05)


def test_normal_read_sides_swap():
    true = fusemodel.normal_read(VDD, 12000.0, 590.0, 45.0, 1000.0, "true")
    complement = fusemodel.normal_read(VDD, 12000.0, 590.0, 45.0, 1000.0, "complement")
    assert true == complement[::-1]
    assert true[0] - true[1] == pytest.approx(1.2 * 1635 / 13635 - 1.2 * 635 / 12635, rel=1e-12)
    with pytest.raises(ValueError):
        fusemodel.normal_read(VDD, 12000.0, 590.0, 45.0, 1000.0, "both")


# mismatch

def test_pelgrom_sigma_of_the_input_pair():
    assert fusemodel.pelgrom_sigma(0.0022, 12.0, 0.3) * 1000 == pytest.approx(1.1595, abs=1e-4)
    assert fusemodel.pelgrom_sigma(0.0022, 12.0, 0.3, count=4) == pytest.approx(fusemodel.pelgrom_sigma(0.0022, 12.0, 0.3) / 2)


def test_pair_offset_adds_both_devices_in_power():
    assert fusemodel.pair_offset_sigma([(1.0, 1e-3)]) == pytest.approx(math.sqrt(2) * 1e-3)
    assert fusemodel.pair_offset_sigma([(1.0, 3e-3), (-0.5, 8e-3)]) == pytest.approx(math.sqrt(2 * (9 + 16)) * 1e-3)
    with pytest.raises(ValueError):
        fusemodel.pair_offset_sigma([])


def test_threshold_sigma_terms():
    sigma, terms = fusemodel.threshold_sigma(3.0, 1100.0, 3300.0, 20e-6, 3e-3, 1.4e3, 3.3e-3, -0.5e3, 3.3e-3,
                                             0.005, 0.0087, 0.002)
    assert terms["latch"] == pytest.approx(150.0)
    assert terms["read_device"] == pytest.approx(4.62)
    assert terms["select"] == pytest.approx(3 * 0.5e3 * 3.3e-3 / math.sqrt(3))
    assert terms["load_ratio"] == pytest.approx(3300.0 * math.hypot(0.005, 0.0087))
    assert terms["rref"] == pytest.approx(6.6)
    assert sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))
    doubled, _ = fusemodel.threshold_sigma(3.0, 1100.0, 3300.0, 20e-6, 6e-3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    assert doubled == pytest.approx(300.0)


# misread probability

def test_tail_matches_a_known_value_and_stays_finite():
    assert fusemodel.log10_tail(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert fusemodel.log10_tail(6.0) == pytest.approx(math.log10(9.866e-10), abs=1e-3)
    below, above = fusemodel.log10_tail(29.999), fusemodel.log10_tail(30.001)
    assert below > above and below - above < 0.05
    assert math.isfinite(fusemodel.log10_tail(200.0))


def test_misread_takes_the_worse_side_in_both_orders():
    sigma = 5e-3
    expected = fusemodel.log10_tail(0.05 / sigma)
    assert fusemodel.misread_log10(0.05, 0.08, 0.0, sigma, 0.0) == pytest.approx(expected)
    assert fusemodel.misread_log10(0.08, 0.05, 0.0, sigma, 0.0) == pytest.approx(expected)


def test_offset_sign_hurts_the_matching_side():
    sigma = 5e-3
    assert fusemodel.misread_log10(0.05, 0.05, 0.01, sigma, 0.0) == pytest.approx(fusemodel.log10_tail(8.0))
    assert fusemodel.misread_log10(0.05, 0.05, -0.01, sigma, 0.0) == pytest.approx(fusemodel.log10_tail(8.0))
    assert fusemodel.misread_log10(0.05, 0.07, 0.01, sigma, 0.0) == pytest.approx(fusemodel.log10_tail(8.0))
    assert fusemodel.misread_log10(0.07, 0.05, -0.01, sigma, 0.0) == pytest.approx(fusemodel.log10_tail(8.0))
    assert fusemodel.misread_log10(0.07, 0.05, 0.01, sigma, 0.0) == pytest.approx(fusemodel.log10_tail(12.0))


def test_noise_adds_to_offset_in_power():
    assert fusemodel.misread_log10(0.05, 0.05, 0.0, 3e-3, 4e-3) == pytest.approx(fusemodel.log10_tail(10.0))


def test_noise_bandwidth_and_rms():
    assert fusemodel.integration_bandwidth(250e-12) == pytest.approx(2e9)
    assert fusemodel.integrated_noise(1e-16, 1e10) == pytest.approx(1e-3)


def test_error_is_a_magnitude_of_the_transistor_value():
    assert fusemodel.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert fusemodel.error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        fusemodel.error_pct(3.3, 0.0)


@pytest.mark.parametrize("value", [None, "1100", math.nan, math.inf, -1.0, True])
def test_garbled_parameters_fail(value):
    with pytest.raises(ValueError):
        fusemodel.dc_threshold(3.0, value, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        fusemodel.misread_log10(0.05, 0.05, 0.0, value, 0.0)


def test_a_missing_parameter_fails():
    with pytest.raises(TypeError):
        fusemodel.dc_threshold(3.0, 1100.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        fusemodel.load_ratio(36000.0, 0.0)


# the bench's parsing of simulator output

def sweep_row(ohms, rref=1100.0, select=190.0, read=580.0, link=45.0, weak=36000.0, strong=12000.0):
    """One row of the margin sweep of a purely resistive column."""
    tested = VDD / (weak + read + link + ohms)
    reference = VDD / (strong + select + rref)
    fsource = 0.0
    ft = fsource + tested * ohms
    node = ft + tested * link
    bl = node + tested * read
    nref = fsource + reference * rref
    blb = nref + reference * select
    return (ohms, VDD, bl, blb, nref, ft, fsource, node, reference)


def test_resistances_come_back_from_a_row():
    values = bench.resistances(sweep_row(3000.0))
    for key, expected in {"weak": 36000.0, "strong": 12000.0, "read": 580.0, "link": 45.0, "select": 190.0,
                          "rref": 1100.0}.items():
        assert values[key] == pytest.approx(expected, rel=1e-9)


def test_threshold_of_a_resistive_sweep():
    rows = [sweep_row(float(ohms)) for ohms in range(1000, 7001, 200)]
    values = bench.at_threshold(rows)
    assert values["dc"] == pytest.approx(3 * (1100 + 190) - 580 - 45, rel=1e-6)
    doubled = bench.at_threshold([sweep_row(float(ohms), rref=2200.0) for ohms in range(1000, 9001, 200)])
    assert doubled["dc"] - values["dc"] == pytest.approx(3300.0, rel=1e-6)


def test_a_sweep_without_current_fails():
    row = list(sweep_row(3000.0))
    row[8] = 0.0
    with pytest.raises(SimulationFailed):
        bench.resistances(tuple(row))


def test_a_threshold_outside_the_sweep_fails():
    with pytest.raises(SimulationFailed):
        bench.at_threshold([sweep_row(float(ohms)) for ohms in range(4000, 7001, 200)])


def test_garbled_sweep_files_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(" ".join(map(str, sweep_row(float(ohms)))) for ohms in range(1000, 4000, 200)) + "\n")
    assert len(bench.read_rows(path, 9)) == 15
    with pytest.raises(SimulationFailed):
        bench.read_rows(path, 8)
    path.write_text(path.read_text().replace("1200.0", "nan", 1))
    with pytest.raises(SimulationFailed):
        bench.read_rows(path, 9)
    with pytest.raises(SimulationFailed):
        bench.read_rows(tmp_path / "absent.txt", 9)


def test_kit_parameters_are_read_or_fail(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n"
                       ".subckt rhigh 1 2 bn\n+smm_rsh=5  ; percent\n.ends rhigh\n")
    assert bench.kit_parameter(library, "sg13g2_lv_pmos_delvto_mm") == 0.0022
    assert bench.resistor_sheet_mismatch(library, "rhigh") == 5.0
    with pytest.raises(SimulationFailed):
        bench.kit_parameter(library, "sg13g2_lv_nmos_delvto_mm")
    with pytest.raises(SimulationFailed):
        bench.resistor_sheet_mismatch(library, "rppd")


def test_sizes_in_either_unit():
    assert bench.to_um("12u") == 12.0
    assert bench.to_um("16.5e-6") == 16.5
    assert bench.to_um("450n") == pytest.approx(0.45)
    with pytest.raises(SimulationFailed):
        bench.to_um("12")


COLUMN = """* cells
.subckt column FT BL BLB VDD VSS
X1 xlatch_xa BL xlatch_tail VDD sg13_lv_pmos w=3u l=0.3u
X2 xlatch_tail BL xlatch_xa VDD sg13_lv_pmos w=3u l=0.3u
X3 xlatch_xb BLB xlatch_tail VDD sg13_lv_pmos w=3u l=0.3u
X4 xlatch_xa xlatch_ob xlatch_oa VDD sg13_lv_pmos w=3u l=0.13u
X5 VSS xlatch_ob xlatch_oa VSS sg13_lv_nmos w=1u l=0.13u
X6 xlatch_ob xlatch_oa VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt ref_leg NREF FSOURCE VSS
.ends
"""


def test_one_latch_device_is_shifted():
    text = bench.shifted_column(COLUMN, "cross_nmos", 0.01)
    assert text.startswith(".subckt column_shifted FT BL BLB VDD VSS\n")
    assert "X5 VSS shift_gate xlatch_oa VSS sg13_lv_nmos" in text
    assert "X6 xlatch_ob xlatch_oa VSS VSS" in text
    assert "v_shift_gate shift_gate xlatch_ob 0.01\n.ends" in text
    assert "ref_leg" not in text


def test_the_input_pair_drains_become_ports():
    text = bench.split_column(COLUMN)
    assert text.splitlines()[0] == ".subckt column_split FT BL BLB VDD VSS split_xa split_xb"
    assert "X1 split_xa BL xlatch_tail" in text and "X2 xlatch_tail BL split_xa" in text
    assert "X3 split_xb BLB xlatch_tail" in text
    assert "X4 xlatch_xa xlatch_ob" in text


def test_a_column_without_the_device_fails():
    with pytest.raises(SimulationFailed):
        bench.shifted_column(COLUMN.replace("sg13_lv_nmos", "sg13_hv_nmos"), "cross_nmos", 0.01)
    with pytest.raises(SimulationFailed):
        bench.column_subckt(".subckt ref_leg NREF FSOURCE VSS\n.ends\n")


def test_gate_drive_shift_and_meter():
    circuit = "xref nref fsource 0 ref_leg\nxcol ft fc pd pdb rwlt rwlc sbt_0 refc_0 nref dout vdd 0 bl blb 0 column\n"
    shifted = bench.shift_port(circuit, "rwlt", 0.01)
    assert "xcol ft fc pd pdb rwlt_shifted rwlc" in shifted
    assert "v_shift_rwlt rwlt_shifted rwlt 0.01" in shifted
    assert "v_meter_ref nref nref_meter 0" in bench.metered(circuit)
    with pytest.raises(SimulationFailed):
        bench.shift_port(circuit, "reft_0", 0.01)
    with pytest.raises(SimulationFailed):
        bench.metered(circuit.replace("xref", "xleg"))


def test_the_bench_refuses_unknown_modes_and_a_bare_run(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main(["fast"]) == 2
    assert bench.main(["threshold"]) == 1
    assert "signoff" in capsys.readouterr().err


def test_printed_figures_must_be_finite(capsys):
    bench.print_values({"rth_kohm": 3.2})
    assert capsys.readouterr().out == "rth_kohm = 3.2\n"
    with pytest.raises(SimulationFailed):
        bench.print_values({"rth_kohm": math.nan})


@pytest.mark.parametrize("held, late, expected", [(1.2, 1.2, True), (0.0, 0.0, False), (0.6, 1.2, True),
                                                  (0.6, 0.0, False), (0.0, 1.2, True)])
def test_a_slow_decision_is_taken_from_the_late_sample(held, late, expected):
    values = {"dout_preset": 0.0, "dout_held": held, "dout_late": late}
    assert bench.settled_decision(values, VDD) is expected


@pytest.mark.parametrize("preset, held, late", [(1.2, 1.2, 1.2), (0.0, 0.6, 0.6), (0.0, 1.2, 0.0)])
def test_an_unsettled_latch_fails(preset, held, late):
    with pytest.raises(SimulationFailed):
        bench.settled_decision({"dout_preset": preset, "dout_held": held, "dout_late": late}, VDD)


def test_a_missing_sample_fails():
    with pytest.raises(SimulationFailed):
        bench.settled_decision({"dout_preset": 0.0, "dout_held": 1.2}, VDD)


def test_the_margin_strobe_widens_the_latch_deck_and_leaves_the_normal_deck(monkeypatch):
    import latch_offset
    normal = latch_offset.deck(0.0)
    bodies = []
    monkeypatch.setattr(bench.ngspice_run, "run", lambda name, body: bodies.append(body) or {})
    monkeypatch.setattr(bench, "settled_decision", lambda values, vdd: False)
    latch = bench.Latch(1.2, "")
    latch.decide(0.0, latch_offset.COMMON_MV, latch_offset.NORMAL_SOURCE, strobe_ns=4.0)
    margin = bodies[-1]
    assert "tran 20p 7.5n" in margin and "4.0n {vdd} 4.150n 0" not in margin and "6.0n {vdd} 6.150n 0" in margin
    assert "meas tran dout_held find v(dout) at=6.6n" in margin
    latch.decide(0.0, latch_offset.COMMON_MV, latch_offset.NORMAL_SOURCE)
    assert bodies[-1] == normal
    assert latch_offset.deck(0.0) == normal
    assert latch_offset.STROBE_WIDTH == 2.0


def test_the_offset_search_passes_its_strobe_to_every_step(monkeypatch):
    widths = []
    monkeypatch.setattr(bench.Latch, "decide",
                        lambda self, mv, common, sources, extra="", strobe_ns=None: widths.append(strobe_ns) or mv > 1.0)
    found = bench.Latch(1.2, "").offset_mv(60.0, (1000.0, 1000.0), strobe_ns=4.0)
    assert found == pytest.approx(1.0, abs=0.2)
    assert widths and set(widths) == {4.0}

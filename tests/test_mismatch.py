import math

import pytest

from retrim import mismatch
from retrim.mismatch import MismatchError

KIT_TEXT = """
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor
+ sw_mm_sky130_fd_pr__res_generic_po = 1.200e-01 ;  poly
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  poly
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  head
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_poly_head_res = {1.0+corner_factor*0.0}
.param sw_rp1 = {48.2+corner_factor*0.0}
.param sw_cap_mim_ca = {2e-15+corner_factor*0.0}
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}
"""


@pytest.fixture
def kit():
    return mismatch.kit_coefficients(KIT_TEXT)


def test_kit_coefficients_read_the_leading_number(kit):
    assert kit["sw_sky130_fd_pr__res_high_po_rs"] == 325.0
    assert kit["sw_cap_mim_dw"] == 1.5e-7
    assert kit["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"] == 1.089e-2


def test_kit_text_without_parameters_fails():
    with pytest.raises(MismatchError):
        mismatch.kit_coefficients("* nothing here\n")


def test_sigma_vt_scales_with_area(kit):
    # pfet_01v8_lvt: the constant over sqrt(w l), no geometry factor
    assert mismatch.sigma_vt("sky130_fd_pr__pfet_01v8_lvt", 30, 3, kit) == pytest.approx(1.089e-2 / math.sqrt(90))
    assert mismatch.sigma_vt("sky130_fd_pr__pfet_01v8_lvt", 7.5, 3, kit) == pytest.approx(2 * 1.089e-2 / math.sqrt(90))


def test_sigma_vt_of_nfet_takes_the_geometry_factor(kit):
    factor = (0.008 * 8 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 56 + 0.999)
    assert mismatch.sigma_vt("sky130_fd_pr__nfet_01v8", 1, 1, kit) == pytest.approx(3.356e-3 * factor)


def test_sigma_vt_of_unknown_model_fails(kit):
    with pytest.raises(MismatchError):
        mismatch.sigma_vt("nokit_nfet", 1, 1, kit)


def test_sigma_r_of_generic_poly(kit):
    sigma, nominal = mismatch.sigma_r("sky130_fd_pr__res_generic_po", 4.5, 90, kit)
    assert nominal == pytest.approx(48.2 * 20)
    assert sigma == pytest.approx(48.2 * 20 * 0.12 / math.sqrt(405))


def test_sigma_r_of_high_poly_adds_head_and_body(kit):
    sigma, nominal = mismatch.sigma_r("sky130_fd_pr__res_high_po", 1.001, 9.753, kit)
    head, body = 345.8312 / 1.1558, 325.0 * 10.0 / 1.0
    assert nominal == pytest.approx(head + body)
    assert sigma == pytest.approx(math.hypot(head * 0.063 / math.sqrt(1.001), body * 0.0206 / math.sqrt(9.763)),
                                  rel=1e-3)


def test_mim_unit(kit):
    value, sigma = mismatch.mim_unit(1.0, 1.0, kit)
    assert value == pytest.approx(2e-15 * 1.15 ** 2)
    assert sigma == pytest.approx(value * 4.7e-3 / 1.15)


def test_mim_units_on_counts_off_pairs_by_their_share():
    bits = {0: (1, 1), 1: (2, 2), 5: (16, 0)}
    # fc = 0: each off pair of equal halves counts each unit by (1/2)^4; a bit with no bottom counts nothing
    assert mismatch.mim_units_on(bits, 0, 24) == pytest.approx(24 + 2 / 16 + 4 / 16)
    assert mismatch.mim_units_on(bits, 1, 24) == pytest.approx(24 + 1 + 4 / 16)
    assert mismatch.mim_units_on(bits, 32, 24) == pytest.approx(24 + 16 + 2 / 16 + 4 / 16)


ROWS = [("a", "a.x", 1e-3, "V", 32.032e6), ("a", "a.y", 1e-3, "V", 31.984e6), ("b", "b.z", 1.0, "ohm", 31.968e6)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_table_sums_in_quadrature_and_keeps_the_largest(rows):
    devices, summary, total = mismatch.table(rows, 32e6)
    assert [group for group, *_ in summary] == ["a", "b"]
    a, b = summary
    assert a[1] == pytest.approx(math.hypot(0.1, 0.05))
    assert a[2][0] == "a.x" and a[2][1] == pytest.approx(0.1)
    assert b[1] == pytest.approx(0.1)
    assert total == pytest.approx(math.sqrt(0.1 ** 2 + 0.05 ** 2 + 0.1 ** 2))


def test_table_keeps_the_sign_of_each_shift():
    devices, _, _ = mismatch.table(ROWS, 32e6)
    assert [round(pct, 6) for *_, pct in devices] == [0.1, -0.05, -0.1]


SCHEMATIC = """.subckt leaf vdd vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XR1 a vdd vss sky130_fd_pr__res_high_po W=0.35 L=30 mult=1 m=1
.ends
.subckt rosc_core vdd vss p q
xl vdd vss p q leaf
.ends rosc_core
"""


def extracted(lines):
    return [mismatch.parse("rosc_core", index, line) for index, line in enumerate(lines)]


def test_core_units_join_fingers_to_their_device():
    lines = ["X0 vss q p vss sky130_fd_pr__nfet_01v8 ad=0.58 w=2 l=1",
             "X1 p q vss vss sky130_fd_pr__nfet_01v8 ad=0.58 w=2 l=1",
             "X2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
             "X3 p vdd vss sky130_fd_pr__res_high_po_0p35 l=30"]
    units, spare = mismatch.core_units(extracted(lines), SCHEMATIC)
    names = {unit.name: unit for unit in units}
    assert sorted(names) == ["l.XM1", "l.XR1"]
    assert [line.name for line in names["l.XM1"].lines] == ["X0", "X1"]
    assert [line.name for line in spare] == ["X2"]


def test_core_units_refuse_a_device_that_matches_nothing():
    lines = ["X0 vss q p vss sky130_fd_pr__nfet_01v8 w=4 l=1", "X1 p vdd vss sky130_fd_pr__res_high_po_0p35 l=30",
             "X2 vss p q vss sky130_fd_pr__nfet_01v8 w=4 l=1"]
    with pytest.raises(MismatchError):
        mismatch.core_units(extracted(lines), SCHEMATIC)


def test_core_units_refuse_a_width_that_differs():
    lines = ["X0 vss q p vss sky130_fd_pr__nfet_01v8 w=3 l=1", "X1 p vdd vss sky130_fd_pr__res_high_po_0p35 l=30"]
    with pytest.raises(MismatchError):
        mismatch.core_units(extracted(lines), SCHEMATIC)


def test_perturbed_shifts_delvto_and_puts_a_resistance_in_series():
    netlist = (".subckt rosc_core vdd vss p q vint1 vint2\n"
               "X0 vss q p vss sky130_fd_pr__nfet_01v8 w=4 l=1\n"
               "X3 p vdd vss sky130_fd_pr__res_high_po_0p35 l=30\n.ends rosc_core\n")
    lines = [mismatch.parse("rosc_core", 0, "X0 vss q p vss sky130_fd_pr__nfet_01v8 w=4 l=1"),
             mismatch.parse("rosc_core", 1, "X3 p vdd vss sky130_fd_pr__res_high_po_0p35 l=30")]
    units = [mismatch.Unit("leaf", "l.XM1", "sky130_fd_pr__nfet_01v8", 4, 1, [lines[0]]),
             mismatch.Unit("leaf", "l.XR1", "sky130_fd_pr__res_high_po", 0.35, 30, [lines[1]], kind="r")]
    text = mismatch.perturbed(netlist, units)
    assert "X0 vss q p vss sky130_fd_pr__nfet_01v8_mm w=4 l=1 dvt={mm0}" in text
    assert "X3 p mmr1 vss sky130_fd_pr__res_high_po_0p35 l=30" in text
    assert "rmm1 mmr1 vdd {1e-3 + mm1}" in text


def test_perturbed_keeps_an_included_netlist():
    netlist = ('* cells\n.include "/b/wires.pex.spice"\n.subckt rosc_core vdd vss\nX0 vss vdd vss vss '
               'sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends rosc_core\n')
    text = mismatch.perturbed(netlist, [])
    assert text.splitlines()[:2] == ["* cells", '.include "/b/wires.pex.spice"']
    assert mismatch.outside(text) == ["* cells", '.include "/b/wires.pex.spice"']
    assert "X0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1" in text


MODELS = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = 0.3*(sw_tox_lv_corner)
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model nshort_model.1 nmos
.ends sky130_fd_pr__nfet_01v8
"""


def test_shifted_models_add_dvt_to_delvto():
    text = mismatch.shifted_models(MODELS, ["sky130_fd_pr__nfet_01v8"])
    assert text.startswith(".subckt sky130_fd_pr__nfet_01v8_mm d g s b mult=1 dvt=0\n")
    assert "+ delvto = {swx_vth*(0.008*8/l+0.992) + dvt}" in text
    assert text.rstrip().endswith(".ends sky130_fd_pr__nfet_01v8_mm")


def test_shifted_models_refuse_a_missing_model_or_delvto():
    with pytest.raises(MismatchError):
        mismatch.shifted_models(MODELS, ["sky130_fd_pr__pfet_01v8"])
    with pytest.raises(MismatchError):
        mismatch.shifted_models(MODELS.replace("+ delvto", "* + delvto"), ["sky130_fd_pr__nfet_01v8"])


def test_group_of_unknown_device_fails():
    with pytest.raises(MismatchError):
        mismatch.group_of("nocell", "x.XM9")


def test_markdown_lists_each_group_and_the_sum():
    _, summary, total = mismatch.table(ROWS, 32e6)
    text = mismatch.markdown(summary, total, {"a": 2, "b": 1})
    assert "| a | 2 | 0.112 | 55.6 % | a.x +0.100 |" in text
    assert "| all, in quadrature | 3 | 0.150 | 100 % | |" in text


def test_extracted_leaf_devices_group_by_model():
    assert mismatch.group_of("rtrim", "rtrim.X12", "sky130_fd_pr__res_generic_po") == "resistor segments (rtrim)"
    assert mismatch.group_of("rtrim", "rtrim.X13", "sky130_fd_pr__nfet_01v8") == "rtrim switches and inverters"
    assert mismatch.group_of("rtrim", "rtrim.XRg0_0") == "resistor segments (rtrim)"


CTRIM = """.subckt ctrim vint vss vdd fc0 fc5
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 vint b0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 vss b0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 vint b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 vint b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 vint vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 b0 fc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ctrim
"""


def test_ctrim_units_count_bits_and_leave_the_dummy_ring():
    bits, direct = mismatch.ctrim_units(CTRIM)
    assert bits == {0: (1, 1), 5: (2, 0)}
    assert direct == 1


def test_ctrim_unit_on_an_unknown_net_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.ctrim_units(CTRIM.replace("X6 vint vss", "X6 vint vdd"))


LEAVES = """.subckt rosc_core vdd vss
X0 vdd vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
X1 vdd vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
.ends
.subckt rtrim vr vss vdd tc0
X0 n1 tc0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X1 vss tc0 n1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X2 vr n1 sky130_fd_pr__res_generic_po w=4 l=50
X3 vr n1 sky130_fd_pr__res_generic_po w=4 l=50
X4 vss tc0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends
.subckt startup vdd vss
.ends
.subckt ctrim vint vss
.ends
.subckt outbuf vdd vss
.ends
"""
CORE = """.subckt bias vdd vss
XMN1 vdd vss vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=2
.ends
.subckt rosc_core vdd vss
xbias vdd vss bias
.ends
"""


def test_a_drawn_devices_fingers_are_one_unit_its_resistors_are_not():
    units, _ = mismatch.units_of(LEAVES, CORE, mismatch.kit())
    rtrim = [unit for unit in units if unit.cell == "rtrim"]
    switches = [unit for unit in rtrim if unit.model.endswith("nfet_01v8")]
    assert len(switches) == 1 and switches[0].w == pytest.approx(12.0) and len(switches[0].lines) == 2
    assert sum(unit.model.endswith("generic_po") for unit in rtrim) == 2
    assert not any("diode" in unit.model for unit in units)

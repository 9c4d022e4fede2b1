import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = """* cells
.subckt tl_sampler VDD VSS VC VCM INP INN
X1 ts bs cap_cmim l=18.22u w=18.22u
X2 VSS VSS cap_cmim l=5u w=5u
X3 bs ts cap_cmim l=18.22u w=18.22u
X4 tr br cap_cmim l=18.22u w=18.22u
.ends
.subckt tl_preamp VDD VSS INP INN OUTP OUTN VBN EN
X0 tail INN OUTP VSS sg13_lv_nmos ad=0.95p w=5u l=0.5u
X1 OUTN INP tail VSS sg13_lv_nmos ad=0.95p w=5u l=0.5u
X2 tail INP OUTN VSS sg13_lv_nmos w=5u l=0.5u
X3 tail VSS tail VSS sg13_lv_nmos w=5u l=0.5u
.ends
.subckt tl_strongarm VDD VSS INP INN CLK OUTP OUTN
xmin1 diffn INP tail VSS sg13_lv_nmos w=8u l=0.3u ng=4
.ends
"""


def test_set_params_replaces_named_defaults_only():
    text = "title\n.param vc=0.575 sign=1 dheld=1m\n.param t_s=20n\nvstep vc lf pwl(0 {sign*dheld/2})\n"
    out = bench.set_params(text, {"sign": -1, "dheld": "10m"})
    assert ".param vc=0.575 sign=-1 dheld=10m" in out
    assert "{sign*dheld/2}" in out
    assert ".param t_s=20n" in out


def test_set_params_refuses_a_missing_name():
    with pytest.raises(bench.BenchError, match="trim"):
        bench.set_params(".param vc=0.5\n", {"trim": 0.1})


def test_set_params_does_not_match_inside_longer_names():
    out = bench.set_params(".param t_s=20n t_s2=40n\n", {"t_s": "30n"})
    assert ".param t_s=30n t_s2=40n" in out


def test_figures_reads_name_equals_number_lines():
    log = "gain = 4.374983e+00\nvocm = 6.6e-01\n  meas failed!\nheld_mv = -9.42000e-01\n"
    assert bench.figures(log) == {"gain": 4.374983, "vocm": 0.66, "held_mv": -0.942}


def test_figures_skips_garbled_lines():
    assert bench.figures("gain = 4.3 V\ngain4.3\ndelay = targ= 1e-9\n") == {}


def test_need_names_the_missing_figure():
    with pytest.raises(bench.BenchError, match="delay_ns"):
        bench.need({"held_mv": 1.0}, "chain", "held_mv", "delay_ns")


def test_hold_units_take_both_orientations_of_c_s_only():
    units = bench.hold_units(NETLIST)
    assert len(units) == 2
    assert all(unit.split()[1:3] == ["ts", "bs"] for unit in units)
    assert all("l=18.22u w=18.22u" in unit for unit in units)


def test_hold_units_refuse_a_sampler_without_them():
    with pytest.raises(bench.BenchError):
        bench.hold_units(NETLIST.replace(" ts bs ", " tx bs ").replace(" bs ts ", " bs tx "))


def test_input_device_sums_fingers_on_the_gate():
    assert bench.input_device(NETLIST, "tl_preamp", "INP") == (10.0, 0.5)
    assert bench.input_device(NETLIST, "tl_strongarm", "INP") == (8.0, 0.3)


def test_input_device_refuses_a_missing_gate_or_mixed_lengths():
    with pytest.raises(bench.BenchError):
        bench.input_device(NETLIST, "tl_preamp", "VBN")
    mixed = NETLIST.replace("X2 tail INP OUTN VSS sg13_lv_nmos w=5u l=0.5u",
                            "X2 tail INP OUTN VSS sg13_lv_nmos w=5u l=0.13u")
    with pytest.raises(bench.BenchError):
        bench.input_device(mixed, "tl_preamp", "INP")


@pytest.mark.parametrize("text, value", [("5u", 5e-6), ("0.5u", 0.5e-6), ("2.2p", 2.2e-12),
                                         ("10meg", 1e7), ("3", 3.0), ("1.5e-6", 1.5e-6)])
def test_si_scales(text, value):
    assert bench.si(text) == pytest.approx(value)


def test_si_refuses_garbage():
    with pytest.raises(bench.BenchError):
        bench.si("5um")


@pytest.fixture(scope="module")
def order_figures():
    return bench.figures("\n".join(bench.order_lines(0.37e-3, 1.9e-3)))


def test_order_lines_read_back_as_figures(order_figures):
    assert len(order_figures) == 28
    assert all(name.startswith("order_") for name in order_figures)


def test_order_lines_at_typical_figures(order_figures):
    assert order_figures["order_offset_mv"] == pytest.approx(5.7)
    assert order_figures["order_fixed_error_mv"] == pytest.approx(5.7, abs=0.1)
    assert order_figures["order_fixed_drift_error_ppm"] == pytest.approx((5.7 + 0.825) * 60, abs=6)
    assert abs(order_figures["order_bursts_error_mv"]) < 0.05
    assert abs(order_figures["order_bursts_drift_error_mv"]) < 0.05
    assert abs(order_figures["order_each_pair_noiseless_error_mv"]) == pytest.approx(5.7, abs=0.13)
    assert 5.7 - 4 * 0.37 < order_figures["order_each_pair_band_mv"] < 5.7 - 2 * 0.37


def test_order_lines_scale_with_the_offset_sigma():
    figures = bench.figures("\n".join(bench.order_lines(0.37e-3, 0.95e-3)))
    assert figures["order_fixed_noiseless_error_mv"] == pytest.approx(2.85, abs=0.05)


@pytest.mark.parametrize("noise, offset_sigma", [(float("nan"), 1.9e-3), (0.37e-3, 0.0)])
def test_order_lines_refuse_garbled_inputs(noise, offset_sigma):
    with pytest.raises(ValueError):
        bench.order_lines(noise, offset_sigma)

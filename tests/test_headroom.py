import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import headroom  # noqa: E402
from headroom import HeadroomError  # noqa: E402

NFET = "m.xdut.xbq1.xgain.xm1.msky130_fd_pr__nfet_01v8"
PFET = "m.xdut.xbq1.xgain.xm2.msky130_fd_pr__pfet_01v8"


def printed(label, plot, vod, devices):
    lines = [f"@case {label} {plot}", f"vod = {vod:.10e}"]
    for device, values in devices.items():
        lines += [f"@{device}[{name}] = {value:.10e}" for name, value in values.items()]
    return lines


NFET_VALUES = {"vds": 0.43, "vgs": 0.74, "vth": 0.67, "vdsat": 0.10, "id": 1e-5}
PFET_VALUES = {"vds": 1.21, "vgs": 1.21, "vth": 0.95, "vdsat": 0.25, "id": 1e-5}
GOOD = "\n".join(["Doing analysis at TEMP = 27.000000", "No. of Data Rows : 1",
                  *printed("normal_rest_0.8", "op1", 1e-14, {NFET: NFET_VALUES, PFET: PFET_VALUES}),
                  "Doing analysis at TEMP = 27.000000",
                  *printed("normal_peak+_0.8", "op2", 0.2, {NFET: NFET_VALUES | {"vds": 0.2}, PFET: PFET_VALUES})])
LABELS = ["normal_rest_0.8", "normal_peak+_0.8"]


# margins

def test_margin_nmos():
    assert headroom.margin(False, 0.43, 0.10) == pytest.approx(0.33)


def test_margin_pmos_uses_source_drain_voltage():
    assert headroom.margin(True, -1.21, -0.25) == pytest.approx(0.96)
    assert headroom.margin(True, -1.21, 0.25) == pytest.approx(0.96)


def test_margin_negative_in_triode():
    assert headroom.margin(False, 0.05, 0.20) == pytest.approx(-0.15)
    assert headroom.margin(True, -0.05, -0.20) == pytest.approx(-0.15)


def test_physical_turns_pmos_signs_back():
    values = headroom.physical(PFET_VALUES, True)
    assert values["vds"] == -1.21 and values["vdsat"] == -0.25 and values["vth"] == -0.95
    assert values["id"] == 1e-5
    assert headroom.margin(True, values["vds"], values["vdsat"]) == pytest.approx(0.96)
    assert headroom.physical(NFET_VALUES, False) == NFET_VALUES


@pytest.mark.parametrize("order", [("rest", "peak"), ("peak", "rest")])
def test_worst_picks_smallest_margin_in_either_order(order):
    values = {"rest": {"vds": 0.5, "vdsat": 0.1, "id": 1e-5}, "peak": {"vds": 0.2, "vdsat": 0.15, "id": 1e-5}}
    readings = {case: values[case] for case in order}
    assert headroom.worst(readings, False) == (pytest.approx(0.05), "peak")


def test_worst_skips_off_cases_and_off_devices():
    readings = {"rest": {"vds": 0.5, "vdsat": 0.1, "id": 1e-5}, "peak": {"vds": 0.0, "vdsat": 0.1, "id": 5e-10}}
    assert headroom.worst(readings, False) == (pytest.approx(0.4), "rest")
    assert headroom.worst({"peak": readings["peak"]}, False) is None


def test_worst_pmos():
    readings = {"rest": {"vds": -0.9, "vdsat": -0.2, "id": 2e-5}, "peak": {"vds": -0.4, "vdsat": -0.3, "id": 2e-5}}
    assert headroom.worst(readings, True) == (pytest.approx(0.1), "peak")


# ngspice output

def test_read_cases():
    results = headroom.read_cases(GOOD, LABELS, [NFET, PFET])
    assert results["normal_peak+_0.8"]["vod"] == pytest.approx(0.2)
    assert results["normal_peak+_0.8"][NFET]["vds"] == pytest.approx(0.2)
    assert results["normal_rest_0.8"][PFET] == pytest.approx(PFET_VALUES)


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("[vdsat] = 1.0000000000e-01", "[vdsat] = nan"), "nan"),
    (lambda text: text.replace("[vgs] = 7.4000000000e-01", "[vgs] = 7.4.0e-01"), "cannot read"),
    (lambda text: text.replace(f"@{PFET}[id] = 1.0000000000e-05", ""), "no id for"),
    (lambda text: text.replace("vod = 2.0000000000e-01", ""), "no output voltage"),
    (lambda text: text.replace("normal_peak+_0.8 op2", "normal_peak+_0.8 op1"), "did not converge"),
    (lambda text: text.replace("@case normal_peak+_0.8 op2", "@case mode9_peak+_0.8 op2"), "unexpected case"),
    (lambda text: text.split("@case normal_peak+")[0], "no output voltage"),
    (lambda text: "Error: unknown subckt: xdut\n", "no output voltage"),
])
def test_read_cases_rejects_garbled_output(damage, words):
    with pytest.raises(HeadroomError, match=words.replace("+", r"\+")):
        headroom.read_cases(damage(GOOD), LABELS, [NFET, PFET])


def test_devices_of_listing():
    log = f"  2395 : {NFET} a b c 0 xdut:nshort_model l= 5e-01\n  2920 : {PFET} d e f f xdut:pshort_model\n  7550 : vdd vdd 0 1.8\n"
    assert headroom.devices_of(log) == sorted([NFET, PFET])
    assert headroom.short_name(NFET) == "xbq1.xgain.xm1"
    with pytest.raises(HeadroomError, match="no MOSFET"):
        headroom.devices_of("  7550 : vdd vdd 0 1.8\n")
    with pytest.raises(HeadroomError, match="no kit"):
        headroom.devices_of("  12 : m.xdut.xm1.mnokit_nfet a b c 0 nmodel\n")


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")
def test_failed_ngspice_run(tmp_path):
    with pytest.raises(HeadroomError, match="ngspice failed"):
        headroom.simulate(tmp_path, "broken", "* broken\nxa a b nosuchcell\n.control\nop\n.endc\n.end\n")


# corner, models and deck

def write_library(folder):
    (folder / "inner.spice").write_text(".lib fast\n.include fets_ff.spice\n.endl fast\n")
    (folder / "top.spice").write_text(
        "* kit\n.lib ff\n.param corner_factor=1\n.lib inner.spice fast\n.include parameters_res_nom.spice\n"
        ".include parameters_cap_nom.spice\n.include res_typical__cap_typical.spice\n.endl ff\n"
        ".lib tt\n.include fets_tt.spice\n.endl tt\n")
    for name in ("fets_ff", "parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical",
                 "parameters_res_low", "parameters_cap_low", "res_low__cap_low"):
        (folder / f"{name}.spice").write_text("* models\n")
    return folder / "top.spice"


def test_models_follow_nested_sections_and_swap_passives(tmp_path):
    library = write_library(tmp_path)
    nominal = headroom.models("ff", library=library)
    assert nominal == [".param corner_factor=1", f".include {tmp_path}/fets_ff.spice",
                       f".include {tmp_path}/parameters_res_nom.spice", f".include {tmp_path}/parameters_cap_nom.spice",
                       f".include {tmp_path}/res_typical__cap_typical.spice"]
    low = headroom.models("ff", "low", "low", library=library)
    assert low[2:] == [f".include {tmp_path}/parameters_res_low.spice", f".include {tmp_path}/parameters_cap_low.spice",
                       f".include {tmp_path}/res_low__cap_low.spice"]


def test_models_fail_without_passive_corner_or_file(tmp_path):
    library = write_library(tmp_path)
    with pytest.raises(HeadroomError, match="no passive corner"):
        headroom.models("tt", "high", "high", library=library)
    with pytest.raises(HeadroomError, match="missing files"):
        headroom.models("ff", "high", "high", library=library)
    with pytest.raises(HeadroomError, match="no section ss"):
        headroom.models("ss", library=library)


def test_corner_from_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nparams = { vddd = 1.8 }\n\n'
                      '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\nres = "high"\ncap = "high"\n'
                      'params = { vddd = 1.98 }\n')
    assert headroom.corner("ss_cold", limits) == {"name": "ss_cold", "process": "ss", "temp": -40, "vdda": 1.62,
                                                  "vddd": 1.98, "res": "high", "cap": "high"}
    assert headroom.corner("tt", limits)["res"] == "nom"
    with pytest.raises(HeadroomError, match="no corner nokit"):
        headroom.corner("nokit", limits)


def test_netlist_includes_cells_in_order_without_sequencer(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "models", lambda *arguments: ["* models"])
    for cell in (*headroom.CELLS, "sequencer"):
        (tmp_path / f"{cell}.spice").write_text("* cell\n")
    settings = {"name": "tt", "process": "tt", "temp": 27, "vdda": 1.8, "vddd": 1.8, "res": "nom", "cap": "nom"}
    text = headroom.netlist(settings, tmp_path)
    included = [line.split("/")[-1] for line in text.split("\n") if line.startswith(".include")]
    assert included == ["pole.spice", "gain1.spice", "ssf_p.spice", "gain2.spice", "ssf_n.spice", "bias.spice",
                        "levelshift.spice", "testmux.spice", "biquad1.spice", "biquad2.spice", "hueline.spice"]
    assert "xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core" in text
    (tmp_path / "ssf_n.spice").unlink()
    with pytest.raises(HeadroomError, match="ssf_n.spice"):
        headroom.netlist(settings, tmp_path)


def test_control_sets_mode_levels():
    settings = {"vddd": 1.98}
    text = headroom.control({"mode1_peak+_1": ("mode1", 1.0, 0.3), "mode2_rest_1": ("mode2", 1.0, 0.0)}, settings)
    first, second = text.split("op\n")[:2]
    assert "alter vinp dc = 1.15" in first and "alter vinn dc = 0.85" in first
    for pin, level in {"pd_b": 1.98, "en2": 0, "flat": 0, "tst": 1.98, "clamp": 0, "fc": 0}.items():
        assert f"alter v{pin} dc = {level:g}\n" in first
    for pin, level in {"pd_b": 1.98, "en2": 1.98, "tst": 0, "flat": 1.98}.items():
        assert f"alter v{pin} dc = {level:g}\n" in second


def test_input_beyond_supply_fails():
    settings = {"vdda": 1.8}
    assert headroom.within(settings, "normal_peak-_0.8", -0.45) == -0.45
    with pytest.raises(HeadroomError, match="beyond the supply"):
        headroom.within(settings, "normal_peak+_0.8", 8.57)


# crossings

BASE = {"name": "tt", "process": "tt", "temp": 27, "vdda": 1.8, "vddd": 1.8, "res": "nom", "cap": "nom"}


def test_crossing_moves_only_what_is_given():
    moved = headroom.crossing(BASE, vdda=1.62, temp=125, passives="high")
    assert (moved["process"], moved["vdda"], moved["vddd"], moved["temp"]) == ("tt", 1.62, 1.8, 125)
    assert moved["res"] == moved["cap"] == "high"
    assert moved["name"] != "tt" and BASE["temp"] == 27


def test_crossing_without_changes_keeps_the_corner():
    assert headroom.crossing(BASE) == BASE


@pytest.mark.parametrize("supply", ["vdda", "vddd"])
def test_crossing_refuses_a_supply_out_of_range(supply):
    with pytest.raises(HeadroomError):
        headroom.crossing(BASE, **{supply: 18})

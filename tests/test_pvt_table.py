import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pvt"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "pvt"))

import grid  # noqa: E402
import pvt_table  # noqa: E402
from pvt_table import GridError  # noqa: E402

BENCHES = {
    "ac": ["f3db_mhz", "peaking_db", "atten_100m_db"],
    "hd3": ["hd3_dbc"],
    "noise": ["vn_uvrms"],
    "stability": ["pm_bq1_deg", "pm_bq2_deg"],
    "rc": ["rc_ns"],
}
CELLS = "* The cells of bench ac\n* biquad2, extracted by Magic\n.subckt biquad2 a b\n.ends\n* gain1\n* ssf_p\n"


def title(point):
    line = f"Circuit: * run at {point['process']}, {point['vdda']:g} v, {point['temp']:g} c"
    if point["passives"] != "typ":
        line += f", res {point['passives']}, cap {point['passives']}"
    return line


def runs(bench):
    """Run folder suffixes of a bench, and the values.toml key suffix that can give a figure its own value."""
    yield "", ""
    if bench in ("ac", "hd3"):
        for vcm in pvt_table.COMMON_MODE_ENDS:
            yield f"_vcm_{vcm}", f"@{vcm}"


def write_run(folder, points, values):
    for point in points:
        for bench, names in BENCHES.items():
            for suffix, key in runs(bench):
                run = folder / "spec" / bench / (point["name"] + suffix)
                write_bench(run, point, bench, names, values[point["name"]], key)


def write_bench(run, point, bench, names, figures, key):
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS if bench != "rc" else "* The cells of bench rc\n")
    lines = [f"{name} = {figures.get(name + key, figures[name])!r}" for name in names]
    if bench == "hd3":
        (run / "run.log").write_text(title(point) + "\ngain_4m = 1.25\n")
        (run / "post.log").write_text("\n".join(lines) + "\n")
    else:
        (run / "run.log").write_text("\n".join([title(point), *lines]) + "\n")


@pytest.fixture
def case(tmp_path):
    points = pvt_table.load_points(CASES / "grid.toml")
    with open(CASES / "values.toml", "rb") as handle:
        values = tomllib.load(handle)
    write_run(tmp_path / "run", points, values)
    return tmp_path, points


def run_case(folder, points):
    rows = pvt_table.load_rows(CASES / "limits.toml")
    figures = [row["figure"] for row in rows] + [pvt_table.RC_FIGURE]
    values, _ = pvt_table.read_run(folder / "run", points, figures)
    return rows, values, pvt_table.analyse(rows, points, values, "reference")


def row(name):
    return next(item for item in pvt_table.load_rows(CASES / "limits.toml") if item["name"] == name)


def test_known_answer(case):
    folder, points = case
    _, values, result = run_case(folder, points)

    assert result["exempt"] == ["ff_1v62_m40_high", "ss_1v98_125_low"]
    assert result["predicted"]["tt_1v62_m40_high"] == pytest.approx(25 / 1.249)
    assert result["predicted"]["ss_1v98_125_low"] == pytest.approx(25 / 0.806)
    assert result["worst"] == {
        "corner_3db": "ss_1v98_125_low",
        "peaking": "ss_1v98_125_low",
        "atten_100m": "fs_1v62_27_typ",
        "hd3": "ff_1v62_m40_high",
        "noise": "sf_1v62_27_typ",
        "stability_bq1": "ss_1v62_27_typ",
        "stability_bq2": "sf_1v62_27_typ",
        "corner_3db_vcm_0v9": "ss_1v98_125_low",
        "corner_3db_vcm_1v1": "ss_1v98_125_low",
        "hd3_vcm_0v9": "ff_1v62_m40_high",
        "hd3_vcm_1v1": "tt_1v62_27_typ",
    }
    assert result["worst_held"] == "tt_1v98_125_low"
    assert values["tt_1v62_27_typ"]["hd3.hd3_dbc@vcm_1.1"] == -38.5
    assert values["tt_1v62_27_typ"]["ac.f3db_mhz@vcm_0.9"] == 23.5
    assert sorted(result["misses"]) == sorted([
        ("corner_3db", "tt_1v62_m40_high", 19.9),
        ("corner_3db", "tt_1v98_125_low", 31.2),
        ("peaking", "ss_1v98_125_low", 1.2),
        ("hd3", "ff_1v62_m40_high", -39.5),
        ("corner_3db_vcm_0v9", "tt_1v62_m40_high", 19.9),
        ("corner_3db_vcm_0v9", "tt_1v98_125_low", 31.2),
        ("corner_3db_vcm_1v1", "tt_1v62_m40_high", 19.9),
        ("corner_3db_vcm_1v1", "tt_1v98_125_low", 31.2),
        ("hd3_vcm_0v9", "ff_1v62_m40_high", -39.5),
        ("hd3_vcm_1v1", "ff_1v62_m40_high", -39.5),
        ("hd3_vcm_1v1", "tt_1v62_27_typ", -38.5),
    ])


def test_active_share(case):
    folder, points = case
    _, _, result = run_case(folder, points)

    group = (1.62, 27.0, "typ")
    assert result["shares"][group]["sf"] == pytest.approx(-3.0)
    assert result["shares"][group]["ff"] == pytest.approx(2.5)
    assert result["worst_group"] == group
    cold = result["shares_rc"][(1.62, -40.0, "high")]["ff"]
    assert cold == pytest.approx(100 * (19.5 * 50.04 / (19.9 * 49.96) - 1))
    assert set(result["shares"]) == {group, (1.62, -40.0, "high"), (1.98, 125.0, "low")}


def test_rule_edges():
    corner = row("corner_3db")
    values = {"reference": {"ac.f3db_mhz": 25.0, "rc.rc_ns": 40.0}}
    products = {"reference": 1.0}
    cases = {"low_inside": 1.2499, "low_outside": 1.2501, "high_inside": 0.8065, "high_outside": 0.8064}
    for name, product in cases.items():
        values[name] = {"ac.f3db_mhz": 25.0, "rc.rc_ns": 40.0 * product}
        products[name] = product
    assert pvt_table.rc_products(values, "reference") == pytest.approx(products)
    assert pvt_table.exempt_points(corner, values, products, "reference") == ["low_outside", "high_outside"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_max_row(order):
    peaking = row("peaking")
    values = {"small": {"ac.peaking_db": 0.2}, "large": {"ac.peaking_db": 0.9}}
    assert pvt_table.worst(peaking, values, list(values)[::order]) == "large"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_min_row(order):
    margin = row("stability_bq1")
    values = {"small": {"stability.pm_bq1_deg": 48.0}, "large": {"stability.pm_bq1_deg": 70.0}}
    assert pvt_table.worst(margin, values, list(values)[::order]) == "small"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_row(order):
    corner = row("corner_3db")
    values = {"low": {"ac.f3db_mhz": 21.0}, "high": {"ac.f3db_mhz": 30.5}}
    assert pvt_table.worst(corner, values, list(values)[::order]) == "high"


def test_sign_of_a_miss():
    hd3 = row("hd3")
    values = {"met": {"hd3.hd3_dbc": -41.0}, "missed": {"hd3.hd3_dbc": -39.0}}
    assert pvt_table.misses([hd3], values, []) == [("hd3", "missed", -39.0)]
    attenuation = row("atten_100m")
    values = {"met": {"ac.atten_100m_db": 41.0}, "missed": {"ac.atten_100m_db": 39.0}}
    assert pvt_table.misses([attenuation], values, []) == [("atten_100m", "missed", 39.0)]


def test_exempt_point_keeps_its_other_misses(case):
    folder, points = case
    _, _, result = run_case(folder, points)
    assert ("hd3", "ff_1v62_m40_high", -39.5) in result["misses"]
    assert not any(miss[:2] == ("corner_3db", "ff_1v62_m40_high") for miss in result["misses"])


def test_pending_block_in_place(case):
    folder, points = case
    rows, values, result = run_case(folder, points)
    block = pvt_table.pending_block(points, values, result, "ac.f3db_mhz")
    before = (CASES / "pending").read_text().splitlines()
    after = pvt_table.rewrite_pending("\n".join(before) + "\n", block).splitlines()

    assert after[:2] == before[:2]
    assert after[-1] == before[-1]
    assert after[2] == pvt_table.BEGIN_MARKER and after[-2] == pvt_table.END_MARKER
    keys = [line.split()[0] for line in after[3:-2]]
    assert keys == ["pvt_exempt_ff_1v62_m40_high", "pvt_exempt_ss_1v98_125_low"]
    assert "pvt_exempt_stale_point" not in "\n".join(after)
    assert "1.251" in after[3] and "19.98 MHz" in after[3] and "19.50 MHz" in after[3]
    assert pvt_table.rewrite_pending("\n".join(after) + "\n", block).splitlines() == after


def test_pending_block_appended_and_broken():
    block = [pvt_table.BEGIN_MARKER, "pvt_exempt_x reason", pvt_table.END_MARKER]
    assert pvt_table.rewrite_pending("row reason\n", block) == "row reason\n" + "\n".join(block) + "\n"
    with pytest.raises(GridError, match="marker"):
        pvt_table.rewrite_pending(f"{pvt_table.BEGIN_MARKER}\nrow reason\n", block)
    with pytest.raises(GridError, match="marker"):
        pvt_table.rewrite_pending(f"{pvt_table.END_MARKER}\n{pvt_table.BEGIN_MARKER}\n", block)


def test_key_format():
    assert pvt_table.exempt_key("sf_1v62_m40_high") == "pvt_exempt_sf_1v62_m40_high"
    assert ":" not in pvt_table.exempt_key("sf_1v62_m40_high")


def replace(path, text):
    return lambda run: (run / path).write_text(text)


def append(path, text):
    return lambda run: (run / path).write_text((run / path).read_text() + text)


def remove(path):
    return lambda run: shutil.rmtree(run / path) if (run / path).is_dir() else (run / path).unlink()


DAMAGES = [
    (remove("spec/noise/sf_1v62_27_typ"), "sf_1v62_27_typ: no output of bench noise"),
    (replace("spec/ac/fs_1v62_27_typ/run.log",
             "Circuit: * run at fs, 1.62 v, 27 c\nf3db_mhz = 24.1\npeaking_db = 0\n"),
     "fs_1v62_27_typ: bench ac printed no atten_100m_db"),
    (replace("spec/hd3/tt_1v62_27_typ/post.log", "hd3_dbc = nan\n"), "tt_1v62_27_typ: hd3.hd3_dbc reads nan"),
    (replace("spec/hd3/ss_1v62_27_typ/post.log", "hd3_dbc = -4l.0\n"), "ss_1v62_27_typ: hd3.hd3_dbc = -4l.0 is not"),
    (append("spec/rc/reference/run.log", 'Error: RHS "x" invalid\n'), "reference: bench rc failed"),
    (replace("spec/hd3/ff_1v62_27_typ/post.log", "Traceback (most recent call last):\n"),
     "ff_1v62_27_typ: bench hd3 failed"),
    (remove("spec/noise/ss_1v98_125_low/cells.spice"), "ss_1v98_125_low: bench noise left no cells.spice"),
    (replace("spec/ac/ss_1v98_125_low/cells.spice", "* The cells of bench ac\n* biquad2\n"), "different netlists"),
    (replace("spec/stability/tt_1v98_125_low/run.log", "Circuit: * run at tt, 1.8 v, 27 c\npm_bq1_deg = 60\n"),
     "tt_1v98_125_low: bench stability ran at another corner"),
]


@pytest.mark.parametrize("damage, message", DAMAGES)
def test_damaged_run_fails(case, damage, message):
    folder, points = case
    damage(folder / "run")
    with pytest.raises(GridError, match=re.escape(message)):
        run_case(folder, points)


def test_command_line(case, capsys):
    folder, _ = case
    pending = folder / "pending"
    shutil.copy(CASES / "pending", pending)
    output = folder / "pvt.rst"
    arguments = [str(folder / "run"), "--grid", str(CASES / "grid.toml"), "--limits", str(CASES / "limits.toml"),
                 "--run", "signoff sim example", "--circuit", "abc1234", "--pending", str(pending), "-o", str(output)]
    assert pvt_table.main(arguments) == 0
    text = output.read_text()
    assert text.startswith(".. generated by scripts/pvt_table.py")
    assert "signoff sim example" in text.splitlines()[0] and "abc1234" in text.splitlines()[0]
    assert "with biquad2 extracted by Magic, and gain1 and ssf_p on their schematics, on the circuit" in text
    assert "pvt_exempt_ss_1v98_125_low" in pending.read_text()

    shutil.rmtree(folder / "run/spec/rc/tt_1v62_27_typ")
    output.unlink()
    assert pvt_table.main(arguments) == 1
    assert "tt_1v62_27_typ: no output of bench rc" in capsys.readouterr().err
    assert not output.exists()


def test_real_logs(tmp_path):
    point = dict(name="reference", process="tt", vdda=1.8, vddd=1.8, temp=27.0, passives="typ")
    for bench in BENCHES:
        run = tmp_path / "spec" / bench / "reference"
        run.mkdir(parents=True)
        shutil.copy(CASES / f"logs/{bench}.run.log", run / "run.log")
        shutil.copy(CASES / "logs/cells.spice", run / "cells.spice")
        if (CASES / f"logs/{bench}.post.log").exists():
            shutil.copy(CASES / f"logs/{bench}.post.log", run / "post.log")
    figures = ["ac.f3db_mhz", "ac.peaking_db", "hd3.hd3_dbc", "noise.vn_uvrms", "stability.pm_bq2_deg", "rc.rc_ns"]
    values, cells = pvt_table.read_run(tmp_path, [point], figures)
    values = values["reference"]
    assert pvt_table.describe_netlist(cells) == ("biquad2 extracted by Magic, and testmux, bias, pole, gain1 and ssf_p "
                                                 "on their schematics")
    assert values == pytest.approx({"ac.f3db_mhz": 24.00897, "ac.peaking_db": 0.0, "hd3.hd3_dbc": -43.7971,
                                    "noise.vn_uvrms": 425.31529098, "stability.pm_bq2_deg": 72.2844,
                                    "rc.rc_ns": 42.780491486})


def test_grid_points():
    points = grid.points()
    names = [point["name"] for point in points]
    assert len(points) == 91 and len(set(names)) == 91
    assert names[0] == "reference"
    assert "sf_1v62_m40_high" in names and "fs_1v98_125_low" in names
    assert all(point["vdda"] + point["vddd"] == pytest.approx(3.6) for point in points)
    assert next(point for point in points if point["name"] == "ss_1v98_27_typ")["vddd"] == 1.62


def test_grid_file_is_current():
    assert (ROOT / "pvt/grid.toml").read_text() == grid.render()


def test_pending_rows_of_misses(case):
    folder, points = case
    rows, values, result = run_case(folder, points)
    block = pvt_table.pending_block(points, values, result, "ac.f3db_mhz", rows)
    missed = {line.split()[0]: line for line in block if line.startswith("pvt_miss_")}

    assert list(missed) == ["pvt_miss_corner_3db", "pvt_miss_peaking", "pvt_miss_hd3", "pvt_miss_corner_3db_vcm_0v9",
                            "pvt_miss_corner_3db_vcm_1v1", "pvt_miss_hd3_vcm_0v9", "pvt_miss_hd3_vcm_1v1"]
    assert "worst -39.50 dBc at ff_1v62_m40_high, and at tt_1v62_27_typ" not in missed["pvt_miss_hd3_vcm_1v1"]
    assert "worst -38.50 dBc at tt_1v62_27_typ, and at ff_1v62_m40_high" in missed["pvt_miss_hd3_vcm_1v1"]
    assert "2 grid points that the RC product does not exempt" in missed["pvt_miss_corner_3db"]
    assert "worst 31.20 MHz at tt_1v98_125_low, and at tt_1v62_m40_high" in missed["pvt_miss_corner_3db"]
    assert "worst 1.200 dB at ss_1v98_125_low" in missed["pvt_miss_peaking"]
    assert "exempt" not in missed["pvt_miss_hd3"] and "-39.50 dBc at ff_1v62_m40_high" in missed["pvt_miss_hd3"]
    assert block.index(missed["pvt_miss_corner_3db"]) > max(block.index(line) for line in block
                                                             if line.startswith("pvt_exempt_"))


def test_miss_reason_worst_in_both_orders():
    hd3 = row("hd3")
    one = [("hd3", "a_point", -38.0), ("hd3", "b_point", -39.0)]
    assert "worst -38.00 dBc at a_point, and at b_point" in pvt_table.miss_reason(hd3, one)
    assert "worst -38.00 dBc at a_point, and at b_point" in pvt_table.miss_reason(hd3, one[::-1])
    stability = row("stability_bq1")
    low = [("stability_bq1", "a_point", 44.0), ("stability_bq1", "b_point", 30.0)]
    assert "worst 30" in pvt_table.miss_reason(stability, low) and "at b_point, and at a_point" in pvt_table.miss_reason(stability, low[::-1])


def test_common_mode_run_missing(case):
    folder, points = case
    shutil.rmtree(folder / "run/spec/hd3/sf_1v62_27_typ_vcm_1.1")
    with pytest.raises(GridError, match="sf_1v62_27_typ_vcm_1.1: no output of bench hd3"):
        run_case(folder, points)


def test_split_figure():
    assert pvt_table.split_figure("hd3.hd3_dbc@vcm_0.9") == ("hd3", "_vcm_0.9", "hd3_dbc")
    assert pvt_table.split_figure("ac.f3db_mhz") == ("ac", "", "f3db_mhz")


def test_rc_geometry_from_the_deck(tmp_path):
    assert pvt_table.rc_geometry() == {"rw": "0.35", "rl": "10.52", "cw": "40", "cl": "44.22"}
    deck = tmp_path / "rc.sp"
    deck.write_text("title\n.param rw=0.35 rl=10.52\n")
    with pytest.raises(GridError, match="no .param line"):
        pvt_table.rc_geometry(deck)
    with pytest.raises(GridError, match="cannot read"):
        pvt_table.rc_geometry(tmp_path / "missing.sp")

#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/hueline.limits.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

# include order of the analog cells
# sequencer.spice is left out because the sequencer lies outside hueline_core
CELLS = ("pole", "gain1", "ssf_p", "gain2", "ssf_n", "bias", "levelshift", "testmux", "biquad1", "biquad2", "hueline")
PINS = "inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd vss"
CONTROLS = ("pd_b", "en2", "flat", "tst", "clamp", "fc")
NORMAL = {"pd_b": 1, "en2": 1, "flat": 0, "tst": 0, "clamp": 0, "fc": 0}
MODES = {"normal": NORMAL, "mode1": NORMAL | {"tst": 1, "en2": 0}, "mode2": NORMAL | {"flat": 1}}

PEAK = 0.2
SMALL = 0.02
PEAK_TOLERANCE = 0.01
LOW_MARGIN = 0.1
OFF_CURRENT = 1e-9
PARAMETERS = ("vds", "vgs", "vth", "vdsat", "id")
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8": False, "sky130_fd_pr__pfet_01v8": True}
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|unknown subckt|too (few|many) parameters|checkvalid", re.I)


class HeadroomError(Exception):
    pass


# corner and models

def corner(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise HeadroomError(f"{limits} has no corner {name} (it has {', '.join(corners)})")
    entry = corners[name]
    if "vddd" not in entry.get("params", {}):
        raise HeadroomError(f"corner {name} in {limits} sets no vddd")
    return {"name": name, "process": entry["process"], "temp": entry["temp"], "vdda": entry["vdd"],
            "vddd": entry["params"]["vddd"], "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}


def crossing(settings, process=None, vdda=None, vddd=None, temp=None, passives=None):
    """A lock corner moved to a crossing of process, supplies, temperature and passives."""
    moved = dict(settings)
    for key, value in (("process", process), ("vdda", vdda), ("vddd", vddd), ("temp", temp)):
        if value is not None:
            moved[key] = value
    if passives is not None:
        moved["res"] = moved["cap"] = passives
    for key in ("vdda", "vddd"):
        if not 1.0 <= moved[key] <= 2.2:
            raise HeadroomError(f"{key} {moved[key]} V is outside the devices' range")
    if moved != settings:
        moved["name"] = (f"{settings['name']} moved to {moved['process']}, {moved['vdda']:g} V, {moved['temp']:g} C, "
                         f"passives {moved['res']}")
    return moved


def section(path, name):
    """Cards of one .lib section, with nested sections written out and include paths made whole."""
    found = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M | re.I)
    if not found:
        raise HeadroomError(f"{path} has no section {name}")
    cards = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not words[0].startswith("."):
            continue
        if words[0].lower() == ".lib":
            cards += section(path.parent / words[1], words[2])
        elif words[0].lower() == ".include":
            cards.append(f".include {path.parent / words[1]}")
        else:
            cards.append(line.strip())
    return cards


def models(process, res="nom", cap="nom", library=LIBRARY):
    # the kit pairs its passive corners with typical transistors only, so they are swapped in here
    text = "\n".join(section(library, process))
    if (res, cap) != ("nom", "nom"):
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise HeadroomError(f"section {process} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    cards = text.split("\n")
    missing = [card.split()[1] for card in cards if card.startswith(".include") and not Path(card.split()[1]).exists()]
    if missing:
        raise HeadroomError(f"the models of {process} with res {res} and cap {cap} need missing files: {', '.join(missing)}")
    return cards


# deck

def netlist(settings, cells):
    paths = [Path(cells, f"{cell}.spice") for cell in CELLS]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise HeadroomError(f"missing cell files: {', '.join(missing)}")
    lines = [f"* hueline_core headroom at {settings['name']}",
             *models(settings["process"], settings["res"], settings["cap"]),
             f".temp {settings['temp']}",
             *(f".include {path}" for path in paths),
             "",
             f"xdut {PINS.replace('vss', '0')} hueline_core",
             f"vvdda vdda 0 {settings['vdda']}",
             f"vvddd vddd 0 {settings['vddd']}",
             "vinp inp_source 0 dc 0",
             "rinp inp_source inp 200",
             "vinn inn_source 0 dc 0",
             "rinn inn_source inn 200",
             "iiref 0 iref 10u",
             "riref iref 0 100meg",
             "rload outp outn 2k",
             "cloadp outp 0 1p",
             "cloadn outn 0 1p"]
    for pin in CONTROLS:
        lines += [f"v{pin} {pin}_source 0 dc 0", f"r{pin} {pin}_source {pin} 100"]
    return "\n".join(lines) + "\n"


def control(cases, settings, devices=(), listing=False):
    """A .control block that runs one operating point per case and prints what the case needs."""
    lines = [".control"] + (["listing e"] if listing else [])
    for label, (mode, vcm, vid) in cases.items():
        lines += [f"alter vinp dc = {vcm + vid / 2:.9g}", f"alter vinn dc = {vcm - vid / 2:.9g}"]
        lines += [f"alter v{pin} dc = {settings['vddd'] * level:.6g}" for pin, level in MODES[mode].items()]
        lines += ["op", f"echo @case {label} $curplot", "let vod = v(outp) - v(outn)", "print vod"]
        lines += ["print " + " ".join(f"@{device}[{name}]" for name in PARAMETERS) for device in devices]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(work, name, text):
    deck = Path(work, f"{name}.sp")
    deck.write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(work)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise HeadroomError(f"ngspice failed on {deck}: {reason}")
    return log


# ngspice output

def devices_of(log):
    names = re.findall(r"(?m)^\s*\d+\s*:\s*(m\.\S+)", log)
    if not names:
        raise HeadroomError("the listing holds no MOSFET")
    for name in names:
        kind(name)
    return sorted(set(names))


def kind(device):
    model = device.rsplit(".", 1)[-1].removeprefix("m")
    if model not in KIT_DEVICES:
        raise HeadroomError(f"{device} is no kit nfet_01v8 or pfet_01v8")
    return KIT_DEVICES[model]


def read_cases(log, labels, devices=()):
    """{case: {"vod": volts, device: {parameter: value}}}, every value checked present and finite."""
    results, current = {}, None
    plots = iter(f"op{number}" for number in range(1, len(labels) + 1))
    for line in log.splitlines():
        marker = re.match(r"@case (\S+) (\S+)$", line.strip())
        if marker:
            current = marker[1]
            if current in results or current not in labels:
                raise HeadroomError(f"unexpected case {current} in the ngspice output")
            if marker[2] != next(plots, None):
                raise HeadroomError(f"the operating point of case {current} did not converge (plot {marker[2]})")
            results[current] = {}
            continue
        value = re.match(r"(@(m\.\S+)\[(\w+)\]|vod) = (\S+)$", line.strip())
        if value and current:
            try:
                number = float(value[4])
            except ValueError:
                raise HeadroomError(f"case {current}: cannot read '{line.strip()}'") from None
            if not math.isfinite(number):
                raise HeadroomError(f"case {current}: {line.strip()}")
            if value[1] == "vod":
                results[current]["vod"] = number
            else:
                results[current].setdefault(value[2], {})[value[3]] = number

    for label in labels:
        found = results.get(label)
        if found is None or "vod" not in found:
            raise HeadroomError(f"ngspice printed no output voltage for case {label}")
        for device in devices:
            absent = [name for name in PARAMETERS if name not in found.get(device, {})]
            if absent:
                raise HeadroomError(f"case {label}: no {', '.join(absent)} for {device}")
    return results


# margins

def physical(values, pmos):
    """ngspice reports pMOS voltages multiplied by the device type (vsd in place of vds). The sign is restored here."""
    sign = -1 if pmos else 1
    return {name: sign * value if name != "id" else abs(value) for name, value in values.items()}


def margin(pmos, vds, vdsat):
    return -vds - abs(vdsat) if pmos else vds - vdsat


def worst(readings, pmos):
    """(margin, case) of the smallest margin among the cases where the device conducts, or None.
    readings: {case: {parameter: value}} of one device in one mode, with physical signs."""
    margins = [(margin(pmos, values["vds"], values["vdsat"]), case)
               for case, values in readings.items() if values["id"] >= OFF_CURRENT]
    return min(margins, default=None)


def short_name(device):
    return device.removeprefix("m.xdut.").rsplit(".", 1)[0]


def case_label(mode, vcm, point):
    return f"{mode}_{point}_{vcm:g}"


# search and report

def peaks(work, settings, head, vcms):
    """Differential inputs for +-PEAK at the output, per mode and vcm, from the gain with a small input
    and one secant step from rest, and the MOSFETs that the listing holds."""
    cases = {}
    for mode in MODES:
        for vcm in vcms:
            cases[case_label(mode, vcm, "rest")] = (mode, vcm, 0.0)
            cases[case_label(mode, vcm, "small")] = (mode, vcm, SMALL)
    log = simulate(work, "gain", head + control(cases, settings, listing=True))
    devices = devices_of(log)
    first = read_cases(log, list(cases))

    search, guesses, targets = {}, {}, {}
    for mode in MODES:
        for vcm in vcms:
            rest = first[case_label(mode, vcm, "rest")]["vod"]
            gain = (first[case_label(mode, vcm, "small")]["vod"] - rest) / SMALL
            if abs(gain) < 1e-3:
                raise HeadroomError(f"{mode} at vcm {vcm:g} V has no DC gain ({gain:.3g})")
            search[mode, vcm] = {"rest": rest, "gain": gain}
            for target, point in ((PEAK, "peak+"), (-PEAK, "peak-")):
                label = case_label(mode, vcm, point)
                guesses[label], targets[label] = (mode, vcm, within(settings, label, (target - rest) / gain)), target
    second = read_cases(simulate(work, "peak", head + control(guesses, settings)), list(guesses))

    for label, (mode, vcm, vid) in guesses.items():
        step = second[label]["vod"] - search[mode, vcm]["rest"]
        if vid == 0 or step / vid * search[mode, vcm]["gain"] <= 0:
            raise HeadroomError(f"{label}: the output moved against the input ({step:.3g} V)")
        search[mode, vcm][label] = within(settings, label, vid + (targets[label] - second[label]["vod"]) * vid / step)
    return search, devices


def within(settings, label, vid):
    if abs(vid) > settings["vdda"]:
        raise HeadroomError(f"{label}: the output needs {vid:.3g} V at the input, beyond the supply")
    return vid


def measure(work, settings, head, vcms):
    search, devices = peaks(work, settings, head, vcms)
    cases = {}
    for mode in MODES:
        for vcm in vcms:
            cases[case_label(mode, vcm, "rest")] = (mode, vcm, 0.0)
            for point in ("peak+", "peak-"):
                label = case_label(mode, vcm, point)
                cases[label] = (mode, vcm, search[mode, vcm][label])
    log = simulate(work, "operating", head + control(cases, settings, devices))
    return search, devices, cases, read_cases(log, list(cases), devices)


def report(settings, vcms, search, devices, cases, results):
    print(f"headroom at {settings['name']}: {settings['process']}, {settings['temp']} C, vdda {settings['vdda']} V, "
          f"vddd {settings['vddd']} V, res {settings['res']}, cap {settings['cap']}")
    print()
    print(f"{'mode':8} {'vcm_v':>6} {'gain':>8} {'vid+_mv':>9} {'vod+_mv':>9} {'vid-_mv':>9} {'vod-_mv':>9}")
    missed = []
    for (mode, vcm), found in search.items():
        row = [f"{mode:8} {vcm:6.3f} {found['gain']:8.4f}"]
        for point, target in (("peak+", PEAK), ("peak-", -PEAK)):
            label = case_label(mode, vcm, point)
            vod = results[label]["vod"]
            row.append(f"{1e3 * cases[label][2]:9.2f} {1e3 * vod:9.2f}")
            if abs(vod - target) > PEAK_TOLERANCE:
                missed.append(label)
        print(" ".join(row))

    rows = []
    for device in devices:
        pmos = kind(device)
        for mode in MODES:
            readings = {label: physical(results[label][device], pmos)
                        for label, (case_mode, _, _) in cases.items() if case_mode == mode}
            found = worst(readings, pmos)
            if found:
                rows.append((found[0], short_name(device), "p" if pmos else "n", mode, found[1], readings[found[1]]))

    print()
    print(f"{'device':40} {'type':4} {'mode':6} {'margin_v':>8} {'worst case':20} {'vds_v':>7} {'vdsat_v':>7} "
          f"{'vov_v':>7} {'id_ua':>9}")
    for value, name, type_, mode, label, reading in sorted(rows):
        flag = "  low" if value < LOW_MARGIN else ""
        case = label.split("_", 1)[1].replace("_", " vcm ")
        print(f"{name:40} {type_:4} {mode:6} {value:8.3f} {case:20} {reading['vds']:7.3f} {reading['vdsat']:7.3f} "
              f"{reading['vgs'] - reading['vth']:7.3f} {1e6 * reading['id']:9.3f}{flag}")
    print()
    low = sum(row[0] < LOW_MARGIN for row in rows)
    print(f"{len(rows)} device and mode pairs conducting, {low} with a margin under {LOW_MARGIN} V")
    if missed:
        raise HeadroomError(f"the output missed +-{1e3 * PEAK:g} mV by more than {1e3 * PEAK_TOLERANCE:g} mV in "
                            f"{', '.join(missed)}")


def main(argv=None):
    options = argparse.ArgumentParser(description="Saturation margin of every conducting MOSFET of hueline_core.")
    options.add_argument("--corner", default="tt", help="a corner of the lock, the base of any crossing below")
    options.add_argument("--process", choices=("tt", "ss", "ff", "sf", "fs"))
    options.add_argument("--vdd", type=float, help="vdda in volts")
    options.add_argument("--vddd", type=float)
    options.add_argument("--temp", type=float, help="degrees C")
    options.add_argument("--passives", choices=("nom", "high", "low"), help="res and cap together")
    options.add_argument("--vcm-low", type=float, default=1.0)
    options.add_argument("--vcm-high", type=float, default=1.05)
    options.add_argument("--cells", type=Path, default=ROOT / "cells")
    options.add_argument("--work", type=Path, help="folder for decks and logs, kept (default: a temporary one)")
    arguments = options.parse_args(argv)

    try:
        settings = crossing(corner(arguments.corner), arguments.process, arguments.vdd, arguments.vddd,
                            arguments.temp, arguments.passives)
        head = netlist(settings, arguments.cells.resolve())
    except (HeadroomError, OSError) as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1

    work = arguments.work or Path(tempfile.mkdtemp(prefix="headroom_"))
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    vcms = (arguments.vcm_low, arguments.vcm_high)
    try:
        report(settings, vcms, *measure(work, settings, head, vcms))
    except (HeadroomError, OSError) as error:
        print(f"headroom.py: {error} (decks and logs in {work})", file=sys.stderr)
        return 1
    if not arguments.work:
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())

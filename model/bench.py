import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import hueline_model as model  # noqa: E402
import spice  # noqa: E402
import testmode  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model bench: {', '.join(missing)} not set; it runs under signoff")
    return {name: os.environ[name] for name in ENVIRONMENT}


def points(path, expected):
    freq, response = spice.curve(path, "hre", "him")
    if len(freq) != len(expected) or np.max(np.abs(freq / expected - 1)) > 1e-6:
        raise spice.SpiceError(f"{path} does not hold the test frequencies")
    return response


def transistors(folder, header, netlist_path):
    """The whole filter's corner and noise, and the test readings that a tester takes at the pins."""
    printed = spice.run("filter", folder, ["vn_uvrms", "mode1_reference_re", "mode1_reference_im",
                                           "mode2_reference_re", "mode2_reference_im"],
                        header=header, netlist=netlist_path)
    freq, response = spice.curve(folder / "filter_normal.txt", "hre", "him")
    level = 20 * np.log10(np.abs(response) / abs(response[0]))
    corner_hz = model.crossing(freq, level, -3.0103)
    reference1 = complex(printed["mode1_reference_re"], printed["mode1_reference_im"])
    reference2 = complex(printed["mode2_reference_re"], printed["mode2_reference_im"])
    readings = testmode.readings(points(folder / "mode1_points.txt", testmode.MODE1_HZ), reference1,
                                 points(folder / "mode2_points.txt", testmode.MODE2_HZ), reference2)
    return corner_hz, printed["vn_uvrms"] * 1e-6, readings


def modelled_readings(corner):
    """The same test readings taken on the model, as the mapping's derivation takes them."""
    reference1, reference2 = (model.response(corner, [testmode.REFERENCE_HZ], mode)[0] for mode in (1, 2))
    return testmode.readings(model.response(corner, testmode.MODE1_HZ, 1), reference1,
                             model.response(corner, testmode.MODE2_HZ, 2), reference2)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = blocks.corner_parameters(env["SIGNOFF_CORNER"], folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                      float(env["SIGNOFF_TEMP"]))
    (folder / "parameters.json").write_text(json.dumps(model.to_record(corner), indent=1))

    corner_hz, noise_v, (mode1_hz, peak_hz, height_db) = transistors(folder, env["SIGNOFF_HEADER"],
                                                                      env["SIGNOFF_NETLIST"])
    model_hz = model.corner_frequency(corner)
    model_noise = model.noise_total(corner)
    model_mode1, model_peak, model_height = modelled_readings(corner)
    mapped_hz = testmode.mapped_corner(mode1_hz, peak_hz, height_db)

    stage1, stage2 = corner.gain
    follower1, follower2 = corner.follower
    figures = {
        "transistor_corner_mhz": corner_hz / 1e6,
        "model_corner_mhz": model_hz / 1e6,
        "corner_error_pct": 100 * abs(model_hz - corner_hz) / corner_hz,
        "mode1_f3db_mhz": mode1_hz / 1e6,
        "mode2_peak_mhz": peak_hz / 1e6,
        "mode2_height_db": height_db,
        "model_mode1_f3db_mhz": model_mode1 / 1e6,
        "model_mode2_peak_mhz": model_peak / 1e6,
        "model_mode2_height_db": model_height,
        "mapped_corner_mhz": mapped_hz / 1e6,
        "testmode_error_pct": 100 * abs(mapped_hz - corner_hz) / corner_hz,
        "transistor_noise_uvrms": noise_v * 1e6,
        "model_noise_uvrms": model_noise * 1e6,
        "noise_error_pct": 100 * (model_noise - noise_v) / noise_v,
        "k1": abs(model.at(stage1.gain, [0.0])[0]),
        "k2": abs(model.at(stage2.gain, [0.0])[0]),
        "follower1_gain": abs(model.at(follower1.gain, [0.0])[0]),
        "follower2_gain": abs(model.at(follower2.gain, [0.0])[0]),
        "follower1_ro_ohm": model.at(follower1.impedance, [0.0])[0].real,
        "follower2_ro_ohm": model.at(follower2.impedance, [0.0])[0].real,
        "follower1_pole_mhz": follower1.bandwidth_hz / 1e6,
        "follower2_pole_mhz": follower2.bandwidth_hz / 1e6,
        "gain1_noise_nv": stage1.white * 1e9,
        "gain2_noise_nv": stage2.white * 1e9,
        "follower1_noise_nv": follower1.white * 1e9,
        "follower2_noise_nv": follower2.white * 1e9,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"model bench: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, falling  # noqa: E402

MAPPING = Path(__file__).resolve().parent / "mapping.toml"

# the production test: a small differential tone at each frequency, read at the pins
REFERENCE_HZ = 1e6
MODE1_HZ = np.linspace(10e6, 20e6, 11)
MODE2_HZ = np.linspace(14e6, 32e6, 19)


class ReadingError(Exception):
    pass


def gains_db(reference, points):
    """Gain at each test frequency in dB against the gain at the reference frequency."""
    points = np.asarray(points, complex)
    if not np.all(np.isfinite(points)) or reference == 0 or np.any(points == 0):
        raise ReadingError("a test reading is missing or zero")
    return 20 * np.log10(np.abs(points) / abs(reference))


def mode1_corner(levels_db, freq=MODE1_HZ):
    """The -3 dB frequency of mode 1, between the two test frequencies that straddle it, in log f."""
    levels_db = np.asarray(levels_db, float)
    if len(levels_db) != len(freq):
        raise ReadingError(f"mode 1 needs {len(freq)} readings, not {len(levels_db)}")
    try:
        return falling(freq, levels_db, -3.0103)
    except MeasureError:
        raise ReadingError("mode 1 does not cross -3 dB between its test frequencies") from None


def mode2_peak(levels_db, freq=MODE2_HZ):
    """Peak frequency and height of mode 2, from a parabola through the highest reading and its two
    neighbours."""
    levels_db = np.asarray(levels_db, float)
    if len(levels_db) != len(freq):
        raise ReadingError(f"mode 2 needs {len(freq)} readings, not {len(levels_db)}")
    top = int(np.argmax(levels_db))
    if top == 0 or top == len(freq) - 1:
        raise ReadingError("mode 2 peaks at the edge of its test frequencies")
    left, middle, right = levels_db[top - 1:top + 2]
    curvature = left - 2 * middle + right
    if curvature >= 0:
        raise ReadingError("mode 2 readings show no peak")
    offset = 0.5 * (left - right) / curvature
    step = freq[1] - freq[0]
    return freq[top] + offset * step, middle - 0.25 * (left - right) * offset


def coefficients(path=MAPPING):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReadingError(f"cannot read the mapping's coefficients in {path}: {error}") from None
    try:
        return [float(table["mapping"][key]) for key in ("constant", "mode1", "mode2_peak", "mode2_height")]
    except (KeyError, TypeError, ValueError):
        raise ReadingError(f"{path} lacks one of the mapping's four coefficients") from None


def mapped_corner(mode1_hz, peak_hz, height_db, terms=None):
    """The full filter's -3 dB corner from the two test-mode readings, with the frozen coefficients:
    ln fc = a + b ln f1 + c ln fpk + d hpk, frequencies in MHz."""
    constant, mode1, peak, height = terms if terms is not None else coefficients()
    if not (mode1_hz > 0 and peak_hz > 0 and math.isfinite(height_db)):
        raise ReadingError("a test-mode reading is missing")
    return 1e6 * math.exp(constant + mode1 * math.log(mode1_hz / 1e6) + peak * math.log(peak_hz / 1e6)
                          + height * height_db)


def readings(mode1_points, mode1_reference, mode2_points, mode2_reference):
    """The three readings of one die from its complex responses at the test frequencies."""
    f1 = mode1_corner(gains_db(mode1_reference, mode1_points))
    peak_hz, height_db = mode2_peak(gains_db(mode2_reference, mode2_points))
    return f1, peak_hz, height_db

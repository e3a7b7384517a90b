#!/usr/bin/env python3
import argparse
import math
import sys
from fractions import Fraction

import numpy as np


class MeasureError(Exception):
    pass


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path):
    """Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in lines[0][1].split()]
    if is_number(names[0]):
        raise MeasureError(f"{path} has no line of names (wrdata needs 'set wr_vecnames')")
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column ({names[0]}) runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path="the file"):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name} in {path} (it has {', '.join(table)})")


def resample(time, values, start, stop, count):
    """Uniform samples on [start, stop), endpoint excluded so that whole periods stay coherent."""
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s does not fit in the record "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def amplitude(grid, values, freq):
    """Amplitude at freq by coherent DFT, the window holding whole periods of freq."""
    phase = 2 * np.pi * freq * (grid - grid[0])
    values = values - values.mean()
    return 2 * abs(np.sum(values * np.exp(-1j * phase))) / len(values)


def sample_count(window, highest):
    return max(4096, int(math.ceil(window * highest * 64)))


def common_period(freqs):
    rationals = [Fraction(repr(float(freq))).limit_denominator(10**6) for freq in freqs]
    if any(freq <= 0 for freq in rationals):
        raise MeasureError("frequencies must be positive")
    denominator = math.lcm(*(freq.denominator for freq in rationals))
    step = math.gcd(*(int(freq * denominator) for freq in rationals))
    return denominator / step


def decibels(top, bottom, what):
    if not (top > 0 and bottom > 0):
        raise MeasureError(f"{what} has no level in dB ({top:.6g} over {bottom:.6g})")
    return 20 * math.log10(top / bottom)


def hd3(time, plus, minus, freq, periods):
    if periods < 1:
        raise MeasureError("--periods must be at least 1")
    stop = time[-1]
    start = stop - periods / freq
    grid, vod = resample(time, plus - minus, start, stop, sample_count(periods / freq, 3 * freq))
    first, third = amplitude(grid, vod, freq), amplitude(grid, vod, 3 * freq)
    return {"hd3_dbc": decibels(third, first, "the third harmonic"),
            "vod_pp_mv": 2e3 * first}


def tone_window(time, start, freqs):
    period = common_period(freqs)
    whole = math.floor((time[-1] - start) / period * (1 + 1e-9))
    if start < time[0] or whole < 1:
        raise MeasureError(f"no whole common period ({period:.6g} s) fits between {start:.6g} s "
                           f"and the end of the record ({time[-1]:.6g} s)")
    return start, start + whole * period


def tones(time, plus, minus, freqs, start):
    begin, end = tone_window(time, start, freqs)
    grid, vod = resample(time, plus - minus, begin, end, sample_count(end - begin, max(freqs)))
    a1, a2 = (amplitude(grid, vod, freq) for freq in freqs)
    return {"rejection_db": decibels(a1, a2, "the first tone"), "a1_mv": 1e3 * a1, "a2_mv": 1e3 * a2}


def iip3(time, plus, minus, in_plus, in_minus, freqs, start):
    first, second = freqs
    products = (2 * first - second, 2 * second - first)
    if min(products) <= 0:
        raise MeasureError("the third-order products of these tones fall at or below 0 Hz")
    begin, end = tone_window(time, start, [*freqs, *products])
    count = sample_count(end - begin, max(*freqs, *products))
    grid, vod = resample(time, plus - minus, begin, end, count)
    _, vid = resample(time, in_plus - in_minus, begin, end, count)

    # the smaller tone at either port and the larger product, so the figure errs low
    fundamental = min(amplitude(grid, vod, freq) for freq in freqs)
    product = max(amplitude(grid, vod, freq) for freq in products)
    level = min(amplitude(grid, vid, freq) for freq in freqs) / math.sqrt(2)
    im3 = decibels(product, fundamental, "the third-order product")
    return {"iip3_dbv": decibels(level, 1.0, "the input tone") - im3 / 2, "im3_dbc": im3}


def rising(time, values, threshold, after=None):
    """Times where values cross threshold upwards, interpolated, optionally only after a time."""
    below = values < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return crossings if after is None else crossings[crossings > after]


def falling(freq, level_db, threshold_db):
    """The first frequency where a curve in dB falls through threshold_db, interpolated in log f."""
    below = np.nonzero(np.asarray(level_db) < threshold_db)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the response does not fall through {threshold_db:g} dB within "
                           f"{freq[0]:.3g} to {freq[-1]:.3g} Hz")
    high = below[0]
    low = high - 1
    share = (level_db[low] - threshold_db) / (level_db[low] - level_db[high])
    return float(math.exp(math.log(freq[low]) + share * math.log(freq[high] / freq[low])))


def settle(time, en, ready, plus, minus, threshold, tail):
    edges = rising(time, en, threshold)
    if not len(edges):
        raise MeasureError(f"en never rises through {threshold} V")
    enabled = edges[0]
    early = rising(time, ready, threshold)
    if len(early) and early[0] <= enabled:
        raise MeasureError("ready rises before en")
    if np.interp(enabled, time, ready) >= threshold:
        raise MeasureError("ready is already high when en rises")
    later = rising(time, ready, threshold, after=enabled)
    if not len(later):
        raise MeasureError(f"ready never rises through {threshold} V after en")
    done = later[0]

    if tail <= 0:
        raise MeasureError("--tail must be positive")
    vod = plus - minus
    _, end = resample(time, vod, time[-1] - tail, time[-1], sample_count(tail, 0))
    after = np.append(vod[time > done], np.interp(done, time, vod))
    return {"t_ready_ns": 1e9 * (done - enabled), "error_mv": 1e3 * np.abs(after - end.mean()).max()}


def inverse_polynomial(freq, response, order, scale, weighted):
    """Real coefficients, lowest first, of the polynomial in s/scale that fits 1/H by least squares.

    1/H is linear in its coefficients. Weighted rows are multiplied by |H|, so that each point counts by
    its relative error."""
    s = 1j * freq * 2 * math.pi / scale
    terms = np.stack([s ** power for power in range(order + 1)], axis=1)
    inverse = 1 / response
    if weighted:
        weight = np.abs(response)[:, None]
        terms = terms * weight
        inverse = inverse * weight[:, 0]
    matrix = np.concatenate([terms.real, terms.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    return np.linalg.lstsq(matrix, target, rcond=None)[0]


def complex_response(real, imag):
    response = real + 1j * imag
    if np.any(response == 0):
        raise MeasureError("the response is zero at some frequency")
    return response


def sections(freq, real, imag, fmax):
    """A real pole times a second-order low-pass fitted to a response: fp and f0 in MHz, Q and the DC gain.

    1/H(s) is fitted by a cubic over the points up to fmax, with s scaled to fmax to keep the system well
    conditioned."""
    if freq[0] <= 0 or freq[0] * 100 > fmax:
        raise MeasureError(f"the sweep must start above 0 Hz and two decades below fmax ({freq[0]:.3g} Hz)")
    band = freq <= fmax
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"fewer than 10 points up to {fmax:.3g} Hz")
    response = complex_response(real[band], imag[band])
    scale = 2 * math.pi * fmax
    coefficients = inverse_polynomial(freq[band], response, 3, scale, weighted=True)
    if coefficients[0] <= 0:
        raise MeasureError(f"the fitted DC gain is not positive ({1 / coefficients[0]:.3g})")
    roots = np.roots(coefficients[::-1]) * scale
    pair = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    single = roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)]
    if len(pair) != 2 or len(single) != 1 or single[0].real >= 0 or pair[0].real >= 0:
        raise MeasureError(f"the fit has no stable real pole and complex pair (poles {roots})")
    natural = abs(pair[0])
    return {"fp_mhz": -single[0].real / (2e6 * math.pi), "f0_mhz": natural / (2e6 * math.pi),
            "q": natural / (-2 * pair[0].real), "k": 1 / coefficients[0]}


def pole_pair(freq, real, imag, order, scale_hz):
    """The complex pole pair nearest the origin of a section whose amplifier adds poles and zeros of its
    own: f0 in MHz, Q and the DC gain, from a fit of 1/H by a polynomial of the given order."""
    if freq[0] <= 0:
        raise MeasureError(f"the sweep must start above 0 Hz ({freq[0]:.3g} Hz)")
    if len(freq) < 2 * (order + 1):
        raise MeasureError(f"{len(freq)} points are too few for a fit of order {order}")
    response = complex_response(real, imag)
    scale = 2 * math.pi * scale_hz
    coefficients = inverse_polynomial(freq, response, order, scale, weighted=False)
    if coefficients[0] <= 0:
        raise MeasureError(f"the fitted DC gain is not positive ({1 / coefficients[0]:.3g})")
    roots = np.roots(coefficients[::-1]) * scale
    upper = roots[roots.imag > 1e-9 * np.abs(roots)]
    if not len(upper):
        raise MeasureError(f"the fit has no complex pole pair (poles {roots})")
    pair = upper[np.argmin(np.abs(upper))]
    if pair.real >= 0:
        raise MeasureError(f"the pole pair nearest the origin is not stable ({pair:.4g})")
    natural = abs(pair)
    return {"f0_mhz": natural / (2e6 * math.pi), "q": natural / (-2 * pair.real), "k": 1 / coefficients[0]}


def frequencies(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two frequencies such as 4e6,5e6") from None
    if len(values) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not two frequencies such as 4e6,5e6")
    return values


def parser():
    top = argparse.ArgumentParser(prog="measure.py", description="Figures from ngspice wrdata waveforms.")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, *extra):
        sub = commands.add_parser(name)
        sub.add_argument("file")
        sub.add_argument("--plus", required=True)
        sub.add_argument("--minus", required=True)
        for flags, options in extra:
            sub.add_argument(*flags, required=True, **options)

    command("hd3", (["--freq"], {"type": float}), (["--periods"], {"type": int}))
    command("tones", (["--freqs"], {"type": frequencies}), (["--start"], {"type": float}))
    command("iip3", (["--in-plus"], {}), (["--in-minus"], {}), (["--freqs"], {"type": frequencies}),
            (["--start"], {"type": float}))
    command("settle", (["--en"], {}), (["--ready"], {}), (["--threshold"], {"type": float}),
            (["--tail"], {"type": float}))
    fit = commands.add_parser("sections")
    fit.add_argument("file")
    for flag in ("--real", "--imag"):
        fit.add_argument(flag, required=True)
    fit.add_argument("--fmax", required=True, type=float)
    pair = commands.add_parser("pair")
    pair.add_argument("file")
    for flag in ("--real", "--imag"):
        pair.add_argument(flag, required=True)
    pair.add_argument("--order", required=True, type=int)
    pair.add_argument("--scale", required=True, type=float, help="frequency that s is scaled to, in Hz")
    return top


def run(arguments):
    table = read_table(arguments.file)
    time = next(iter(table.values()))

    def get(name):
        return column(table, name, arguments.file)

    if arguments.command == "sections":
        return sections(time, get(arguments.real), get(arguments.imag), arguments.fmax)
    if arguments.command == "pair":
        return pole_pair(time, get(arguments.real), get(arguments.imag), arguments.order, arguments.scale)
    plus, minus = get(arguments.plus), get(arguments.minus)
    if arguments.command == "hd3":
        return hd3(time, plus, minus, arguments.freq, arguments.periods)
    if arguments.command == "tones":
        return tones(time, plus, minus, arguments.freqs, arguments.start)
    if arguments.command == "iip3":
        return iip3(time, plus, minus, get(arguments.in_plus), get(arguments.in_minus),
                    arguments.freqs, arguments.start)
    return settle(time, get(arguments.en), get(arguments.ready), plus, minus,
                  arguments.threshold, arguments.tail)


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = run(arguments)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} came out as NaN")
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

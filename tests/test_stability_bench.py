"""The loop-gain arithmetic of the stability benches, run on loops whose answer is known."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = BENCHES / "stability.sp"
BLOCK_DECK = BENCHES / "biquad2_stability.sp"


def control_block(deck=DECK):
    text = deck.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def loop(index, driver, load, gain, poles):
    """A driver of gain -gain behind two buffered poles and 1 kohm, into a 1 kohm load, broken by the probes."""
    first, second = poles
    return f"""
rl{index} {load} 0 1k
e{index}a a{index} 0 {load} 0 {-gain}
r{index}a a{index} b{index} 1k
c{index}a b{index} 0 {1 / (2 * math.pi * 1e3 * first):.6g}
e{index}b c{index} 0 b{index} 0 1
r{index}b c{index} d{index} 1k
c{index}b d{index} 0 {1 / (2 * math.pi * 1e3 * second):.6g}
e{index}c f{index} 0 d{index} 0 1
r{index}c f{index} {driver} 1k
vprobe{index} {driver} {load} dc 0 ac 0
iprobe{index} 0 {load} dc 0 ac 0
"""


def expected_margin(gain, poles):
    """Phase margin of T = gain/2 / ((1 + s/p1)(1 + s/p2)), the 1k/1k divider halving the gain."""
    frequency = np.logspace(5, 11, 600001)
    magnitude = gain / 2 / np.abs((1 + 1j * frequency / poles[0]) * (1 + 1j * frequency / poles[1]))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / poles[0]) + math.atan(crossing / poles[1]))


def run(tmp_path, netlist, source=DECK):
    deck = tmp_path / "loops.sp"
    deck.write_text("loop gain check\n" + netlist + control_block(source) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values, done.stdout + done.stderr


def test_two_known_loops(tmp_path):
    first, second = (200, (1e6, 100e6)), (400, (1e6, 50e6))
    values, _ = run(tmp_path, loop(1, "out1p", "sen1p", *first) + loop(2, "outp", "sen2p", *second))
    assert values["pm_bq1_deg"] == pytest.approx(expected_margin(*first), abs=1.0)
    assert values["pm_bq2_deg"] == pytest.approx(expected_margin(*second), abs=1.0)
    # the first point is 1 MHz, at the first pole
    assert values["loop_gain_1m_bq1_db"] == pytest.approx(20 * math.log10(100 / math.sqrt(2)), abs=0.1)
    assert values["loop_gain_1m_bq2_db"] == pytest.approx(20 * math.log10(200 / math.sqrt(2)), abs=0.1)


def test_halved_gain_moves_the_margin(tmp_path):
    values, _ = run(tmp_path, loop(1, "out1p", "sen1p", 100, (1e6, 100e6)) + loop(2, "outp", "sen2p", 400, (1e6, 50e6)))
    assert values["loop_gain_1m_bq1_db"] == pytest.approx(20 * math.log10(50 / math.sqrt(2)), abs=0.1)
    assert values["pm_bq1_deg"] == pytest.approx(expected_margin(100, (1e6, 100e6)), abs=1.0)
    assert values["pm_bq1_deg"] > expected_margin(200, (1e6, 100e6)) + 5


def test_positive_feedback_prints_no_margin(tmp_path):
    values, text = run(tmp_path, loop(1, "out1p", "sen1p", -200, (1e6, 100e6)) + loop(2, "outp", "sen2p", 400, (1e6, 50e6)))
    assert "pm_bq1_deg" not in values
    assert "loop 1 is not negative feedback" in text
    assert "pm_bq2_deg" in values


def test_missing_probe_fails(tmp_path):
    netlist = loop(1, "out1p", "sen1p", 200, (1e6, 100e6)).replace("vprobe1", "rprobe1").replace("dc 0 ac 0\n", "1m\n", 1)
    values, text = run(tmp_path, netlist + loop(2, "outp", "sen2p", 400, (1e6, 50e6)))
    assert "pm_bq1_deg" not in values
    assert re.search(r"(?i)error|no such|unknown", text)


def test_block_bench_known_loop(tmp_path):
    values, _ = run(tmp_path, loop("", "outp", "senp", 400, (1e6, 50e6)), BLOCK_DECK)
    assert values["pm_deg"] == pytest.approx(expected_margin(400, (1e6, 50e6)), abs=1.0)
    assert values["loop_gain_1m_db"] == pytest.approx(20 * math.log10(200 / math.sqrt(2)), abs=0.1)


def test_block_bench_positive_feedback_prints_no_margin(tmp_path):
    values, text = run(tmp_path, loop("", "outp", "senp", -400, (1e6, 50e6)), BLOCK_DECK)
    assert "pm_deg" not in values
    assert "not negative feedback" in text

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from cauvet import logic_bench
from cauvet.logic_bench import parse_results, read_figures, read_output, reset_result, summary
from cauvet.measure import phase_errors
from cauvet.measure import MeasureError

T = 10000.0
ERRORS = [12.5, -40.0, 0.0, 310.0, -4999.0, 4999.0]

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
{cases}
  </testsuite>
</testsuites>
"""
CASES = [
    '<testcase name="cold_typ_n5" classname="test_ctrl" time="0.2" sim_time_ns="10023"/>',
    '<testcase name="registers" classname="test_ctrl" time="0.1"><failure message="GAIN reads 0x0000"/></testcase>',
    '<testcase name="relock" classname="test_ctrl" time="0.1"><error message="RuntimeError"/></testcase>',
    '<testcase name="modes" classname="test_ctrl" time="0.0"><skipped/></testcase>',
    '<testcase name="sweep_n4_d3" classname="test_ctrl" time="0.3"/>',
]
EXPECTED = {"cold_typ_n5": 0, "registers": 1, "relock": 1, "modes": 1, "sweep_n4_d3": 0}


def results_text(cases):
    return RESULTS.format(cases="\n".join("    " + case for case in cases))


# phase errors

def edges(errors, first=3):
    references = (first + np.arange(len(errors))) * T
    return references, references + np.array(errors)


def test_phase_errors_known_answer():
    references, feedback = edges(ERRORS)
    assert np.allclose(phase_errors(references, feedback, T), ERRORS, rtol=0, atol=1e-9)


def test_phase_errors_both_orders():
    references, feedback = edges(ERRORS)
    late = phase_errors(references, feedback, T)
    early = phase_errors(references, references - np.array(ERRORS), T)
    assert np.allclose(early, -late, rtol=0, atol=1e-9)
    # the feedback edges as references give the same errors with the opposite sign
    spaced, shifted = edges([250.0] * 6)
    assert np.allclose(phase_errors(shifted, spaced, T), [-250.0] * 6, rtol=0, atol=1e-9)
    assert np.allclose(phase_errors(spaced, shifted, T), [250.0] * 6, rtol=0, atol=1e-9)


def test_phase_errors_slips_read_nan():
    references, feedback = edges([10.0, 20.0, 30.0, 40.0])
    doubled = np.sort(np.append(feedback, feedback[1] + 2000.0))
    errors = phase_errors(references, doubled, T)
    assert math.isnan(errors[1]) and np.allclose(errors[[0, 2, 3]], [10.0, 30.0, 40.0])
    missing = np.delete(feedback, 2)
    errors = phase_errors(references, missing, T)
    assert math.isnan(errors[2]) and np.allclose(errors[[0, 1, 3]], [10.0, 20.0, 40.0])
    # feedback outside the first and last windows is not counted
    wide = np.concatenate(([references[0] - 6000.0], feedback, [references[-1] + 6000.0]))
    assert np.allclose(phase_errors(references, wide, T), [10.0, 20.0, 30.0, 40.0])


@pytest.mark.parametrize("references, feedback, period", [
    ([0.0, T, "x"], [5.0], T),
    ([[0.0, T]], [5.0], T),
    ([0.0, T, 2 * T], [5.0, 4.0], T),
    ([0.0, 2 * T, T], [5.0], T),
    ([0.0, T, math.nan], [5.0], T),
    ([0.0, T], [5.0, math.inf], T),
    ([0.0, T], [5.0], 0.0),
    ([0.0, T], [5.0], -T),
    ([0.0, T], [5.0], True),
    ([0.0, 1.5 * T, 2.5 * T], [5.0], T),
])
def test_phase_errors_garbled_input_fails(references, feedback, period):
    with pytest.raises(MeasureError):
        phase_errors(references, feedback, period)


# results and summary

def test_parse_results_known_answer():
    assert parse_results(results_text(CASES)) == EXPECTED


def test_parse_results_both_orders():
    assert parse_results(results_text(CASES[::-1])) == EXPECTED


@pytest.mark.parametrize("text", [
    "", "not xml at all", results_text(CASES)[:-40], results_text([]),
    results_text(CASES + CASES[:1]),
    results_text(['<testcase classname="test_ctrl"/>']),
    results_text(['<testcase name="Bad Name" classname="test_ctrl"/>']),
])
def test_parse_results_garbled_input_fails(text):
    with pytest.raises(ValueError):
        parse_results(text)


def test_summary_known_answer_in_both_orders():
    order = list(EXPECTED)
    lines = summary(EXPECTED, order)
    assert lines == [f"case_{name} = {EXPECTED[name]}" for name in order] + ["failures = 3", "cases = 5"]
    backwards = summary(EXPECTED, order[::-1])
    assert backwards[:-2] == lines[:-2][::-1] and backwards[-2:] == lines[-2:]


def test_summary_refuses_missing_or_unknown_cases():
    with pytest.raises(ValueError):
        summary(EXPECTED, list(EXPECTED) + ["reset"])
    with pytest.raises(ValueError):
        summary(EXPECTED, list(EXPECTED)[1:])


def test_read_figures_known_answer():
    text = ('{"case": "cold_typ_n5", "lock_us": 9.82, "band": 5}\n\n'
            '{"case": "relock", "relock_us": 5.56}\n{"case": "cold_typ_n5", "kp": 35}\n')
    assert read_figures(text) == {"cold_typ_n5": {"lock_us": 9.82, "band": 5, "kp": 35},
                                  "relock": {"relock_us": 5.56}}


@pytest.mark.parametrize("text", [
    '{"case": "cold", "lock_us": 9.8',
    '["cold", 9.8]',
    '{"lock_us": 9.8}',
    '{"case": "cold", "lock_us": "9.8"}',
    '{"case": "cold", "lock_us": true}',
    '{"case": "cold", "Lock us": 9.8}',
    '{"case": "cold", "lock_us": NaN}',
])
def test_read_figures_garbled_input_fails(text):
    with pytest.raises(ValueError):
        read_figures(text)


OUTPUT = ["lock_us_cold_typ_n5 = 9.822", "phase_ps_cold_typ_n5 = -12.4", "case_cold_typ_n5 = 0",
          "case_registers = 1", "case_reset = 0", "failures = 1", "cases = 3", "cpu_s = 13.7"]


def test_read_output_known_answer_in_both_orders():
    for lines in (OUTPUT, OUTPUT[::-1]):
        figures, results = read_output("\n".join(lines))
        assert results == {"cold_typ_n5": 0, "registers": 1, "reset": 0}
        assert figures["phase_ps_cold_typ_n5"] == -12.4 and figures["cpu_s"] == 13.7


@pytest.mark.parametrize("lines", [
    OUTPUT + ["logic bench: 3 cases"],
    OUTPUT + ["cases = 3"],
    [line for line in OUTPUT if not line.startswith("failures")],
    [line.replace("failures = 1", "failures = 0") for line in OUTPUT],
    [line.replace("cases = 3", "cases = 4") for line in OUTPUT],
    [line.replace("case_registers = 1", "case_registers = 2") for line in OUTPUT],
    [line.replace("cpu_s = 13.7", "cpu_s = nan") for line in OUTPUT],
])
def test_read_output_garbled_input_fails(lines):
    with pytest.raises(ValueError):
        read_output("\n".join(lines))


def test_reset_result_known_answers():
    assert reset_result("state 5 at the end, locked 0\nreset test: 0 failures\n") == 0
    assert reset_result("FAIL clr unknown at 0.1 ns\nreset test: 3 failures\n\n") == 1


@pytest.mark.parametrize("log", ["", "reset test: 0 failures\nFAIL late check", "reset test: some failures",
                                 "logic test: 0 failures"])
def test_reset_result_garbled_log_fails(log):
    with pytest.raises(ValueError):
        reset_result(log)


# a short run through the bench itself

def test_bench_runs_two_cases(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "cauvet.logic_bench", "--cases", "registers,reset"],
                            cwd=logic_bench.ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures, results = read_output(result.stdout)
    assert list(results) == ["registers", "reset"]
    assert figures["cpu_s"] > 0
    assert "case registers: start" in result.stderr
    assert (tmp_path / "results.xml").exists() and (tmp_path / "reset/tb_reset.log").exists()

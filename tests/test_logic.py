from pathlib import Path

import pytest

import logic

CASES = Path(__file__).parent / "cases"


def test_reads_the_last_figure():
    output = "failures = 7\nmore checks\nfailures = 2\n"
    assert logic.last_figure(output, "failures", "tb") == 2


def test_counts_every_assertion_and_the_bench_failures():
    output = (CASES / "logic_bench_known.txt").read_text()
    assert logic.last_figure(output, "failures", "tb") == 1
    assert logic.assertion_failures(output) == 2


def test_lock_cycles_by_ratio_keep_the_last_calibration():
    output = (CASES / "logic_bench_known.txt").read_text()
    assert logic.lock_cycles(output) == {7: 472, 11: 483}


def test_garbled_figure_fails():
    output = (CASES / "logic_bench_garbled.txt").read_text()
    with pytest.raises(logic.SimulationError):
        logic.last_figure(output, "failures", "tb")


def test_missing_figure_fails():
    output = (CASES / "logic_bench_known.txt").read_text()
    with pytest.raises(logic.SimulationError):
        logic.last_figure(output, "unknown_outputs", "tb_reset")


def test_figure_inside_a_message_is_not_read():
    output = "100.0 ns: FAIL expected failures = 0\n"
    with pytest.raises(logic.SimulationError):
        logic.last_figure(output, "failures", "tb")

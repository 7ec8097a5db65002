from pathlib import Path

import pytest

import open_rows

CASES = Path(__file__).parent / "cases"
PENDING = (CASES / "open_rows_pending").read_text()
OPEN = (CASES / "open_rows_sim_open.txt").read_text()
FAILED = (CASES / "open_rows_sim_failed.txt").read_text()


def test_rows_held_open_pass():
    assert open_rows.unexplained(1, OPEN, PENDING, "topaz") == []


def test_missed_row_off_the_list_fails():
    pending = PENDING.replace("topaz:spec:small_step_agreement", "topaz:spec:small_step")
    assert open_rows.unexplained(1, OPEN, pending, "topaz") == ["small_step_agreement: missed"]


def test_failed_run_names_every_row_off_the_list():
    failed = open_rows.unexplained(1, FAILED, PENDING, "topaz")
    assert failed == ["power: not measured", "lock_typical: not measured", "lock_corners: not measured",
                      "model_agreement: not measured"]


def test_keys_of_another_configuration_cover_nothing():
    failed = open_rows.unexplained(1, FAILED, PENDING, "pfd")
    assert "power: not measured" not in failed
    assert "small_step_agreement: not measured" in failed
    assert len(failed) == 8


def test_key_without_item_covers_every_row():
    assert open_rows.unexplained(1, FAILED, "topaz:spec  every row held open for a test", "topaz") == []


def test_clean_exit_passes_whatever_was_printed():
    assert open_rows.unexplained(0, "", "", "topaz") == []


def test_failure_without_row_verdicts_fails():
    failed = open_rows.unexplained(2, "error: there is no bench loop\n", PENDING, "topaz")
    assert failed == ["signoff sim exited with 2 and printed no row verdict"]


def test_failure_with_every_row_met_fails():
    met = "row power, met: 4.1 mW (at most 5) at tt\nrow lock_typical, met on the schematic: 24 ps (at most 50) at tt\n"
    assert open_rows.unexplained(1, met, "", "topaz") == ["signoff sim exited with 1 although every row was met"]


def test_two_verdicts_for_one_row_fail():
    with pytest.raises(open_rows.VerdictError):
        open_rows.unexplained(1, OPEN + "row power, missed: 6 mW (at most 5) at tt\n", PENDING, "topaz")


def test_command_line(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert open_rows.main(["--log", str(CASES / "open_rows_sim_open.txt"), "--status", "1", "--pending", str(pending)]) == 0
    assert open_rows.main(["--log", str(CASES / "open_rows_sim_failed.txt"), "--status", "1", "--pending", str(pending)]) == 1
    assert open_rows.main(["--log", str(tmp_path / "no_such.log"), "--status", "1", "--pending", str(pending)]) == 1

from pathlib import Path

import pytest

import blocks
import inner_nodes
import loop
import transfer
from edges import MeasurementError
from inner_nodes import NetlistError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "detector_schematic.spice"
FLAT = CASES / "detector_flat.spice"
ARMED_SCHEMATIC = ".ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd} v(xpfd.xdiv.a)={vdd} v(xpfd.xdiv.b)={vdd}"
ARMED_FLAT = ".ic v(xpfd.xref_a)={vdd} v(xpfd.xref_b)={vdd} v(xpfd.xdiv_a)={vdd} v(xpfd.xdiv_b)={vdd}"


# both forms

def test_schematic_names_the_instance_path():
    assert inner_nodes.detector_node(SCHEMATIC, "xref", "a") == "xref.a"
    assert inner_nodes.detector_node(SCHEMATIC, "xdiv", "b") == "xdiv.b"


def test_flat_netlist_names_the_joined_net():
    assert inner_nodes.detector_node(FLAT, "xref", "a") == "xref_a"
    assert inner_nodes.detector_node(FLAT, "xdiv", "b") == "xdiv_b"


def test_case_is_ignored():
    assert inner_nodes.detector_node(FLAT, "XREF", "A") == "xref_a"
    assert inner_nodes.detector_node(SCHEMATIC, "XDiv", "B") == "xdiv.b"


def test_continuation_lines_are_joined():
    path = CASES / "detector_continuation.spice"
    assert inner_nodes.detector_node(path, "xref", "a") == "xref.a"
    assert inner_nodes.detector_node(path, "xdiv", "b") == "xdiv.b"


def test_halves_and_nets_keep_their_order():
    assert inner_nodes.armed_detector(SCHEMATIC, "xpfd") == ARMED_SCHEMATIC
    assert inner_nodes.armed_detector(FLAT, "xpfd") == ARMED_FLAT
    assert inner_nodes.armed_detector(FLAT, "xpll.xpfd", halves=("xref",)) == \
        ".ic v(xpll.xpfd.xref_a)={vdd} v(xpll.xpfd.xref_b)={vdd}"


# netlists that must fail

def test_missing_detector_fails():
    with pytest.raises(NetlistError, match=r"no \.subckt pfd$"):
        inner_nodes.detector_node(CASES / "detector_missing.spice", "xref", "a")


def test_detector_with_no_end_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        inner_nodes.detector_node(CASES / "detector_garbled.spice", "xref", "a")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="nokit.spice"):
        inner_nodes.detector_node(tmp_path / "nokit.spice", "xref", "a")


def test_both_forms_fail():
    for half in ("xref", "xdiv"):
        with pytest.raises(NetlistError, match="both"):
            inner_nodes.detector_node(CASES / "detector_both.spice", half, "a")


def test_unknown_net_or_half_fails():
    with pytest.raises(NetlistError, match="neither"):
        inner_nodes.detector_node(FLAT, "xref", "late2")
    with pytest.raises(NetlistError, match="neither"):
        inner_nodes.detector_node(FLAT, "xfb", "a")
    with pytest.raises(NetlistError, match="no net late2"):
        inner_nodes.detector_node(SCHEMATIC, "xref", "late2")
    with pytest.raises(NetlistError, match="neither"):
        inner_nodes.detector_node(SCHEMATIC, "xfb", "a")


def test_continuation_without_a_statement_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("+ xref vdd vss ref rst set_b_ref up upb pfd_half\n")
    with pytest.raises(NetlistError, match="continuation"):
        inner_nodes.detector_node(path, "xref", "a")


def test_netlist_error_fails_the_benches():
    assert issubclass(NetlistError, MeasurementError)


# the decks that benches write themselves

def test_transfer_deck_takes_the_netlist_form(tmp_path):
    for netlist, armed in ((SCHEMATIC, ARMED_SCHEMATIC), (FLAT, ARMED_FLAT)):
        path, *_ = transfer.deck(tmp_path, "header.spice", netlist, 1.2, 2, [50e-12], 0.6, settle=0)
        assert armed in path.read_text().splitlines()


def test_transfer_deck_refuses_a_netlist_without_detector(tmp_path):
    with pytest.raises(NetlistError):
        transfer.deck(tmp_path, "header.spice", CASES / "detector_missing.spice", 1.2, 2, [50e-12], 0.6, settle=0)


def test_divider_deck_takes_the_netlist_form(tmp_path):
    for netlist, armed in ((SCHEMATIC, ARMED_SCHEMATIC), (FLAT, ARMED_FLAT)):
        runner = blocks.Runner(tmp_path, tmp_path / "header.spice", netlist, 1.2)
        text = blocks.divider_deck(runner, 4, 500e6).read_text()
        assert armed in text.splitlines()


def test_loop_deck_takes_the_netlist_form(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(loop.edges, "read_waveforms", lambda path: {})
    expected = {SCHEMATIC: ".ic v(xpll.xpfd.xref.a)={vdd} v(xpll.xpfd.xref.b)={vdd}",
                FLAT: ".ic v(xpll.xpfd.xref_a)={vdd} v(xpll.xpfd.xref_b)={vdd}"}
    for netlist, armed in expected.items():
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        bench = loop.Bench()
        decks = []
        monkeypatch.setattr(bench, "simulate", decks.append)
        bench.closed_loop("first_edge", 4, 2, 0.6, 40e-9, 45e-9)
        lines = decks[0].read_text().splitlines()
        assert armed in lines
        assert not any("xdiv" in line for line in lines if line.startswith(".ic"))

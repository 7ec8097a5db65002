import multiprocessing
import os
import sys
import time
from pathlib import Path

import pytest

import blocks
import deck_memo
import transfer
from edges import MeasurementError

HEADER = "* run at tt, 1.2 V, 25 C\n.lib {kit} mos_tt\n.option seed=1\n.temp 25\n"
KIT = ".lib mos_tt\n.param toxo=1\n.endl mos_tt\n"
NETLIST = "* The cells of bench {bench}\n.subckt pump vdd vss out\nr1 vdd out 1k\n.ends pump\n"

FAKE_NGSPICE = """#!{python}
import os, sys
deck = sys.argv[-1]
text = open(deck).read()
with open(os.environ["FAKE_NGSPICE_COUNT"], "a") as count:
    count.write(os.getcwd() + "\\n")
if "exit_one" in text:
    sys.exit(1)
if "error_line" in text:
    print("Error: no such device")
open("waves.txt", "w").write("time v(out)\\n0 0\\n1e-9 0.6\\n")
print("Total elapsed time (seconds) = 1.000")
"""


def bench_folder(phase, bench, kit, corner="tt"):
    folder = phase / bench / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER.format(kit=kit))
    (folder / "cells.spice").write_text(NETLIST.format(bench=bench))
    return folder


def write_deck(folder, body="xpump vdd 0 out pump", name="pump"):
    path = folder / f"{name}.spice"
    path.write_text(f"topaz-loop block bench: stub\n.include \"{folder / 'header.spice'}\"\n"
                    f".include \"{folder / 'cells.spice'}\"\n{body}\n.control\nwrdata waves.txt v(out)\n.endc\n.end\n")
    return path


class Stub:
    """Writes the output files that a run would, from the deck and the netlist it includes."""

    def __init__(self, fail=None):
        self.folders = []
        self.fail = fail

    def __call__(self, deck):
        self.folders.append(deck.parent)
        deck.with_suffix(".log").write_text("Total elapsed time (seconds) = 2.000\n")
        if self.fail:
            raise self.fail
        netlist = (deck.parent / "cells.spice").read_text().splitlines()[-2]
        (deck.parent / "waves.txt").write_text(f"time v(out)\n0 0\n1e-9 0.6\n# {netlist}\n")
        (deck.parent / "table.txt").write_text("preset 0.6\n")


@pytest.fixture
def phase(tmp_path):
    kit = tmp_path / "kit" / "corner.lib"
    kit.parent.mkdir()
    kit.write_text(KIT)
    (tmp_path / "spec").mkdir()
    return tmp_path / "spec"


def kit_of(phase):
    return phase.parent / "kit" / "corner.lib"


# one run for one deck

def test_same_deck_in_two_folders_runs_once(phase):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    stub = Stub()
    memo = phase / deck_memo.FOLDER
    assert deck_memo.run(write_deck(first), stub, memo) is None
    assert deck_memo.run(write_deck(second), stub, memo) == first.resolve()
    assert stub.folders == [first]
    for name in ("waves.txt", "table.txt"):
        assert (second / name).read_text() == (first / name).read_text()


def test_copied_log_names_the_other_bench_and_holds_no_cpu(phase):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    memo = phase / deck_memo.FOLDER
    deck_memo.run(write_deck(first), Stub(), memo)
    deck_memo.run(write_deck(second), Stub(), memo)
    log = (second / "pump.log").read_text()
    assert "spec/model/tt" in log
    assert "Total elapsed time" not in log
    assert "Total elapsed time" in (first / "pump.log").read_text()
    entry, = [path for path in memo.iterdir() if path.is_dir()]
    assert "Total elapsed time" in (entry / "pump.log").read_text()


def test_memo_is_off_outside_signoff(phase, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = bench_folder(phase, "model", kit_of(phase))
    stub = Stub()
    deck_memo.run(write_deck(folder), stub)
    deck_memo.run(write_deck(folder), stub)
    assert stub.folders == [folder, folder]
    assert not (phase / deck_memo.FOLDER).exists()


def test_memo_lies_in_the_phase_folder(phase, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(phase / "loop" / "tt"))
    assert deck_memo.default_folder() == phase.resolve() / deck_memo.FOLDER


# what must run again

@pytest.mark.parametrize("change", ["netlist", "header", "kit", "deck"])
def test_changed_contents_run_again(phase, change):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    memo = phase / deck_memo.FOLDER
    stub = Stub()
    deck_memo.run(write_deck(first), stub, memo)
    body = "xpump vdd 0 out pump"
    if change == "netlist":
        (second / "cells.spice").write_text(NETLIST.format(bench="loop").replace("1k", "2k"))
    elif change == "header":
        (second / "header.spice").write_text(HEADER.format(kit=kit_of(phase)).replace("seed=1", "seed=2"))
    elif change == "kit":
        kit_of(phase).write_text(KIT.replace("toxo=1", "toxo=1.01"))
    else:
        body = "xpump vdd 0 out pump\ncw_out out 0 2f"
    deck_memo.run(write_deck(second, body), stub, memo)
    assert stub.folders == [first, second]


def test_changed_init_file_runs_again(phase, monkeypatch):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    init = phase.parent / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    memo = phase / deck_memo.FOLDER
    stub = Stub()
    deck_memo.run(write_deck(first), stub, memo)
    (init / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    deck_memo.run(write_deck(second), stub, memo)
    assert stub.folders == [first, second]


def test_another_corner_runs_again(phase):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "model", kit_of(phase), "slow")
    (second / "header.spice").write_text(HEADER.format(kit=kit_of(phase)).replace("mos_tt", "mos_ss"))
    memo = phase / deck_memo.FOLDER
    stub = Stub()
    deck_memo.run(write_deck(first), stub, memo)
    deck_memo.run(write_deck(second), stub, memo)
    assert stub.folders == [first, second]


def test_missing_include_runs_without_the_memo(phase):
    folder = bench_folder(phase, "model", kit_of(phase))
    kit_of(phase).unlink()
    memo = phase / deck_memo.FOLDER
    stub = Stub()
    deck_memo.run(write_deck(folder), stub, memo)
    deck_memo.run(write_deck(folder), stub, memo)
    assert stub.folders == [folder, folder]
    assert not memo.exists()


def test_failed_run_stores_nothing_and_raises(phase):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    memo = phase / deck_memo.FOLDER
    with pytest.raises(RuntimeError, match="stub failure"):
        deck_memo.run(write_deck(first), Stub(fail=RuntimeError("stub failure")), memo)
    assert not [path for path in memo.iterdir() if path.is_dir()]
    stub = Stub()
    deck_memo.run(write_deck(second), stub, memo)
    assert stub.folders == [second]


@pytest.mark.parametrize("damage", ["marker", "output", "truncated", "garbled"])
def test_partial_entry_runs_again(phase, damage):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    memo = phase / deck_memo.FOLDER
    deck_memo.run(write_deck(first), Stub(), memo)
    entry, = [path for path in memo.iterdir() if path.is_dir()]
    if damage == "marker":
        (entry / deck_memo.MARKER).unlink()
    elif damage == "output":
        (entry / "waves.txt").unlink()
    elif damage == "truncated":
        (entry / "waves.txt").write_text("time v(out)\n")
    else:
        (entry / deck_memo.MARKER).write_text("{\"files\": ")
    stub = Stub()
    deck_memo.run(write_deck(second), stub, memo)
    assert stub.folders == [second]
    assert deck_memo.complete(entry) is not None


def test_a_file_changed_rather_than_created_is_not_kept(phase):
    first = bench_folder(phase, "model", kit_of(phase))
    (first / "table.txt").write_text("left from before\n")
    memo = phase / deck_memo.FOLDER
    stub = Stub()
    deck_memo.run(write_deck(first), stub, memo)
    deck_memo.run(write_deck(first), stub, memo)
    assert stub.folders == [first, first]


def test_the_folder_path_does_not_enter_the_key(phase):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    assert deck_memo.key(write_deck(first)) == deck_memo.key(write_deck(second))
    assert deck_memo.key(write_deck(first)) != deck_memo.key(write_deck(second, "xpump vdd 0 out2 pump"))


# two benches at once

def slow_stub(deck):
    with open(deck.parent.parent.parent / "runs.txt", "a") as runs:
        runs.write(f"{deck.parent}\n")
    time.sleep(1)
    Stub()(deck)


def ask_at_once(deck, memo, start):
    start.wait()
    deck_memo.run(deck, slow_stub, memo)


def test_two_processes_at_once_run_it_once(phase):
    decks = [write_deck(bench_folder(phase, bench, kit_of(phase))) for bench in ("model", "loop")]
    memo = phase / deck_memo.FOLDER
    context = multiprocessing.get_context("fork")
    start = context.Barrier(2)
    workers = [context.Process(target=ask_at_once, args=(deck, memo, start)) for deck in decks]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(30)
        assert worker.exitcode == 0
    assert len((phase / "runs.txt").read_text().splitlines()) == 1
    assert decks[0].with_name("waves.txt").read_text() == decks[1].with_name("waves.txt").read_text()


# through the block and transfer benches

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_COUNT", str(tmp_path / "count.txt"))
    return tmp_path / "count.txt"


def test_block_bench_runs_a_shared_deck_once(phase, fake_ngspice, monkeypatch):
    first = bench_folder(phase, "model", kit_of(phase))
    second = bench_folder(phase, "loop", kit_of(phase))
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    blocks.simulate(write_deck(first))
    assert blocks.simulate(write_deck(second)) == 0
    assert len(fake_ngspice.read_text().splitlines()) == 1
    assert (second / "waves.txt").read_text() == (first / "waves.txt").read_text()
    assert "Total elapsed time" not in (second / "pump.log").read_text()


@pytest.mark.parametrize("failure", ["exit_one", "error_line"])
def test_block_bench_failure_raises_and_stores_nothing(phase, fake_ngspice, monkeypatch, failure):
    folder = bench_folder(phase, "model", kit_of(phase))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(blocks.SimulationError):
        blocks.simulate(write_deck(folder, failure))
    with pytest.raises(blocks.SimulationError):
        blocks.simulate(write_deck(folder, failure))
    assert len(fake_ngspice.read_text().splitlines()) == 2


def test_transfer_run_failure_raises_and_stores_nothing(phase, fake_ngspice):
    memo = phase / deck_memo.FOLDER
    with pytest.raises(MeasurementError):
        transfer.simulate(write_deck(bench_folder(phase, "pfd_gain", kit_of(phase)), "error_line"), memo)
    assert not [path for path in memo.iterdir() if path.is_dir()]
    transfer.simulate(write_deck(bench_folder(phase, "model", kit_of(phase))), memo)
    transfer.simulate(write_deck(bench_folder(phase, "loop", kit_of(phase))), memo)
    assert len(fake_ngspice.read_text().splitlines()) == 2


# the memo of a whole signoff run

@pytest.mark.parametrize("run", ["spec/loop/tt", "faults/filter_c2_c1_cell/run/spec/model/slow"])
def test_spec_and_fault_runs_share_one_memo(tmp_path, monkeypatch, run):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build" / "signoff" / "topaz" / run))
    assert deck_memo.default_folder() == tmp_path.resolve() / "build" / "signoff" / "topaz" / deck_memo.FOLDER


# only the cells that a deck reaches

CELLS = """* The cells of bench {bench}
.param corner_scale=1
.subckt mirror in out vss
m1 out in vss vss nmos w={mirror}
.ends mirror
.subckt pump vdd vss out
x1 vdd out vss
+ mirror
r1 vdd out 1k
.ends pump
.subckt filter vctrl vss
c2 vctrl vss {filter}
.ends filter
"""


def cells_folder(phase, bench, mirror="1u", filter="1p", scale="1"):
    folder = bench_folder(phase, bench, kit_of(phase))
    text = CELLS.format(bench=bench, mirror=mirror, filter=filter).replace("corner_scale=1", f"corner_scale={scale}")
    (folder / "cells.spice").write_text(text + "* end\n")
    return folder


def run_with_netlist(folder, stub, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return deck_memo.run(write_deck(folder), stub, folder.parent.parent / deck_memo.FOLDER)


def test_a_cell_the_deck_does_not_reach_leaves_it_shared(phase, monkeypatch):
    stub = Stub()
    run_with_netlist(cells_folder(phase, "model"), stub, monkeypatch)
    assert run_with_netlist(cells_folder(phase, "loop", filter="5p"), stub, monkeypatch) is not None
    assert len(stub.folders) == 1


@pytest.mark.parametrize("change", [{"mirror": "2u"}, {"scale": "2"}])
def test_a_reached_cell_or_a_top_line_runs_again(phase, monkeypatch, change):
    stub = Stub()
    run_with_netlist(cells_folder(phase, "model"), stub, monkeypatch)
    assert run_with_netlist(cells_folder(phase, "loop", **change), stub, monkeypatch) is None
    assert len(stub.folders) == 2


def test_a_netlist_without_its_ends_runs_without_the_memo(phase, monkeypatch):
    folder = cells_folder(phase, "model")
    (folder / "cells.spice").write_text(".subckt pump vdd vss out\nr1 vdd out 1k\n")
    stub = Stub()
    run_with_netlist(folder, stub, monkeypatch)
    run_with_netlist(folder, stub, monkeypatch)
    assert len(stub.folders) == 2
    assert not (phase / deck_memo.FOLDER).exists()


def test_reached_cells_follow_calls_and_continuations():
    blocks, others = deck_memo.subcircuits(CELLS.format(bench="b", mirror="1u", filter="1p"))
    assert sorted(blocks) == ["filter", "mirror", "pump"]
    assert others == [".param corner_scale=1"]
    kept = deck_memo.reached(CELLS.format(bench="b", mirror="1u", filter="1p"), "xpump vdd 0 out pump m=2")
    assert ".subckt mirror" in kept and ".subckt pump" in kept and "filter" not in kept


def test_a_call_with_a_trailing_comment_still_reaches_its_cell():
    netlist = CELLS.format(bench="b", mirror="1u", filter="1p").replace("+ mirror", "+ mirror $ the bias copy")
    kept = deck_memo.reached(netlist, "Xpump vdd 0 out PUMP m = 2 ; scaled")
    assert ".subckt mirror" in kept and ".subckt pump" in kept and "filter" not in kept

# ==============================================================================
# test_stored_runs.py : block runs stored for later runs of the same deck and cells
# ==============================================================================

import pytest

from bench import decks
from model import measure

NETLIST = """* cells
.param unused_level=1
.subckt lone a b vdd vss
x1 a mid vdd vss inner
c1 mid vss 1f
.ends lone
.subckt inner p q vdd vss
+ wide=1
m1 p q vss vss nmos w=1u
.ends inner
.subckt other a vss
r1 a vss 1k
.ends other
"""

DECK = """title
.include cells.spice
xdut in out vdd 0 lone
xcap out 0 cparasitic c=1p
.control
save v(out)
.endc
.end
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A netlist, a start-up file naming one .osdi, a stand-in ngspice and a fake run that counts its calls."""
    netlist, start, osdi, binary = (tmp_path / "cells_in.spice", tmp_path / "init", tmp_path / "model.osdi",
                                    tmp_path / "ngspice")
    netlist.write_text(NETLIST)
    start.mkdir()
    (start / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\nsetcs sourcepath = ( $sourcepath '/a' )\n")
    osdi.write_bytes(b"osdi")
    binary.write_bytes(b"ngspice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start))
    monkeypatch.setattr(decks.shutil, "which", lambda name: str(binary))
    monkeypatch.setattr(decks, "STORE", tmp_path / "store")
    calls = []

    def fake_run(folder, name, text):
        calls.append(text)
        if "fails" in text:
            raise measure.MeasureError("ngspice failed")
        if "writes nothing" not in text:
            (folder / "out.data").write_text(f"data {len(calls)}\n")
        (folder / f"{name}.log").write_text(f"value = {len(calls)}\n")
        return f"value = {len(calls)}\n"

    monkeypatch.setattr(decks, "run", fake_run)
    return {"netlist": netlist, "start": start, "calls": calls, "path": tmp_path}


def folder(corner, name):
    place = corner["path"] / name
    place.mkdir()
    return place


def test_cells_keep_what_the_deck_calls_and_the_lines_outside():
    cells = decks.cells_for(NETLIST, DECK)
    assert ".subckt lone" in cells and ".subckt inner p q vdd vss wide=1" in cells
    assert "other" not in cells
    assert ".param unused_level=1" in cells


def test_cells_of_no_call_hold_no_subcircuit():
    assert ".subckt" not in decks.cells_for(NETLIST, "title\nv1 a 0 1\n.end\n")


def test_instances_in_control_blocks_are_not_calls():
    assert decks.instantiated(["x1 a b lone", ".control", "xtra other", ".endc", "x2 a inner"]) == ["lone", "inner"]


def test_garbled_netlists_fail():
    with pytest.raises(measure.MeasureError):
        decks.subcircuits(".subckt open a\nr1 a 0 1\n")
    with pytest.raises(measure.MeasureError):
        decks.subcircuits(".subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(measure.MeasureError):
        decks.instantiated(["xlonely"])


def test_second_run_of_the_same_deck_is_taken_from_the_store(corner):
    log, stored = decks.stored_run(folder(corner, "first"), "offset", DECK, ["out.data"])
    assert (log, stored) == ("value = 1\n", False)
    place = folder(corner, "second")
    log, stored = decks.stored_run(place, "offset", DECK, ["out.data"])
    assert (log, stored) == ("value = 1\n", True)
    assert (place / "out.data").read_text() == "data 1\n"
    assert (place / "offset.sp").read_text() == DECK
    assert ".subckt lone" in (place / "cells.spice").read_text()
    assert len(corner["calls"]) == 1


def test_a_cell_that_the_deck_does_not_call_leaves_the_key(corner):
    decks.stored_run(folder(corner, "first"), "offset", DECK, ["out.data"])
    corner["netlist"].write_text(NETLIST.replace("r1 a vss 1k", "r1 a vss 2k"))
    _, stored = decks.stored_run(folder(corner, "second"), "offset", DECK, ["out.data"])
    assert stored and len(corner["calls"]) == 1


@pytest.mark.parametrize("change", ["used cell", "deck", "start-up", "source path only"])
def test_what_the_run_reads_is_in_the_key(corner, change):
    decks.stored_run(folder(corner, "first"), "offset", DECK, ["out.data"])
    deck = DECK
    if change == "used cell":
        corner["netlist"].write_text(NETLIST.replace("w=1u", "w=2u"))
    elif change == "deck":
        deck = DECK.replace("c=1p", "c=2p")
    else:
        init = corner["start"] / ".spiceinit"
        old = "set num_threads=1" if change == "start-up" else "'/a'"
        init.write_text(init.read_text().replace(old, "set numdgt=10" if change == "start-up" else "'/b'"))
    _, stored = decks.stored_run(folder(corner, "second"), "offset", deck, ["out.data"])
    assert stored == (change == "source path only")
    assert len(corner["calls"]) == (1 if change == "source path only" else 2)


@pytest.mark.parametrize("title", ["fails", "writes nothing"])
def test_a_failed_run_or_one_without_its_output_stores_nothing(corner, title):
    deck = DECK.replace("title", title)
    for name in ("first", "second"):
        with pytest.raises(measure.MeasureError):
            decks.stored_run(folder(corner, name), "offset", deck, ["out.data"])
    assert len(corner["calls"]) == 2


def test_a_file_read_by_a_relative_path_fails(corner):
    with pytest.raises(measure.MeasureError):
        decks.stored_run(folder(corner, "first"), "offset", DECK.replace("title", "title\n.include more.spice"),
                         ["out.data"])
    assert corner["calls"] == []

"""The run store: keys follow what ngspice reads, and a stored run is copied, not simulated."""

from pathlib import Path

import pytest

from krasp import runcache

CELLS = """* cells
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends inv
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv
.ends buf
.subckt pump a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=9
.ends pump
"""


def deck(netlist, cell="buf"):
    return (f"* title\n.include {netlist}\nvdd vdd 0 0.7\nx1 in out vdd 0 {cell}\n"
            ".control\ntran 1p 1n\n.endc\n.end\n")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_key_ignores_cells_that_the_deck_does_not_reach(tmp_path, run_folder):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    before = runcache.key(run_folder, deck(netlist))
    netlist.write_text(CELLS.replace("nfin=9", "nfin=4"))
    assert runcache.key(run_folder, deck(netlist)) == before


def test_key_follows_a_cell_reached_through_another(tmp_path, run_folder):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    before = runcache.key(run_folder, deck(netlist))
    netlist.write_text(CELLS.replace("nfin=2\nNp", "nfin=3\nNp"))
    assert runcache.key(run_folder, deck(netlist)) != before


def test_key_follows_the_deck_but_not_its_title_or_the_include_path(tmp_path, run_folder):
    first, second = tmp_path / "a.sp", tmp_path / "b.sp"
    first.write_text(CELLS)
    second.write_text(CELLS)
    text = deck(first)
    assert runcache.key(run_folder, text) == runcache.key(
        run_folder, deck(second).replace("* title", "* another title"))
    assert runcache.key(run_folder, text) != runcache.key(run_folder,
                                                          text.replace("1p 1n", "1p 2n"))


def test_a_lib_line_or_a_missing_include_is_not_keyed(tmp_path, run_folder):
    with pytest.raises(runcache.Unkeyable):
        runcache.key(run_folder, "* t\n.lib models.lib tt\n.end\n")
    with pytest.raises(runcache.Unkeyable):
        runcache.key(run_folder, f"* t\n.include {tmp_path / 'none.sp'}\n.end\n")


def test_continued_instance_lines_reach_their_cell(tmp_path, run_folder):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    text = f"* t\n.include {netlist}\nx1 in out\n+ vdd 0 pump\n.end\n"
    before = runcache.key(run_folder, text)
    netlist.write_text(CELLS.replace("nfin=9", "nfin=4"))
    assert runcache.key(run_folder, text) != before


def test_stored_run_is_copied_and_not_simulated(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENV, str(tmp_path / "store"))
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    calls = []

    def make_folder(name):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        return folder

    def simulate_in(folder):
        def simulate():
            calls.append(folder)
            (folder / "wave.txt").write_text("time v(out)\n0 0\n1e-9 0.7\n")
            return 0, 12.5, "x = 1\n"
        return simulate

    first = make_folder("first")
    assert runcache.simulate(first, "first", deck(netlist), simulate_in(first)) == (0, 12.5,
                                                                                    "x = 1\n")
    second = make_folder("second")
    assert runcache.simulate(second, "second", deck(netlist), simulate_in(second)) == (
        0, 0.0, "x = 1\n")
    assert calls == [first]
    assert (second / "wave.txt").read_text() == (first / "wave.txt").read_text()
    assert str(first) in (second / "reused.txt").read_text()


def test_without_a_store_every_run_simulates(tmp_path, monkeypatch, run_folder):
    monkeypatch.delenv(runcache.ENV, raising=False)
    calls = []
    for _ in range(2):
        runcache.simulate(run_folder, "run", "* t\n.end\n",
                          lambda: calls.append(1) or (0, 1.0, ""))
    assert len(calls) == 2


def test_a_cell_defined_twice_keeps_both_definitions(tmp_path, run_folder):
    netlist = tmp_path / "cells.sp"
    twice = CELLS + ".subckt pump a y vdd vss\nNn y a vss vss nmos_rvt l=20n nfin=9\n.ends pump\n"
    netlist.write_text(twice)
    text = deck(netlist, "pump")
    before = runcache.key(run_folder, text)
    netlist.write_text(twice[::-1].replace("9=nifn", "5=nifn", 1)[::-1])
    assert runcache.key(run_folder, text) != before


def test_comments_and_the_order_of_cells_do_not_change_the_key(tmp_path, run_folder):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    before = runcache.key(run_folder, deck(netlist))
    blocks = CELLS.split(".ends inv\n")
    netlist.write_text("* cells of another bench\n" + blocks[1] + blocks[0] + ".ends inv\n")
    assert runcache.key(run_folder, deck(netlist)) == before


def test_worker_threads_asking_for_the_fixed_parts_at_once_all_get_them(monkeypatch):
    import hashlib
    import threading
    import time

    # the digest is slow, so a second thread asks while the first is still at it
    real = hashlib.sha256

    def slow(*args):
        time.sleep(0.2)
        return real(*args)

    monkeypatch.setattr(runcache, "_FIXED", {})
    monkeypatch.setattr(runcache.hashlib, "sha256", slow)
    found, failed = [], []

    def ask():
        try:
            found.append(runcache._fixed_parts())
        except Exception as exc:  # noqa: BLE001, the failure is the finding
            failed.append(exc)

    threads = [threading.Thread(target=ask) for _ in range(3)]
    for thread in threads:
        thread.start()
        time.sleep(0.1)
    for thread in threads:
        thread.join()
    assert not failed and len(set(found)) == 1


def test_model_parameters_continued_past_comment_lines_stay_in_the_key(tmp_path, run_folder):
    # the kit's model cards put comment lines between .model and its '+' lines;
    # ngspice drops the comments first and continues the .model line, so the
    # parameters are what the two files differ in
    def card(eot):
        return (".model nmos_rvt bsimcmg_va type = 1\n"
                "*****\n*  general  *\n*****\n"
                f"+version = 107  eot = {eot}\n+nfin = 1\n")
    keys = []
    for name, eot in (("fast", "7.5e-010"), ("slow", "1.25e-009")):
        model = tmp_path / f"{name}.pm"
        model.write_text(card(eot))
        header = tmp_path / f"{name}_header.spice"
        header.write_text(f"* {name}\n.include {model}\n.temp 125\n")
        keys.append(runcache.key(run_folder, f"* title\n.include {header}\nvdd vdd 0 0.7\n"))
    assert keys[0] != keys[1]

# ------------------------------------------------------------------------------
# test_shared_runs.py      Deck runs shared between benches of a sign-off run
# ------------------------------------------------------------------------------

import threading
import time

import pytest

from benches import shared_runs

NETLIST = """* cells
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt unused a b
r1 a b 2k
.ends unused
.subckt middle a b
x1 a m leaf $ inline comment
x2 m
+ b leaf w=1u
.ends middle
"""


def deck(folder, header_text=".lib models.lib typ\n", cells_text=NETLIST, tail="tran 1p 1n\nwrdata out.dat v(a)\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    return (f"title\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
            f"xtop a b middle\n.control\n{tail}.endc\n.end\n")


def bench_folder(root, bench):
    return root / "spec" / bench / "typ"


def writer(folder, text="1 2\n", calls=None):
    def simulate():
        if calls is not None:
            calls.append(folder)
        (folder / "out.dat").write_text(text)
        (folder / "d.log").write_text("ok\n")
    return simulate


def test_used_cells_follows_instances_through_continuations():
    text = shared_runs.used_cells(NETLIST, "xtop a b middle\n")
    assert ".subckt middle" in text and ".subckt leaf" in text
    assert "unused" not in text


def test_used_cells_without_a_reached_cell_fails():
    with pytest.raises(shared_runs.SharedRunError):
        shared_runs.used_cells(NETLIST, "xtop a b nothing\n")


def test_unclosed_cell_fails():
    with pytest.raises(shared_runs.SharedRunError):
        shared_runs.split_cells(".subckt leaf a b\nr1 a b 1k\n")


def test_key_reads_contents_not_paths(tmp_path):
    one = deck(tmp_path / "one")
    two = deck(tmp_path / "two")
    assert one != two
    assert shared_runs.deck_key(one, "init", tmp_path) == shared_runs.deck_key(two, "init", tmp_path)


def test_key_changes_with_an_included_file_and_the_start_up_file(tmp_path):
    base = shared_runs.deck_key(deck(tmp_path / "one"), "init", tmp_path)
    changed = deck(tmp_path / "two", cells_text=NETLIST.replace("1k", "2k"))
    assert shared_runs.deck_key(changed, "init", tmp_path) != base
    assert shared_runs.deck_key(deck(tmp_path / "one"), "other init", tmp_path) != base
    assert shared_runs.deck_key(deck(tmp_path / "three", header_text=".lib models.lib slow\n"), "init", tmp_path) != base


def test_key_of_a_missing_include_fails(tmp_path):
    text = deck(tmp_path / "one")
    (tmp_path / "one" / "cells.spice").unlink()
    with pytest.raises(shared_runs.SharedRunError):
        shared_runs.deck_key(text, "init", tmp_path)


def test_second_bench_reads_the_first_run(tmp_path):
    calls = []
    first, second = bench_folder(tmp_path, "osc"), bench_folder(tmp_path, "model")
    text_first, text_second = deck(first), deck(second)
    assert shared_runs.run(first, first, "d", text_first, "init", writer(first, "1 2\n", calls))
    assert not shared_runs.run(second, second, "d", text_second, "init", writer(second, "9 9\n", calls))
    assert calls == [first]
    assert (second / "out.dat").read_text() == "1 2\n"
    assert (second / "d.log").read_text() == "ok\n"
    assert (second / "d.shared").exists()


def test_a_different_deck_runs_again(tmp_path):
    calls = []
    first, second = bench_folder(tmp_path, "osc"), bench_folder(tmp_path, "model")
    shared_runs.run(first, first, "d", deck(first), "init", writer(first, calls=calls))
    slow = deck(second, header_text=".lib models.lib slow\n")
    assert shared_runs.run(second, second, "d", slow, "init", writer(second, "3 4\n", calls))
    assert calls == [first, second]
    assert (second / "out.dat").read_text() == "3 4\n"


def test_outside_a_spec_folder_every_deck_runs(tmp_path):
    calls = []
    folder = tmp_path / "plain"
    for _ in range(2):
        assert shared_runs.run(folder, folder, "d", deck(folder), "init", writer(folder, calls=calls))
    assert calls == [folder, folder]


def test_a_failed_run_leaves_no_entry(tmp_path):
    first, second = bench_folder(tmp_path, "osc"), bench_folder(tmp_path, "model")

    def crash():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared_runs.run(first, first, "d", deck(first), "init", crash)
    calls = []
    assert shared_runs.run(second, second, "d", deck(second), "init", writer(second, calls=calls))
    assert calls == [second]


def test_a_run_that_writes_nothing_fails(tmp_path):
    folder = bench_folder(tmp_path, "osc")
    with pytest.raises(shared_runs.SharedRunError):
        shared_runs.run(folder, folder, "d", deck(folder), "init", lambda: None)


def test_a_deck_without_wrdata_shares_its_log(tmp_path):
    calls = []
    first, second = bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model")
    tail = "tran 1p 1n\nmeas tran t when v(a)=0.5 rise=1\n"

    def measurer(folder, text):
        def simulate():
            calls.append(folder)
            (folder / "d.log").write_text(text)
        return simulate

    assert shared_runs.run(first, first, "d", deck(first, tail=tail), "init", measurer(first, "t = 1\n"))
    assert not shared_runs.run(second, second, "d", deck(second, tail=tail), "init",
                               measurer(second, "t = 2\n"))
    assert calls == [first]
    assert (second / "d.log").read_text() == "t = 1\n"


def test_a_deck_without_wrdata_whose_run_leaves_no_log_fails(tmp_path):
    folder = bench_folder(tmp_path, "loop")
    with pytest.raises(shared_runs.SharedRunError):
        shared_runs.run(folder, folder, "d", deck(folder, tail="tran 1p 1n\n"), "init", lambda: None)


def test_key_leaves_out_comments_of_an_included_file(tmp_path):
    base = shared_runs.deck_key(deck(tmp_path / "one"), "init", tmp_path)
    commented = deck(tmp_path / "two", cells_text="* The cells of bench loop\n" + NETLIST)
    assert shared_runs.deck_key(commented, "init", tmp_path) == base


def test_a_bench_waits_for_the_run_in_progress(tmp_path):
    calls = []
    first, second = bench_folder(tmp_path, "osc"), bench_folder(tmp_path, "model")
    text_first, text_second = deck(first), deck(second)
    started = threading.Event()

    def slow():
        started.set()
        time.sleep(0.3)
        writer(first, "5 6\n", calls)()

    thread = threading.Thread(target=shared_runs.run, args=(first, first, "d", text_first, "init", slow))
    thread.start()
    started.wait(5)
    assert not shared_runs.run(second, second, "d", text_second, "init", writer(second, "7 8\n", calls))
    thread.join()
    assert calls == [first]
    assert (second / "out.dat").read_text() == "5 6\n"

import json
import threading
import time

import pytest

from corvale import shared_runs


def bench_folder(tmp_path, bench, where="tt"):
    folder = tmp_path / "spec" / bench / where
    folder.mkdir(parents=True)
    return folder


def deck_files(tmp_path, netlist="N1 a b 0 0 nmos_lvt nfin=2\n"):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n")
    cells.write_text(netlist)
    return header, cells


def test_store_folder_only_inside_a_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert shared_runs.store_folder() is None
    assert shared_runs.store_folder(tmp_path / "elsewhere" / "tt") is None
    assert shared_runs.store_folder(bench_folder(tmp_path, "lock")) == (tmp_path / "spec" / ".shared_runs").resolve()


def test_second_bench_reads_what_the_first_made(tmp_path):
    files = deck_files(tmp_path)
    store = shared_runs.store_folder(bench_folder(tmp_path, "settle"))
    calls = []

    def make():
        calls.append(1)
        return {"period": 1.5625e-10, "codes": [7, 274]}

    first = shared_runs.shared("dco_preset", files, [7, 274, 3], make, store)
    second = shared_runs.shared("dco_preset", files, [7, 274, 3], make, store)

    assert first == ({"period": 1.5625e-10, "codes": [7, 274]}, True)
    assert second == ({"period": 1.5625e-10, "codes": [7, 274]}, False)
    assert len(calls) == 1


def test_key_follows_arguments_and_devices_not_comments(tmp_path):
    header, cells = deck_files(tmp_path)
    base = shared_runs.key_of("dco_preset", (header, cells), [7, 256, 3])

    cells.write_text("* The cells of bench lock\nN1 a b 0 0 nmos_lvt nfin=2\n")
    assert shared_runs.key_of("dco_preset", (header, cells), [7, 256, 3]) == base
    assert shared_runs.key_of("dco_preset", (header, cells), [7, 257, 3]) != base
    assert shared_runs.key_of("dco_preset", (header, cells), [257, 7, 3]) != base
    cells.write_text("N1 a b 0 0 nmos_lvt nfin=4\n")
    assert shared_runs.key_of("dco_preset", (header, cells), [7, 256, 3]) != base
    header.write_text(".temp -40\n.param vdd=0.7\n")
    assert shared_runs.key_of("dco_preset", (header, cells), [7, 256, 3]) != base


def test_a_waiting_bench_does_not_run_it_again(tmp_path):
    files = deck_files(tmp_path)
    store = tmp_path / "spec" / ".shared_runs"
    calls, results = [], []

    def make():
        calls.append(1)
        time.sleep(0.3)
        return 2.5

    threads = [threading.Thread(target=lambda: results.append(shared_runs.shared("fit", files, [], make, store)))
               for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    assert len(calls) == 1
    assert sorted(results) == [(2.5, False), (2.5, True)]


def test_failed_measurement_stores_nothing(tmp_path):
    files = deck_files(tmp_path)
    store = tmp_path / "spec" / ".shared_runs"

    def broken():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        shared_runs.shared("fit", files, [], broken, store)
    assert shared_runs.shared("fit", files, [], lambda: 1.0, store) == (1.0, True)


def test_outside_a_run_it_is_made_each_time(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    files = deck_files(tmp_path)
    calls = []
    for _ in range(2):
        assert shared_runs.shared("fit", files, [], lambda: calls.append(1) or 3.0) == (3.0, True)
    assert len(calls) == 2


def test_garbled_store_fails(tmp_path):
    files = deck_files(tmp_path)
    store = tmp_path / "spec" / ".shared_runs"
    shared_runs.shared("fit", files, [], lambda: 1.0, store)
    stored = next(store.glob("fit-*.json"))
    stored.write_text("{not json")
    with pytest.raises(shared_runs.SharedRunError, match="cannot be read"):
        shared_runs.shared("fit", files, [], lambda: 1.0, store)


def test_missing_netlist_fails(tmp_path):
    header, _ = deck_files(tmp_path)
    with pytest.raises(shared_runs.SharedRunError, match="cannot read"):
        shared_runs.shared("fit", (header, tmp_path / "absent.spice"), [], lambda: 1.0, tmp_path / "store")


def test_value_returns_through_json(tmp_path):
    files = deck_files(tmp_path)
    value, made = shared_runs.shared("fit", files, [], lambda: {"codes": (7, 274)}, tmp_path / "store")
    assert made and value == {"codes": [7, 274]}
    assert json.loads(next((tmp_path / "store").glob("fit-*.json")).read_text())["value"] == {"codes": [7, 274]}

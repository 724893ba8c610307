"""Kept results of a deterministic bench step, named by their inputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mazlib import bench, cache  # noqa: E402

NETLIST = """
.subckt leaf a b
r1 a b 1k
.ends
.subckt top a b
x1 a m leaf
x2 m b leaf
.ends
.subckt other a b
r1 a b 2k
.ends
"""

HEADER = "* typical\n.temp 27\n"


def test_same_inputs_give_the_same_name():
    assert cache.key("fit", HEADER, NETLIST, ["top"]) == cache.key("fit", HEADER, NETLIST, ["top"])


def test_a_cell_outside_the_closure_does_not_change_the_name():
    changed = NETLIST.replace("r1 a b 2k", "r1 a b 3k")
    assert cache.key("fit", HEADER, NETLIST, ["top"]) == cache.key("fit", HEADER, changed, ["top"])


def test_a_cell_below_the_named_one_changes_the_name():
    changed = NETLIST.replace("r1 a b 1k", "r1 a b 1.1k")
    assert cache.key("fit", HEADER, NETLIST, ["top"]) != cache.key("fit", HEADER, changed, ["top"])


def test_header_step_and_extra_change_the_name():
    base = cache.key("fit", HEADER, NETLIST, ["top"])
    assert base != cache.key("fit", HEADER.replace("27", "125"), NETLIST, ["top"])
    assert base != cache.key("other_step", HEADER, NETLIST, ["top"])
    assert base != cache.key("fit", HEADER, NETLIST, ["top"], extra="words=5")


def test_closure_lists_every_cell_below():
    assert cache.cell_closure(NETLIST, ["top"]) == ["leaf", "top"]


def test_a_missing_cell_fails():
    with pytest.raises(cache.CacheError):
        cache.key("fit", HEADER, NETLIST, ["absent"])


def test_a_garbled_netlist_fails():
    with pytest.raises(bench.BenchError):
        cache.key("fit", HEADER, ".subckt top a b\nx1 a b leaf\n", ["top"])


def test_store_and_restore_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    made = tmp_path / "made"
    (made / "sub").mkdir(parents=True)
    (made / "params.txt").write_text("gain 1\n")
    (made / "sub" / "log.txt").write_text("log\n")
    with cache.entry("fit", "abc") as kept:
        assert not kept.complete
        kept.store(made, "gain_ohm = 1\n", made)
    again = tmp_path / "again"
    with cache.entry("fit", "abc") as kept:
        assert kept.complete
        record = kept.restore(again)
    assert record["output"] == "gain_ohm = 1\n"
    assert (again / "params.txt").read_text() == "gain 1\n"
    assert (again / "sub" / "log.txt").read_text() == "log\n"


def test_an_unfinished_store_is_not_complete(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    with cache.entry("fit", "abc") as kept:
        (kept.folder / "kept.json.part").write_text("{")
        assert not kept.complete


def test_verilator_build_is_kept_and_rebuilt_for_other_sources(tmp_path, monkeypatch):
    import logic
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    builds = []

    def fake_build(rundir):
        builds.append(rundir)
        binary = rundir / "obj" / "logic_bench"
        binary.parent.mkdir(parents=True)
        binary.write_text(f"binary {len(builds)}")
        return binary

    monkeypatch.setattr(logic, "build_verilator", fake_build)
    monkeypatch.setattr(logic, "verilator_key", lambda: "a" * 32)
    first = logic.kept_verilator(tmp_path / "one")
    second = logic.kept_verilator(tmp_path / "two")
    assert len(builds) == 1
    assert second == tmp_path / "two" / "obj" / "logic_bench" and second.read_text() == first.read_text()
    monkeypatch.setattr(logic, "verilator_key", lambda: "b" * 32)
    third = logic.kept_verilator(tmp_path / "three")
    assert len(builds) == 2 and third.read_text() == "binary 2"


def test_a_failed_verilator_build_keeps_nothing(tmp_path, monkeypatch):
    import logic
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(logic, "verilator_key", lambda: "c" * 32)

    def failing_build(rundir):
        raise logic.BenchError("the Verilator build failed")

    monkeypatch.setattr(logic, "build_verilator", failing_build)
    with pytest.raises(logic.BenchError):
        logic.kept_verilator(tmp_path / "one")
    assert not (tmp_path / "cache" / "verilator" / ("c" * 32) / "kept.json").exists()


def test_verilator_key_follows_every_source(tmp_path, monkeypatch):
    import logic
    model, rtl = logic.sources()
    first = logic.verilator_key()
    assert first == logic.verilator_key() and len(first) == 32
    changed = tmp_path / "extra.sv"
    changed.write_text("module extra; endmodule\n")
    monkeypatch.setattr(logic, "sources", lambda: (model, [*rtl[:-1], changed]))
    assert logic.verilator_key() != first

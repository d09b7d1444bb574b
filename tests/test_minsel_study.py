"""Selector study helpers"""

import pytest

from wingspan.studies import minsel

BENCH = minsel.BENCH.read_text()


def test_sweep_bench_swaps_the_ramps_for_dc_sweeps():
    print("replacing the bench's ramps with .dc sweeps")
    swept = minsel.sweep_bench(BENCH)
    assert "dc VP1 10 120 1" in swept and "dc VP2 10 120 1" in swept
    assert "tran " not in swept
    # Keep the circuit itself
    assert swept[:swept.index(".control")] == BENCH[:BENCH.index(".control")]


def test_sweep_bench_refuses_two_control_sections():
    print("refusing a bench with two control sections")
    with pytest.raises(minsel.StudyError, match="one .control"):
        minsel.sweep_bench(BENCH + "\n.control\n.endc\n")


def test_count_notes():
    print("counting fallbacks and gmin steps in a made-up log")
    log = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                     "Note: Transient op started", "Note: Transient op finished successfully",
                     "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    assert minsel.count_notes(log) == {"fallbacks": 1, "gmin_steps": 2}
    assert minsel.count_notes("") == {"fallbacks": 0, "gmin_steps": 0}


def test_sample_deck_turns_on_mismatch_and_sets_seed_and_code(tmp_path):
    print("writing one mismatch sample deck")
    deck = minsel.sample_deck(BENCH, tmp_path / "cell.spice", "slow_1v62", 15, 7)
    assert ".param MC_MM_SWITCH=1" in deck and "MC_MM_SWITCH=0" not in deck
    assert ".option seed=7" in deck and ".param vdd=1.62" in deck and ".temp -40" in deck
    assert ".param code=15" in deck and ".param code=8" not in deck


def test_read_column_names_a_missing_column(tmp_path):
    print("reading a wrdata file without the asked column")
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  iout\n 1.0  2.0\n 2.0  3.0\n")
    assert minsel.read_column(path, "iout") == [2.0, 3.0]
    with pytest.raises(minsel.StudyError, match="no column i1"):
        minsel.read_column(path, "i1")


def test_ramp_agrees_with_dc_sweeps(tmp_path):
    print("running the bench as ramps and as .dc sweeps on the schematic at tt")
    difference, where = minsel.compare_ramp_dc("tt", 8, build=tmp_path)
    print(f"largest difference {difference:.2e} at {where}")
    # Allow ngspice's own reltol of 1e-3, 2 % of the row's 5 % limit
    assert difference < 1e-3


def test_at_revision_reads_a_committed_file_and_refuses_a_missing_one():
    print("reading the bench as the first commit of this study holds it, and a file that no commit holds")
    assert ".param code=8" in minsel.at_revision("7ddfff5", "benches/minsel_dc.spice")
    with pytest.raises(minsel.StudyError, match="git has no"):
        minsel.at_revision("7ddfff5", "benches/no_such_bench.spice")

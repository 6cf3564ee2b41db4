from pathlib import Path

import column_plan


def test_every_read_flips_data_out():
    reads = column_plan.reads()
    assert all(a["data"] != b["data"] for a, b in zip(reads, reads[1:]))


def test_checkerboard_written_everywhere_once():
    writes = [cycle for cycle in column_plan.cycles() if cycle["kind"] == "write"]
    cells = {(cycle["row"], cycle["column"]) for cycle in writes}
    assert len(writes) == len(cells) == 32
    assert all(cycle["data"] == (cycle["row"] + cycle["column"]) % 2 for cycle in writes)


def test_first_read_follows_a_write_of_the_other_bit():
    plan = column_plan.cycles()
    first = next(index for index, cycle in enumerate(plan) if cycle["kind"] == "read")
    assert plan[first - 1]["kind"] == "write"
    assert plan[first - 1]["data"] != plan[first]["data"]


def test_reads_per_configuration():
    counts = {}
    for read in column_plan.reads():
        counts[read["config"]] = counts.get(read["config"], 0) + 1
    assert counts == {"plus": 32, "minus": 16, "sa1": 16, "sa2": 16}


def test_configuration_written_before_its_reads():
    current = None
    for cycle in column_plan.cycles():
        if cycle["kind"] == "config":
            current = cycle["config"]
        elif cycle["kind"] == "read":
            assert cycle["config"] == current


def test_energy_window_holds_only_sa1_plus_sa2_reads():
    start, stop = column_plan.energy_window_ns()
    inside = [cycle for cycle in column_plan.cycles() if start <= cycle["start_ns"] < stop]
    assert len(inside) == 32
    assert all(cycle["kind"] == "read" and cycle["config"] == "plus" for cycle in inside)


def test_committed_deck_is_the_generated_one():
    deck = Path(__file__).resolve().parent.parent / "bench" / "column.sp"
    assert deck.read_text() == column_plan.deck()

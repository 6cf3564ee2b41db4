import csv

import pytest

import crossings

LIMITS = crossings.read_limits()


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "configured"] for row, where, value in rows)


def write_log(folder, name, lines):
    folder.mkdir(parents=True)
    (folder / name).write_text("\n".join(lines) + "\n")


def crossing(root, corner, delay_ns=0.9, errors=0, least_mv=512.0, trim_fails=(0, 0, 1, 0)):
    base = root / corner
    write_values(base / "sense", [("sense_delay", corner, 0.7), ("sense_delay", corner, delay_ns),
                                  ("sense_energy", corner, 251.0), ("sense_energy", corner, 250.0)])
    write_values(base / "column", [("function_tt", corner, errors), ("function", corner, errors),
                                   ("read_access", corner, 1.6), ("read_power", corner, 0.11),
                                   ("read_low_supply", f"{corner} vdd=1.4", 0)])
    write_log(base / "column" / "spec" / "column" / corner, "post.log",
              ["column_check: note", f"read_errors = {errors}", "access_ns = 1.6", f"min_diff_mv = {least_mv}"])
    write_log(base / "column" / "spec" / "column" / f"{corner}_vdd_1.4", "post.log", ["min_diff_mv = 12.0"])
    write_values(base / "offset", [("offset_sigma_pre", f"{corner}, sigma of 4 samples", 11.5),
                                   ("offset_sigma_post", f"{corner}, sigma of 4 samples", 4.25)])
    for seed, fails in enumerate(trim_fails, 1):
        write_log(base / "offset" / "spec" / "offset" / f"{corner}_sample_{seed}", "command.log",
                  ["offset: sweep at 1.8 V 27 C reads plus -0.5 mV, picks plus", "plus_mv = 1.0", f"trim_fail = {fails}"])


def test_table_of_two_crossings(tmp_path):
    crossing(tmp_path, "ss_hot", delay_ns=1.31, errors=2)
    crossing(tmp_path, "ff_cold", least_mv=1417.1)
    table, failures = crossings.collect(tmp_path, ["ss_hot", "ff_cold"], LIMITS)
    assert failures == []

    assert table["ss_hot"]["se to dout (ns)"] == (1.31, "missed")
    assert table["ss_hot"]["Read errors"] == (2, "missed")
    assert table["ff_cold"]["se to dout (ns)"] == (0.9, "")
    assert table["ff_cold"]["Least at se (mV)"] == (1417.1, "")
    assert table["ff_cold"]["Energy (fJ)"] == (251.0, "beyond the typical limit")
    assert table["ff_cold"]["Sigma post (mV)"] == (4.25, "")
    assert table["ff_cold"]["Trim fails"] == (1, "")

    lines = crossings.format_table(table, LIMITS).splitlines()
    assert lines[2].startswith("| limit | max 1.2 | max 200 (tt) | max 0 |")
    assert lines[3].startswith("| ss_hot | 1.31 (missed) | 251 (beyond the typical limit) | 2 (missed) |")
    assert "ss_hot: se to dout (ns) 1.31, missed" in crossings.misses(table)


def test_sample_folders_of_another_crossing_are_not_read(tmp_path):
    crossing(tmp_path, "ff_hot_low_vdd")
    folder = tmp_path / "ff_hot_low_vdd" / "offset"
    runs = crossings.run_folders(folder, "offset", "ff_hot")
    assert runs == []
    assert len(crossings.run_folders(folder, "offset", "ff_hot_low_vdd")) == 4


@pytest.mark.parametrize("damage, heading", [
    (lambda base: (base / "sense" / "spec" / "values.csv").unlink(), "se to dout (ns)"),
    (lambda base: (base / "column" / "spec" / "column" / "ss_hot" / "post.log").write_text("Traceback\n"), "Least at se (mV)"),
    (lambda base: (base / "offset" / "spec" / "offset" / "ss_hot_sample_2" / "command.log").write_text("plus_mv = 1.0\n"), "Trim fails"),
    (lambda base: (base / "column" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfunction,ss_hot,nan,,x\n"), "Read errors"),
])
def test_missing_or_broken_run_fails(tmp_path, damage, heading):
    crossing(tmp_path, "ss_hot")
    damage(tmp_path / "ss_hot")
    table, failures = crossings.collect(tmp_path, ["ss_hot"], LIMITS)
    assert failures
    assert table["ss_hot"][heading] == (None, "no value")


def test_row_without_value_fails(tmp_path):
    crossing(tmp_path, "ss_hot")
    write_values(tmp_path / "ss_hot" / "sense2", [("sense_energy", "ss_hot", 250.0)])
    (tmp_path / "ss_hot" / "sense" / "spec" / "values.csv").write_text(
        (tmp_path / "ss_hot" / "sense2" / "spec" / "values.csv").read_text())
    table, failures = crossings.collect(tmp_path, ["ss_hot"], LIMITS)
    assert failures == ["ss_hot se to dout (ns): no value of sense_delay"]


def test_exit_status(tmp_path, capsys):
    crossing(tmp_path, "ss_hot", delay_ns=1.31)
    assert crossings.main([str(tmp_path), "ss_hot"]) == 0
    assert "missed" in capsys.readouterr().out
    assert crossings.main([str(tmp_path), "ss_hot", "ff_cold"]) == 1


def test_row_without_value_says_why(tmp_path):
    crossing(tmp_path, "ss_hot")
    write_values(tmp_path / "ss_hot" / "spare", [("sense_energy", "ss_hot", 250.0)])
    (tmp_path / "ss_hot" / "sense" / "spec" / "values.csv").write_text(
        (tmp_path / "ss_hot" / "spare" / "spec" / "values.csv").read_text())
    (tmp_path / "ss_hot" / "sense.txt").write_text(
        "row sense_delay, not measured: 1 of 1 runs gave no value: at ss_hot, the measure d7 found nothing\n")
    _, failures = crossings.collect(tmp_path, ["ss_hot"], LIMITS)
    assert len(failures) == 1
    assert "the measure d7 found nothing" in failures[0]

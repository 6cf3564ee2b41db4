import pytest

import shift_table

CORNERS = ["tt", "ss_cold"]


def write_run(folder, point, shifts, extra=""):
    run = folder / point.replace(" ", "_")
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f"* {point}\n.temp 27\n")
    lines = ["offset: dout unsettled at 0.9 V (vdd 1.8 V), q1q0 00, dv 0.125 mV after +50 mV"]
    for name, shift in zip(shift_table.CONFIGURATIONS, shifts):
        lines += [f"{name}_after_zero_mv = 1.000", f"{name}_after_one_mv = {1 + shift:.3f}", f"{name}_shift_mv = {abs(shift):.3f}"]
    lines += [f"shift_mv = {max(map(abs, shifts)):.3f}", "unsettled_decisions = 1", "cpu_s = 61.2"]
    (run / "command.log").write_text("\n".join(lines) + "\n" + extra)
    return run


def eight_seeds(folder, corner, largest):
    for seed in range(1, 9):
        write_run(folder, f"{corner} sample {seed}", (0.25 * (seed % 2), 0.0, -largest if seed == 5 else 0.0, 0.25))


# TABLE

def test_largest_shift_by_corner_and_configuration(tmp_path):
    eight_seeds(tmp_path, "tt", 0.25)
    eight_seeds(tmp_path, "ss_cold", 2.125)
    rows, failures = shift_table.collect(tmp_path, CORNERS, 8)
    assert failures == []
    assert list(rows) == CORNERS
    assert rows["tt"]["shifts"] == {"plus": 0.25, "minus": 0.0, "sa1": 0.25, "sa2": 0.25}
    assert rows["ss_cold"]["shifts"]["sa1"] == 2.125
    assert rows["ss_cold"]["runs"] == 8
    assert rows["ss_cold"]["unsettled"] == 8

    table = shift_table.format_table(rows).splitlines()
    assert table[2] == "| tt | 8 | 0.250 | 0.000 | 0.250 | 0.250 | 0.250 | yes | 8 |"
    assert table[3] == "| ss_cold | 8 | 0.250 | 0.000 | 2.125 | 0.250 | 2.125 | no | 8 |"


def test_run_without_mismatch(tmp_path):
    write_run(tmp_path, "tt", (0.0, 0.25, 0.0, 0.0))
    rows, failures = shift_table.collect(tmp_path, ["tt"], 0)
    assert failures == []
    assert rows["tt"]["shifts"]["minus"] == 0.25


def test_seeded_run_where_none_was_wanted_fails(tmp_path):
    write_run(tmp_path, "tt sample 1", (0.0, 0.0, 0.0, 0.0))
    _, failures = shift_table.collect(tmp_path, ["tt"], 0)
    assert failures


# FAILURES

def test_missing_corner_fails(tmp_path):
    eight_seeds(tmp_path, "tt", 0.25)
    _, failures = shift_table.collect(tmp_path, CORNERS, 8)
    assert failures == ["ss_cold: no runs"]


def test_short_of_seeds_fails(tmp_path):
    eight_seeds(tmp_path, "tt", 0.25)
    (tmp_path / "tt_sample_3" / "command.log").unlink()
    _, failures = shift_table.collect(tmp_path, ["tt"], 8)
    assert any(failure.startswith("tt_sample_3") for failure in failures)
    assert "tt: 7 good runs of 8" in failures


@pytest.mark.parametrize("extra", [
    "Traceback (most recent call last):\n",
    "offset: error: q1q0 11, dv 0.125 mV after +50 mV: the previous read left dout at 0.01 V, not a settled 1\n",
    "sa2_shift_mv = nan\n",
    "sa2_shift_mv = 0.25 mV\n",
])
def test_bad_log_fails_the_run(tmp_path, extra):
    write_run(tmp_path, "tt sample 1", (0.0, 0.0, 0.0, 0.0), extra)
    rows, failures = shift_table.collect(tmp_path, ["tt"])
    assert rows["tt"]["runs"] == 0
    assert len(failures) == 1


def test_missing_shift_fails_the_run(tmp_path):
    run = write_run(tmp_path, "tt sample 1", (0.0, 0.0, 0.0, 0.0))
    log = run / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("sa1_shift")))
    _, failures = shift_table.collect(tmp_path, ["tt"])
    assert failures == ["tt_sample_1: no sa1_shift_mv"]


def test_empty_folder_raises(tmp_path):
    with pytest.raises(shift_table.TableError):
        shift_table.collect(tmp_path)


def test_failed_run_sets_exit_status(tmp_path, capsys):
    eight_seeds(tmp_path, "tt", 0.25)
    assert shift_table.main([str(tmp_path), "--corners", "tt", "--samples", "8"]) == 0
    assert shift_table.main([str(tmp_path), "--corners", "tt,ss_cold", "--samples", "8"]) == 1
    assert "ss_cold: no runs" in capsys.readouterr().err

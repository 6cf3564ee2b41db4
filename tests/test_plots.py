import pytest

from doc import plots


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def offsets_with_sigmas(first, second):
    spread = {corner: 1.0 for corner in plots.CORNERS}
    spread["ss_cold"], spread["ff_hot"] = first, second
    return {
        corner: [{"plus_mv": -spread[corner]}, {"plus_mv": spread[corner]}]
        for corner in plots.CORNERS
    }


# RUN LOGS

def test_reads_first_value_of_each_name(tmp_path):
    log = write_log(tmp_path / "command.log", "offset: note\nplus_mv = 7.625\nbest_mv = -3.375\nplus_mv = 1\n")
    assert plots.read_figures(log, ("plus_mv", "best_mv")) == {"plus_mv": 7.625, "best_mv": -3.375}


def test_missing_figure_fails(tmp_path):
    log = write_log(tmp_path / "command.log", "plus_mv = 7.625\n")
    with pytest.raises(plots.PlotError, match="best_mv"):
        plots.read_figures(log, ("plus_mv", "best_mv"))


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path / "command.log", "plus_mv = 7.6.25\nbest_mv = 1\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_figures(log, ("plus_mv", "best_mv"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_figures(tmp_path / "command.log", ("plus_mv",))


def test_missing_corner_fails(tmp_path):
    for corner in plots.CORNERS[:-1]:
        write_log(tmp_path / "spec" / "offset" / f"{corner}_sample_1" / "command.log", "plus_mv = 1\n")
    with pytest.raises(plots.PlotError, match=plots.CORNERS[-1]):
        plots.read_offsets(tmp_path, ("plus_mv",))


def test_delay_is_slower_edge_in_ns(tmp_path):
    text = "".join(f"d{k} = {k}e-10\n" for k in range(1, 9))
    for corner in plots.CORNERS:
        write_log(tmp_path / "spec" / "sense" / corner / "run.log", text)
    delays = plots.read_delays(tmp_path)
    assert delays["tt"] == pytest.approx({"SA1+SA2": 0.2, "SA1-SA2": 0.4, "SA1": 0.6, "SA2": 0.8})


# WORST CORNER

@pytest.mark.parametrize("first, second, worst", [(5.0, 9.0, "ff_hot"), (9.0, 5.0, "ss_cold")])
def test_worst_corner_has_largest_sigma(first, second, worst):
    assert plots.worst_corner(offsets_with_sigmas(first, second), "plus_mv") == worst


def test_one_sample_fails():
    offsets = {corner: [{"plus_mv": 1.0}] for corner in plots.CORNERS}
    with pytest.raises(plots.PlotError, match="two"):
        plots.worst_corner(offsets, "plus_mv")

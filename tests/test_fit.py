import pytest

import fit

SA1 = [3.0, -12.5, 7.25, 20.0, -4.0, 0.5]
SA2 = [-8.0, 2.0, 15.5, -1.0, 9.0, -6.5]


def samples(plus_weights, minus_weights, noise=None):
    rows = []
    for index, (first, second) in enumerate(zip(SA1, SA2)):
        extra = noise[index] if noise else 0.0
        rows.append({
            "plus_mv": plus_weights[0] * first + plus_weights[1] * second + 0.3 + extra,
            "minus_mv": minus_weights[0] * first + minus_weights[1] * second,
            "sa1_mv": first,
            "sa2_mv": second,
            "best_mv": min(first, second, key=abs),
            "model_error_mv": 0.25 * (index + 1),
        })
    return rows


def write_run(folder, rows, corner="tt"):
    for index, row in enumerate(rows, 1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir()
        sample.joinpath("command.log").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))


# FIT

@pytest.mark.parametrize("weights", [(0.6, 0.4), (0.4, 0.6)])
def test_exact_weights_are_found(weights):
    figures = fit.report(samples(weights, (weights[0], -weights[1])))
    assert figures["plus_weight_sa1"] == pytest.approx(weights[0])
    assert figures["plus_weight_sa2"] == pytest.approx(weights[1])
    assert figures["minus_weight_sa2"] == pytest.approx(-weights[1])
    assert figures["plus_fit_offset_mv"] == pytest.approx(0.3)
    assert figures["plus_fit_rms_mv"] == pytest.approx(0.0, abs=1e-9)


def test_residual_of_a_known_error():
    noise = [1.0, -1.0, 1.0, -1.0, 1.0, -1.0]
    figures = fit.report(samples((0.5, 0.5), (0.5, -0.5), noise))
    assert 0.3 < figures["plus_fit_rms_mv"] <= 1.0
    assert figures["minus_fit_rms_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, ratio", [([1.0, -1.0, 2.0], [2.0, -2.0, 4.0], 2.0), ([2.0, -2.0, 4.0], [1.0, -1.0, 2.0], 0.5)])
def test_sigma_ratio_in_both_orders(first, second, ratio):
    rows = [{"plus_mv": a, "minus_mv": b, "sa1_mv": a, "sa2_mv": b, "best_mv": a, "model_error_mv": 0.5} for a, b in zip(first, second)]
    rows[2]["sa2_mv"] += 1e-3
    assert fit.report(rows)["sa2_over_sa1"] == pytest.approx(ratio, rel=1e-3)


# INPUTS

def test_run_folder_is_read_in_sample_order(tmp_path):
    rows = samples((0.5, 0.5), (0.5, -0.5))
    write_run(tmp_path, rows)
    read = fit.read_run(tmp_path, "tt")
    assert [row["sa1_mv"] for row in read] == SA1


def test_missing_figure_fails(tmp_path):
    rows = samples((0.5, 0.5), (0.5, -0.5))
    del rows[3]["minus_mv"]
    write_run(tmp_path, rows)
    with pytest.raises(fit.FitError, match="missing minus_mv"):
        fit.read_run(tmp_path, "tt")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, samples((0.5, 0.5), (0.5, -0.5)))
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("sa2_mv = 2.0", "sa2_mv = 2.0.1"))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_run(tmp_path, "tt")


def test_too_few_samples_fail(tmp_path):
    write_run(tmp_path, samples((0.5, 0.5), (0.5, -0.5))[:2])
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.read_run(tmp_path, "tt")


# THE MODEL'S OWN ERROR

@pytest.mark.parametrize("order", [1, -1])
def test_model_error_is_summarised_in_either_order(tmp_path, order):
    rows = samples((0.5, 0.5), (0.5, -0.5))[::order]
    figures = fit.report(rows)
    # 0.25 to 1.5 mV over six samples
    assert figures["model_error_max_mv"] == pytest.approx(1.5)
    assert figures["model_error_rms_mv"] == pytest.approx((sum((0.25 * k) ** 2 for k in range(1, 7)) / 6) ** 0.5)
    assert figures["model_over_1_2_mv"] == 2
    assert figures["model_over_2_mv"] == 0


def test_missing_model_error_fails(tmp_path):
    rows = samples((0.5, 0.5), (0.5, -0.5))
    del rows[2]["model_error_mv"]
    write_run(tmp_path, rows)
    with pytest.raises(fit.FitError, match="missing model_error_mv"):
        fit.read_run(tmp_path, "tt")

import pytest

from seizecarrier import budget, datasheet, sweep


def test_timing_quantization_of_the_four_ninths_ratio():
    centre, edge = budget.timing_quantization()
    assert centre == pytest.approx(357.1e-12, abs=0.1e-12)
    assert edge == pytest.approx(446.4e-12, abs=0.1e-12)


def write_skews(folder, skews):
    for name, skew in skews.items():
        run = folder / "demod" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"lock_code = 3.2\nclock_skew_ps = {skew}\n")


@pytest.mark.parametrize("skews", [{"tt_sample_1": 9.9, "tt_sample_2": 17.0},
                                   {"tt_sample_1": 17.0, "tt_sample_2": 9.9}])
def test_worst_skew_in_either_order(tmp_path, skews):
    write_skews(tmp_path, dict(skews, ss_hot_sample_1=30.0))
    degrees, run = budget.worst_skew_deg(tmp_path, "tt")
    # 17 ps is 8.57 degrees of a 1.4 GHz carrier
    assert degrees == pytest.approx(8.568, abs=0.01)
    assert skews[run] == 17.0


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.worst_skew_deg(tmp_path, "tt")
    write_skews(tmp_path, {"tt": "none"})
    with pytest.raises(budget.BudgetError):
        budget.worst_skew_deg(tmp_path, "tt")
    with pytest.raises(budget.BudgetError):
        budget.corner_budget(tmp_path, "tt")


def test_datasheet_needs_its_tables(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_table(tmp_path)
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| only two | cells |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_table(tmp_path)
    flow = tmp_path / "controller_flow" / "tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("cells = 311\narea_um2 = 4629\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.controller_section(tmp_path)


PERIOD = 1 / 1.4e9


def write_sweep(folder, steps, high_fraction=0.5):
    folder.mkdir(parents=True)
    phases, lines = [10.0], ["# code phase_deg load_rise_s load_fall_s"]
    for step in steps[:-1]:
        phases.append(phases[-1] + step)
    for code, phase in enumerate(phases):
        lines.append(f"{code} {phase % 360.0:.6f} 1.0e-10 {1.0e-10 + high_fraction * PERIOD:.6e}")
    (folder / "interpolator_sweep.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [("tt", "tt_sample_1"), ("tt_sample_1", "tt")])
def test_worst_sweep_in_either_order(tmp_path, order):
    # one run is ideal at half duty; the other has a step of 9 degrees followed by one of 2.25
    # and its load high for 0.55 of a period, a duty-cycle error of 18 degrees
    uneven = [5.625] * 64
    uneven[10], uneven[11] = 9.0, 2.25
    write_sweep(tmp_path / "interpolator_sweep" / order[0], [5.625] * 64)
    write_sweep(tmp_path / "interpolator_sweep" / order[1], uneven, high_fraction=0.55)
    write_sweep(tmp_path / "interpolator_sweep" / "ss_hot_sample_1", [5.625] * 60 + [1.0, 10.25, 5.625, 5.625],
                high_fraction=0.7)
    worst = budget.worst_sweep(tmp_path, "tt")
    assert worst["max_step_deg"] == (pytest.approx(9.0, abs=1e-3), f"interpolator_sweep/{order[1]}")
    assert worst["load_duty_error_deg"][0] == pytest.approx(18.0, abs=0.01)
    assert worst["load_duty_error_deg"][1] == f"interpolator_sweep/{order[1]}"
    # the code after the long step sits 3.375 degrees late, the mean of the error removed
    assert worst["inl_deg"][0] == pytest.approx(3.375 - 3.375 / 64, abs=1e-3)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.worst_sweep(tmp_path, "tt")
    folder = tmp_path / "interpolator_sweep" / "tt"
    write_sweep(folder, [5.625] * 64)
    text = (folder / "interpolator_sweep.txt").read_text().replace("\n5 ", "\n5 x")
    (folder / "interpolator_sweep.txt").write_text(text)
    with pytest.raises(sweep.SweepError):
        budget.worst_sweep(tmp_path, "tt")


def write_excursions(folder, excursions):
    for name, value in excursions.items():
        run = folder / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"lock_code = 3.2\ncode_excursion = {value}\n")


def test_limit_cycle_is_the_largest_excursion_of_acquisition_and_hold(tmp_path):
    write_excursions(tmp_path, {"acquire/ss_hot_start_side_-1": 4.2, "acquire/ss_hot_start_side_1": 3.1,
                                "hold/ss_hot_input_vpp_0.02": 5.85, "hold/ss_hot_input_vpp_0.8": 2.0,
                                "hold/ss_cold_input_vpp_0.02": 9.0})
    assert budget.worst_excursion(tmp_path, "ss_hot") == (5.85, "hold/ss_hot_input_vpp_0.02")


def test_limit_cycle_needs_both_benches(tmp_path):
    write_excursions(tmp_path, {"acquire/tt_start_side_1": 3.0})
    with pytest.raises(budget.BudgetError):
        budget.worst_excursion(tmp_path, "tt")

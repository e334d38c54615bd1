import pytest

from seizecarrier import budget, datasheet


def test_timing_quantization_of_the_four_ninths_ratio():
    centre, edge = budget.timing_quantization()
    assert centre == pytest.approx(357.1e-12, abs=0.1e-12)
    assert edge == pytest.approx(446.4e-12, abs=0.1e-12)


def write_skews(folder, skews):
    for name, skew in skews.items():
        run = folder / "demod" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"lock_code = 3.2\nclock_skew_ps = {skew}\n")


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

import json
import tomllib

import pytest

from kunline import corners

from conftest import ROOT

# The gain-cell budget has one row for each figure and corner: the sizer's prediction at that corner,
# widened by the model's tolerance against the gain bench and rounded to 0.1.
FIGURES = {
    "cell_current": ("gain.idd_ma", "max", "cell_current_ma", 1.02),
    "cell_gm_a_1g": ("gain.gm_a_low_ms", "min", "cell_gm_low_ms", 0.95),
    "cell_gm_b_1g": ("gain.gm_b_low_ms", "min", "cell_gm_low_ms", 0.95),
    "cell_gm_a_8g": ("gain.gm_a_high_ms", "min", "cell_gm_high_ms", 0.95),
    "cell_gm_b_8g": ("gain.gm_b_high_ms", "min", "cell_gm_high_ms", 0.95),
}
OPPOSITE = {"max": "min", "min": "max"}


def corner_names():
    return [corner.name for corner in corners.corners()]


def budget_rows(config):
    """Rows of the configuration that belong to a budget figure, by name."""
    return {row["name"]: row for row in config["spec"]
            if any(row["name"] == figure or row["name"].startswith(figure + "_") for figure in FIGURES)}


def budget_problems(rows, predicted, names):
    """Every way in which the budget rows differ from the sizing's prediction at their corners."""
    problems = []
    expected = set()
    for figure, (bench_figure, sense, key, factor) in FIGURES.items():
        for corner in names:
            name = f"{figure}_{corner}"
            expected.add(name)
            row = rows.get(name)
            if row is None:
                problems.append(f"{name} is missing")
                continue
            if corner not in predicted or key not in predicted[corner]:
                problems.append(f"the sizing predicts no {key} at {corner}")
                continue
            goal = round(predicted[corner][key] * factor, 1)
            if row.get("figure") != bench_figure:
                problems.append(f"{name} judges {row.get('figure')}, not {bench_figure}")
            if row.get("corners") != [corner]:
                problems.append(f"{name} holds at {row.get('corners')}, not only at {corner}")
            if not isinstance(row.get("reason"), str) or not row["reason"].strip():
                problems.append(f"{name} gives no reason for its one corner")
            if OPPOSITE[sense] in row:
                problems.append(f"{name} has a {OPPOSITE[sense]} limit")
            if sense not in row:
                problems.append(f"{name} has no {sense} limit")
            elif row[sense] != pytest.approx(goal, abs=1e-9):
                problems.append(f"{name}: {row[sense]} against the sizing's {predicted[corner][key]} x {factor} = {goal}")
    for name in sorted(rows.keys() - expected):
        problems.append(f"{name} is not a row of the budget")
    return problems


def test_budget_rows_follow_the_sizing():
    config = tomllib.loads((ROOT / "signoff" / "splitter.toml").read_text())
    predicted = json.loads((ROOT / "design" / "sizing.json").read_text())["predicted"]
    assert budget_problems(budget_rows(config), predicted, corner_names()) == []


# CHECKS OF THE CHECK
NAMES = ["tt", "ss_hot"]
PREDICTED = {
    "tt": {"cell_current_ma": 6.4171, "cell_gm_low_ms": 22.9673, "cell_gm_high_ms": 26.2884},
    "ss_hot": {"cell_current_ma": 7.8064, "cell_gm_low_ms": 22.3745, "cell_gm_high_ms": 26.3022},
}


def good_rows():
    rows = {}
    for figure, (bench_figure, sense, key, factor) in FIGURES.items():
        for corner in NAMES:
            name = f"{figure}_{corner}"
            rows[name] = {"name": name, "figure": bench_figure, sense: round(PREDICTED[corner][key] * factor, 1),
                          "corners": [corner], "reason": "follows the corner"}
    return rows


def test_good_rows_pass():
    assert budget_problems(good_rows(), PREDICTED, NAMES) == []


@pytest.mark.parametrize("name, sense", [("cell_current_tt", "max"), ("cell_gm_b_8g_ss_hot", "min")])
@pytest.mark.parametrize("step", [0.1, -0.1, 1e-8, -1e-8])
def test_row_off_the_sizing_fails(name, sense, step):
    rows = good_rows()
    rows[name][sense] += step
    assert any(problem.startswith(f"{name}:") for problem in budget_problems(rows, PREDICTED, NAMES))


def changed(name, **values):
    rows = good_rows()
    rows[name].update(values)
    return rows


@pytest.mark.parametrize("rows, problem", [
    ({name: row for name, row in good_rows().items() if name != "cell_gm_a_1g_ss_hot"}, "cell_gm_a_1g_ss_hot is missing"),
    (changed("cell_current_ss_hot", corners=["tt", "ss_hot"]), "holds at ['tt', 'ss_hot']"),
    (changed("cell_current_ss_hot", corners=None), "holds at None"),
    (changed("cell_gm_a_8g_tt", reason=""), "gives no reason"),
    (changed("cell_current_tt", min=1.0), "has a min limit"),
    (changed("cell_gm_a_1g_tt", figure="gain.gm_b_low_ms"), "judges gain.gm_b_low_ms"),
    (dict(good_rows(), cell_current={"name": "cell_current", "figure": "gain.idd_ma", "max": 6.5}),
     "cell_current is not a row of the budget"),
], ids=["missing", "two_corners", "every_corner", "no_reason", "both_limits", "wrong_figure", "leftover"])
def test_wrong_rows_fail(rows, problem):
    assert any(problem in line for line in budget_problems(rows, PREDICTED, NAMES))


def test_row_without_its_limit_fails():
    rows = good_rows()
    del rows["cell_gm_b_1g_tt"]["min"]
    assert "cell_gm_b_1g_tt has no min limit" in budget_problems(rows, PREDICTED, NAMES)


def test_corner_without_prediction_fails():
    predicted = {"tt": PREDICTED["tt"]}
    assert "the sizing predicts no cell_current_ma at ss_hot" in budget_problems(good_rows(), predicted, NAMES)


def test_configuration_rows_are_found():
    config = {"spec": [{"name": "cell_current_tt"}, {"name": "cell_ratio_db"}, {"name": "cell_current"},
                       {"name": "cell_currents_tt"}]}
    assert sorted(budget_rows(config)) == ["cell_current", "cell_current_tt"]

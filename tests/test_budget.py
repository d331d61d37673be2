import json
import tomllib

import pytest

from conftest import ROOT

# The gain-cell rows of the sign-off configuration are the sizer's tt prediction less the
# model's tolerance against the gain bench, rounded to 0.1.
ROWS = {
    "cell_current": ("max", "cell_current_ma", 1.02),
    "cell_gm_a_1g": ("min", "cell_gm_low_ms", 0.95),
    "cell_gm_b_1g": ("min", "cell_gm_low_ms", 0.95),
    "cell_gm_a_8g": ("min", "cell_gm_high_ms", 0.95),
    "cell_gm_b_8g": ("min", "cell_gm_high_ms", 0.95),
}


def budget_rows():
    config = tomllib.loads((ROOT / "signoff" / "splitter.toml").read_text())
    return {row["name"]: row for row in config["spec"] if row["name"] in ROWS}


@pytest.mark.parametrize("name", sorted(ROWS))
def test_gain_cell_row_follows_the_sizing(name):
    predicted = json.loads((ROOT / "design" / "sizing.json").read_text())["predicted"]["tt"]
    sense, figure, factor = ROWS[name]
    row = budget_rows()[name]
    assert sense in row, f"{name} has no {sense} limit"
    assert row[sense] == pytest.approx(round(predicted[figure] * factor, 1), abs=1e-9), \
        f"{name}: {row[sense]} against the sizing's {predicted[figure]} x {factor}"


def test_every_budget_row_is_present():
    assert set(budget_rows()) == set(ROWS)

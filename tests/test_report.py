import pytest

from kunline import report

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_samples_by_corner(tmp_path):
    path = write(tmp_path, HEADER + "magnitude_imbalance,tt sample 1,0.1,dB,schematic\n"
                 "magnitude_imbalance,tt sample 2,0.2,dB,schematic\n"
                 "magnitude_imbalance,ss_hot sample 1,0.3,dB,schematic\n"
                 "s21,tt,7.1,dB,schematic\n")
    assert report.samples(path, "magnitude_imbalance") == {"tt": [0.1, 0.2], "ss_hot": [0.3]}


@pytest.mark.parametrize("text", [
    "",
    "row,where\nmagnitude_imbalance,tt sample 1\n",
    HEADER + "magnitude_imbalance,tt sample 1,abc,dB,schematic\n",
    HEADER + "magnitude_imbalance,tt sample 1,nan,dB,schematic\n",
    HEADER + "s21,tt,7.1,dB,schematic\n",
], ids=["empty", "columns", "garbled", "not_finite", "no_samples"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(report.ReportError):
        report.samples(write(tmp_path, text), "magnitude_imbalance")


def test_missing_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.samples(tmp_path / "none.csv", "magnitude_imbalance")


def test_histograms_are_drawn(tmp_path):
    lines = [HEADER.strip()]
    for row in ("magnitude_imbalance", "phase_imbalance"):
        lines += [f"{row},tt sample {index},{0.01 * index},x,schematic" for index in range(1, 6)]
    output = tmp_path / "out.png"
    report.histograms(write(tmp_path, "\n".join(lines) + "\n"), output)
    assert output.stat().st_size > 1000

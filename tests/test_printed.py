import pytest

from kunline.printed import read_printed


class BenchError(ValueError):
    pass


def test_figures_are_read():
    found = read_printed("idd_ma = 2.3e+01\nnoise\ns21_min_db = -7.1\nother = .5\n", ["idd_ma", "s21_min_db"], BenchError)
    assert found == {"idd_ma": 23.0, "s21_min_db": -7.1, "other": 0.5}


@pytest.mark.parametrize("output, match", [
    ("idd_ma = 2.3e+01\n", "does not print s21_min_db"),
    ("idd_ma = 2.3e+01\ns21_min_db = 7.1\ns21_min_db = 7.2\n", "s21_min_db twice"),
    ("idd_ma = 2.3e+01\ns21_min_db = 7.1e+0.1x\n", "does not print s21_min_db"),
    ("idd_ma = 2.3e+01\ns21_min_db = 1e999\n", "s21_min_db as not finite"),
    ("", "does not print idd_ma, s21_min_db"),
], ids=["missing", "repeated", "garbled", "not_finite", "empty"])
def test_bad_printed_figures_fail(output, match):
    with pytest.raises(BenchError, match=match):
        read_printed(output, ["idd_ma", "s21_min_db"], BenchError)

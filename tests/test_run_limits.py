import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PRODUCT = sorted((ROOT / "kunline").glob("*.py")) + sorted((ROOT / "layout").glob("*.py"))
TESTS = sorted((ROOT / "tests").glob("*.py"))
CLOCK_STOPS = {"TimeoutExpired", "alarm", "setitimer"}


def time_limits(source, name="<source>"):
    """Lines that stop a call after a number of seconds: a timeout keyword or a handler for one."""
    found = []
    for node in ast.walk(ast.parse(source, name)):
        if isinstance(node, ast.Call) and any(keyword.arg == "timeout" for keyword in node.keywords):
            found.append(f"{name}:{node.lineno}: timeout keyword")
        elif isinstance(node, ast.Attribute) and node.attr in CLOCK_STOPS:
            found.append(f"{name}:{node.lineno}: {node.attr}")
        elif isinstance(node, ast.Name) and node.id in CLOCK_STOPS:
            found.append(f"{name}:{node.lineno}: {node.id}")
    return found


# The runs end by their own bounded analyses, and CI's time limit stops a hang.
def test_product_code_has_no_time_limit():
    assert len(PRODUCT) > 20
    found = [line for path in PRODUCT for line in time_limits(path.read_text(), str(path.relative_to(ROOT)))]
    assert not found, found


def test_tests_have_no_time_limit():
    assert len(TESTS) > 30
    found = [line for path in TESTS for line in time_limits(path.read_text(), str(path.relative_to(ROOT)))]
    assert not found, found


@pytest.mark.parametrize("source, count", [
    ("subprocess.run(['ngspice', '-b', 'run.sp'], capture_output=True, timeout=600)\n", 1),
    ("try:\n    process.wait(timeout=limit)\nexcept subprocess.TimeoutExpired:\n    pass\n", 2),
    ("from subprocess import TimeoutExpired\nraise TimeoutExpired('ngspice', 1)\n", 1),
    ("signal.alarm(60)\n", 1),
    ("subprocess.run(['ngspice', '-b', 'run.sp'], capture_output=True, text=True)\n", 0),
    ("start = time.monotonic()\nprint(time.monotonic() - start)\n", 0),
])
def test_time_limits_are_found(source, count):
    assert len(time_limits(source)) == count


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        time_limits("subprocess.run(['ngspice', timeout=\n")

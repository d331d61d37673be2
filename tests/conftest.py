import json
from pathlib import Path

import pytest

from kunline import sizing

ROOT = Path(__file__).resolve().parent.parent


def built(relative):
    """A file that `make` builds; its absence is a failure, never a skip."""
    path = ROOT / relative
    if not path.is_file():
        pytest.fail(f"{relative} is missing: run `make` first")
    return path


@pytest.fixture
def sizing_data():
    return json.loads(sizing.DEFAULT_PATH.read_text())


@pytest.fixture
def write_sizing(tmp_path):
    def write(data):
        path = tmp_path / "sizing.json"
        path.write_text(json.dumps(data) if not isinstance(data, str) else data)
        return path
    return write

import os
import subprocess

from parallel_layout import ROOT, block, build_round, copies

BUILDS = 4


def test_parallel_builds_use_their_own_temporary_folder(tmp_path):
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    block(shared)
    trees = copies(tmp_path, BUILDS)
    failed = build_round(trees, shared, os.environ)
    assert [(tree.name, output) for tree, output in failed] == []


def test_blocked_shared_folder_stops_a_build(tmp_path):
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    block(shared)
    env = dict(os.environ, TMPDIR=str(shared),
               KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run(["klayout", "-zz", "-r", "layout/gain_cell.py", "-rd", f"output={tmp_path / 'cell.gds'}"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "has no library SG13_dev" in run.stdout + run.stderr
    assert not (tmp_path / "cell.gds").exists()

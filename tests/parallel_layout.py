import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYCELL_MODULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
COPIED = ("Makefile", "design", "kunline", "layout", "pyproject.toml")
TARGET = "build/gds/gain_cell.gds"


def copies(folder, count):
    trees = []
    for index in range(count):
        tree = Path(folder) / f"tree{index}"
        tree.mkdir(parents=True)
        for name in COPIED:
            source = ROOT / name
            if source.is_dir():
                shutil.copytree(source, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy(source, tree / name)
        trees.append(tree)
    return trees


def block(shared_tmp):
    """Put a folder where each kit module's preprocessed copy would go.

    A build that writes its preprocessed modules into the shared folder then
    fails every time instead of only when two builds collide.
    """
    modules = sorted(PYCELL_MODULES.glob("*_code.py"))
    if not modules:
        raise FileNotFoundError(f"no PyCell modules under {PYCELL_MODULES}")
    for module in modules:
        (Path(shared_tmp) / f"{module.stem}_pre.py").mkdir()
    return len(modules)


def build_round(trees, shared_tmp, environment):
    """Start one layout build in every tree at once; return the trees whose build failed."""
    env = dict(environment, TMPDIR=str(shared_tmp))
    for tree in trees:
        shutil.rmtree(tree / "build", ignore_errors=True)
    runs = [subprocess.Popen(["make", "-s", TARGET], cwd=tree, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for tree in trees]
    failed = []
    for tree, run in zip(trees, runs):
        output, _ = run.communicate()
        if run.returncode != 0 or not (tree / TARGET).is_file():
            failed.append((tree, output))
    return failed


def cause(output):
    """The line of a failed build's output that names the error."""
    lines = output.strip().splitlines()
    errors = [line for line in lines if "Error" in line and not line.startswith("make")]
    return (errors or lines or ["(no output)"])[-1].strip()


def main():
    import argparse
    import tempfile

    parser = argparse.ArgumentParser(description="Count failed parallel gain-cell layout builds.")
    parser.add_argument("--builds", type=int, default=6)
    parser.add_argument("--rounds", type=int, default=10)
    parser.add_argument("--block", action="store_true", help="block the shared temporary folder")
    options = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        shared = Path(folder) / "shared_tmp"
        shared.mkdir()
        if options.block:
            block(shared)
        trees = copies(folder, options.builds)
        failures = 0
        for round_number in range(options.rounds):
            failed = build_round(trees, shared, os.environ)
            failures += len(failed)
            for tree, output in failed:
                print(f"round {round_number}: {tree.name}: {cause(output)}")
        print(f"{failures} of {options.builds * options.rounds} builds failed "
              f"({options.builds} at once, {options.rounds} rounds)")


if __name__ == "__main__":
    main()

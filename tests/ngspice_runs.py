import os
import re
import shutil
import subprocess

from kunline import corners

KIT = corners.kit()
ERRORS = re.compile(r"\berror\b|no such vector|aborted", re.I)


def run_deck(folder, deck, error, kit=True):
    """The log of a one-thread ngspice run of the deck in its own folder; a failed run raises error."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on this machine")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        environment.update(PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode} in {folder}")
    for line in log.splitlines():
        if ERRORS.search(line):
            raise error(f"ngspice reported '{line.strip()}' in {folder}")
    return log

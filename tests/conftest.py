import shutil
import subprocess
from pathlib import Path

DECKS = Path(__file__).parent / "cases"
CASES = Path(__file__).parent.parent / "build" / "cases"


def pytest_sessionstart(session):
    # The decks' ngspice output is made fresh for every test run and never committed.
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH; the measurement tests read its output")
    if CASES.exists():
        shutil.rmtree(CASES)
    shutil.copytree(DECKS, CASES)
    for deck in sorted(CASES.glob("*/*.sp")):
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}: {run.stderr.strip()[-300:]}")

# ngspice runs

import re
import shutil
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*error|\berror:", re.M | re.I)


class NgspiceError(RuntimeError):
    pass


def run(folder, deck=None, name="deck.sp", timeout=600):
    """Run ngspice in batch on folder/name and return what it printed.

    With a deck, the folder is emptied and the deck written first. The output
    goes to folder/name.out as well. A missing ngspice, a time-out, a non-zero
    exit or an error line raises NgspiceError.
    """
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    if deck is not None:
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / name).write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise NgspiceError(f"ngspice in {folder}: {problem}") from problem
    output = result.stdout + result.stderr
    (folder / (name + ".out")).write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        raise NgspiceError(f"ngspice in {folder} failed (exit {result.returncode}):\n{output[-3000:]}")
    return output

"""ngspice runs of the project's decks inside a command bench."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^Error|simulation interrupted|aborted", flags=re.MULTILINE | re.IGNORECASE)


def with_signoff(text: str, header: str | None = None) -> str:
    """A deck's text with the corner's header and signoff's cells included after its title line."""
    title, body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(folder: Path, text: str) -> Path:
    """Runs a deck in its own folder; a non-zero exit or an error line in its log raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or FAILED.search((folder / "run.log").read_text()):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return folder


def figure(path: Path, name: str) -> float:
    """A figure that a run printed exactly once as "name = number"."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} = {found[0]}")
    return value

"""Deck runs shared between the benches of one sign-off run.

The model bench repeats runs that other benches make at the same corner: the nominal
interpolator sweep and the limiter's duty-cycle draws. A run is keyed by the text that ngspice
reads, with the corner's header and the cells written out, so two benches that would simulate
the same thing simulate it once. The first bench to take a key's lock runs the deck; one that
waits on the lock copies the finished folder. The store lives beside the benches' folders of
the sign-off run, which signoff empties before every run.
"""

import argparse
import fcntl
import importlib
import hashlib
import os
import re
import shutil
import sys
from pathlib import Path

from seizecarrier import spice

INCLUDE = re.compile(r"^\.include (\S+)$", flags=re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", flags=re.MULTILINE)
DONE = "done"
# signoff's own files in a bench's folder, which belong to that bench's run only
BENCH_FILES = ("command.log*", "cells.spice", "header*.spice", "shared_from", DONE)


def resolved(text: str) -> str:
    """The deck as ngspice reads it: the header and cells written out, comment lines dropped."""
    def expand(match):
        path = Path(match.group(1))
        if path.suffix != ".spice" or not path.is_file():
            return match.group(0)
        return "\n".join(line for line in path.read_text().splitlines() if not line.startswith("*"))
    return INCLUDE.sub(expand, text)


def key(text: str) -> str:
    return hashlib.sha256(resolved(text).encode()).hexdigest()[:20]


def store() -> Path | None:
    """The shared store of this sign-off run: bench folders sit in SPEC/BENCH/RUN."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    return Path(folder).resolve().parent.parent.parent / "shared_runs"


def run(folder: Path, text: str) -> Path:
    """Runs a deck in folder, or copies the same run that another bench has made."""
    root = store()
    if root is None:
        return spice.run(folder, text)
    root.mkdir(parents=True, exist_ok=True)
    name = key(text)
    kept = root / name
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / DONE).is_file():
            shutil.copytree(kept, folder, dirs_exist_ok=True, ignore=shutil.ignore_patterns(*BENCH_FILES))
            (folder / "shared_from").write_text(f"{kept}\n")
            return folder
        spice.run(folder, text)
        shutil.copytree(folder, kept, dirs_exist_ok=True, ignore=shutil.ignore_patterns(*BENCH_FILES))
        (kept / DONE).write_text(f"{folder}\n")
    return folder


def printed(log: Path) -> dict[str, str]:
    """Every "name = value" line of a run's log, which signoff would have read from a deck."""
    return dict(FIGURE.findall(log.read_text(errors="replace")))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="a bench's deck, run or shared, with its figures")
    parser.add_argument("deck", help="the deck, from the project's root")
    parser.add_argument("--post", help="a module whose main(folder) prints more figures from the run")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        text = spice.with_signoff((spice.ROOT / args.deck).read_text())
        run(folder, text)
    except (OSError, RuntimeError) as error:
        print(f"shared: {error}", file=sys.stderr)
        return 1
    for name, value in printed(folder / "run.log").items():
        print(f"{name} = {value}")
    sys.stdout.flush()
    if args.post:
        return importlib.import_module(args.post).main([str(folder)])
    return 0


if __name__ == "__main__":
    sys.exit(main())

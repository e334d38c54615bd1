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


class Session:
    """ngspice in pipe mode on one deck, so that a transient can halt, be read and go on."""

    DONE = "@@ done"

    def __init__(self, folder: Path, text: str):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        self.folder = folder
        self.log = open(folder / "run.log", "w")
        environment = dict(os.environ, ROOT=str(ROOT))
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def send(self, command: str) -> str:
        """Runs one command and returns what ngspice printed for it."""
        # the marker is split in the command, so only ngspice's echo of it matches
        self.process.stdin.write(f"{command}\necho {self.DONE}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip().endswith(self.DONE) and "echo" not in line:
                break
            lines.append(line)
        else:
            raise RuntimeError(f"ngspice stopped during '{command}' in {self.folder}, see run.log")
        text = "".join(lines)
        if FAILED.search(text.replace("simulation interrupted", "")):
            raise RuntimeError(f"ngspice failed at '{command}' in {self.folder}, see run.log")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def run_until(folder: Path, text: str, transient: str, first: float, longest: float, step: float,
              write: str, enough, finish=lambda reached: ()) -> tuple[float, str]:
    """Runs a transient in stretches: it halts at `first`, writes its table, and goes on by `step`
    until enough(folder) is true or the run reaches `longest`. `transient` is the tran command with
    {stop} for its end, and the deck's .control must hold no analysis. Returns the time reached
    and what the commands that finish(time reached) gives printed."""
    session = Session(folder, text)
    try:
        stop = min(first, longest)
        session.send(f"stop when time > {stop:.6g}")
        session.send(transient.format(stop=f"{longest:.6g}"))
        while True:
            session.send(write)
            if stop >= longest or enough(folder):
                break
            stop = min(stop + step, longest)
            session.send("delete all")
            session.send(f"stop when time > {stop:.6g}")
            session.send("resume")
        printed = "".join(session.send(command) for command in finish(stop))
    finally:
        session.close()
    if session.process.returncode not in (0, None):
        raise RuntimeError(f"ngspice exited with {session.process.returncode} in {folder}, see run.log")
    return stop, printed

"""Shared steps of the command benches that run plain decks: the run's files from signoff's environment, a
deck's includes made absolute, and one ngspice run in the run folder."""

import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent


class DeckError(Exception):
    pass


def env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"environment variable {name} is not set")
    return Path(value)


def absolute_includes(text: str) -> str:
    """The deck's .include lines with their paths taken from benches/."""
    return re.sub(r"^\.include[ \t]+(\S+)", lambda m: f".include {(BENCHES / m.group(1)).resolve()}", text,
                  flags=re.MULTILINE)


def run(run_dir: Path, name: str, text: str) -> str:
    """Write NAME.sp, run it in run_dir, and return ngspice's output; a non-zero exit or an error line fails."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if r.returncode != 0:
        raise DeckError(f"{name}: ngspice exit code {r.returncode}, see {log}")
    if re.search(r"^(Error|ERROR)\b.*|doAnalyses: .*|timestep too small|simulation\(s\) aborted", output,
                 re.MULTILINE | re.IGNORECASE):
        raise DeckError(f"{name}: ngspice reported an error, see {log}")
    return output

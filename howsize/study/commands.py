"""Command runs of the study"""

import os
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from howsize.study import StudyError

TRACEBACK = "Traceback (most recent call last)"

# exit status of a refusal, where any other non-zero status is a broken run
REFUSED = 1


@dataclass(frozen=True)
class Run:
    words: tuple
    returncode: int
    stdout: str
    stderr: str
    log: Path

    @property
    def text(self):
        """The command as the page shows it, the interpreter left out"""
        words = list(self.words)
        if words[:3] == [sys.executable, "-m", "howsize"]:
            words = ["howsize"] + words[3:]
        return shlex.join(words)

    @property
    def crashed(self):
        return TRACEBACK in self.stderr

    def last_line(self):
        lines = [line for line in (self.stdout + "\n" + self.stderr).splitlines() if line.strip()]
        return lines[-1].strip() if lines else f"{self.text} printed nothing"


def howsize(*words):
    return [sys.executable, "-m", "howsize", *map(str, words)]


def run(words, log, root):
    """Run one command from the project's root and keep its output in a log file"""
    words = [str(word) for word in words]
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    try:
        result = subprocess.run(words, cwd=root, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise StudyError(f"{shlex.join(words)} could not start ({error})") from None
    log.write_text(f"$ {shlex.join(words)}\n{result.stdout}{result.stderr}exit status {result.returncode}\n")
    return Run(tuple(words), result.returncode, result.stdout, result.stderr, log)


def require(result):
    """Stop at a step that failed, naming its log"""
    if result.returncode != 0:
        raise StudyError(f"{result.text} failed with exit status {result.returncode}: {result.last_line()} "
                         f"(log {result.log})")
    return result


def refusal_lines(result):
    """The lines of a refusal that name a requirement, the binding one first"""
    errors = [line.strip() for line in result.stderr.splitlines() if line.startswith("error:")]
    if errors:
        return errors
    missed = [line.strip() for line in result.stdout.splitlines() if "target missed" in line]
    if missed:
        return missed
    return [result.last_line()]


def sizing_outcome(result):
    """The outcome, sized or refused with the refusal's lines. A crash or another exit status stops the study."""
    if result.returncode == 0:
        return "sized", []
    if result.returncode != REFUSED or result.crashed:
        raise StudyError(f"{result.text} broke with exit status {result.returncode}, which is no refusal: "
                         f"{result.last_line()} (log {result.log})")
    return "refused", refusal_lines(result)

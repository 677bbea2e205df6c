"""ngspice in batch, and the figures that a deck or a bench prints as 'name = number'."""

import os
import re
import subprocess

# lines of an ngspice log that mean the run cannot be judged
FAILURE = re.compile(r"^\s*error\b|error:|aborted|interrupted|timestep too small|no such vector"
                     r"|measure.*fail", re.IGNORECASE | re.MULTILINE)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


def run(deck, folder, log=None):
    """Run a deck in batch with folder as its working directory; the text of its log.

    RunError on a non-zero exit or on a failure line in the log, so no figure is read
    from a run that stopped or whose measures came back empty.
    """
    log = log or os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".log")
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise RunError("missing tool: ngspice") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0:
        raise RunError(f"ngspice exit {status} on {deck}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise RunError(f"{deck}: '{line[:120]}' in its log {log}")
    return text


def printed(text, where):
    """Figures printed as 'name = number', in order of appearance.

    A line of that shape whose value is not a number raises ValueError here, with its
    place, instead of leaving the figure out.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{where}:{number}: {name} = {value} is not a number") from None
    return found


def read_printed(path):
    with open(path, errors="replace") as handle:
        return printed(handle.read(), path)

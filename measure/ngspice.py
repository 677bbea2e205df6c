"""ngspice in batch, and the figures that a deck or a bench prints as 'name = number'."""

import os
import re
import subprocess

# lines of an ngspice log that mean the run cannot be judged
FAILURE = re.compile(r"^[ \t]*error\b|\berror:|aborted|interrupted|timestep too small|no such vector"
                     r"|measure.*fail", re.IGNORECASE | re.MULTILINE)

# a number as ngspice and the benches print it, with no scale suffix
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

# ngspice follows a MAX, MIN or AVG measure with where it was taken
MEASURE_PLACE = re.compile(r"^(\S+)(?:\s+(?:at|from|to)=\s*\S+)+$")


class RunError(RuntimeError):
    def __init__(self, message, reason):
        super().__init__(message)
        self.reason = reason


def run(deck, folder, log=None):
    """Run a deck in batch with folder as its working directory; the text of its log.

    RunError on a non-zero exit or on a failure line in the log, so no figure is read
    from a run that stopped or whose measures came back empty. Its reason is the exit
    status or the failure line alone.
    """
    log = log or os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".log")
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise RunError("missing tool: ngspice", "missing tool: ngspice") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0:
        raise RunError(f"ngspice exit {status} on {deck}, see {log}", f"exit status {status}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise RunError(f"{deck}: '{line[:120]}' in its log {log}", line[:120])
    return text


def number(text):
    """The value of one printed number; ValueError for anything else.

    A scale suffix (1m, 2.2u), a word, nan or inf is refused, never read as 0: neither
    ngspice's output nor a bench writes them in place of a figure.
    """
    if not NUMBER.fullmatch(text):
        raise ValueError(f"'{text}' is not a number")
    return float(text)


def printed(text, where, figures_only=False):
    """Figures printed as 'name = number', in order of appearance; a later line of one name stands.

    A line that starts with a bare name and '=' is a figure, and its value must be one
    number: anything else raises ValueError with where and the line number, instead of
    leaving the figure out.

    An ngspice log (figures_only false) also holds ngspice's own lines with '=', such as
    'Doing analysis at TEMP = 27.000000' and 'Total analysis time (seconds) = 3.4',
    which name no figure and are passed over, and ngspice writes the place of a MAX, MIN
    or AVG measure after its value ('at=', 'from=', 'to='), which is read past. A file
    that holds only figures and plain text (figures_only true, the post.log of a deck
    bench) has neither: there every line with '=' must be exactly 'name = number'.
    """
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = ASSIGNMENT.match(line)
        if not match:
            if figures_only and "=" in line:
                raise ValueError(f"{where}:{line_number}: '{line.strip()[:80]}' is not"
                                 " 'name = number'")
            continue
        name, value = match.groups()
        if not figures_only:
            place = MEASURE_PLACE.match(value)
            if place:
                value = place.group(1)
        try:
            found[name] = number(value)
        except ValueError:
            raise ValueError(f"{where}:{line_number}: {name} = {value} is not a number") from None
    return found


def read_printed(path, figures_only=False):
    with open(path, errors="replace") as handle:
        return printed(handle.read(), path, figures_only)

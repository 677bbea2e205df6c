"""Expected sequencer outputs, read from the timing tables of the datasheet.

The testbenches take every expected level from here, and nothing from the RTL, so an
edge moved in the RTL or in a table makes them disagree. A table cell that does not
parse fails the bench.
"""

import re
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DATASHEET = ROOT / "doc" / "datasheet.rst"

# outputs in the order of the testbenches' 40-bit vector, most significant first
OUTPUTS = ([f"ROW_SEL[{row}]" for row in (3, 2, 1, 0)] + [f"ROW_RST[{row}]" for row in (3, 2, 1, 0)]
           + ["LOAD_EN", "VCMS_EN", "SHS_TOP", "SHS_BUS", "SHS", "SHR_TOP", "SHR_BUS", "SHR"]
           + [f"XFER[{column}]" for column in range(15, -1, -1)]
           + ["AMP_RST", "FB", "FB_N", "CFR", "PHA", "PHB", "SMP", "SMP_RST"])

CLOCK_US = {"4 MHz": Fraction(1, 4)}


class TableError(ValueError):
    pass


def section(text, title):
    match = re.search(rf"^{re.escape(title)}\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise TableError(f"the datasheet has no section {title}")
    return match.group(1)


def list_table(text, title):
    """Rows of the list-table with that title, header row first, as lists of cells."""
    match = re.search(rf"^\.\. list-table:: {re.escape(title)}\n((?:[ \t]+\S.*\n|\n)*)", text, re.MULTILINE)
    if not match:
        raise TableError(f"no table '{title}' in the Timing section")
    rows = []
    for line in match.group(1).splitlines():
        item = re.match(r"^   \* - ?(.*)$", line)
        cell = re.match(r"^     - ?(.*)$", line)
        if item:
            rows.append([item.group(1).strip()])
        elif cell and rows:
            rows[-1].append(cell.group(1).strip())
        elif line.strip() and not line.strip().startswith(":"):
            raise TableError(f"table '{title}': unread line '{line.strip()}'")
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise TableError(f"table '{title}': rows of unequal length or no body")
    return rows


def number(text, where):
    if not re.fullmatch(r"\d+(\.5)?", text):
        raise TableError(f"{where}: '{text}' is not a clock count")
    return Fraction(text)


def windows(cell, where):
    """A cell of 'a to b' pairs, as [(a, b)]; an empty cell has none."""
    found = []
    for part in filter(None, (piece.strip() for piece in cell.split(","))):
        match = re.fullmatch(r"(\S+) to (\S+)", part)
        if not match:
            raise TableError(f"{where}: '{part}' is not 'a to b'")
        first, last = number(match.group(1), where), number(match.group(2), where)
        if last <= first:
            raise TableError(f"{where}: '{part}' ends before it starts")
        found.append((first, last))
    return found


def outputs(cell, where):
    """Output names of a cell: single bits, bit ranges, and the row or column index."""
    names = []
    for part in (piece.strip() for piece in cell.split(",")):
        name = part.split(" ")[0]
        bits = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if bits:
            high, low = int(bits.group(2)), int(bits.group(3))
            names += [f"{bits.group(1)}[{bit}]" for bit in range(low, high + 1)]
        elif re.fullmatch(r"\w+(\[(\d+|r|k)\])?", name):
            names.append(name)
        else:
            raise TableError(f"{where}: unknown output '{part}'")
    return names


class Timing:
    def __init__(self, path=DATASHEET):
        try:
            text = section(Path(path).read_text(), "Timing")
        except OSError as error:
            raise TableError(f"cannot read the datasheet: {error}") from None

        clock = re.search(r"CLK at (\d+ MHz), so a clock is ([\d.]+) us", text)
        if not clock or Fraction(clock.group(2)) != CLOCK_US.get(clock.group(1)):
            raise TableError("the Timing section gives no clock period")
        self.clock_us = Fraction(clock.group(2))

        frame = {row[0]: row[1:] for row in list_table(text, "Frame")[1:]}
        try:
            self.wake_start, self.wake_clocks = (int(value) for value in frame["wake"])
            self.flush_start, self.flush_clocks = (int(value) for value in frame["flush"])
            line_phase = next(name for name in frame if re.fullmatch(r"line l, row l mod \d+", name))
            self.rows = int(line_phase.rsplit(" ", 1)[1])
            line_first, self.line_clocks = frame[line_phase]
            slot_first, self.slot_clocks = frame["slot s of a line"]
        except (KeyError, ValueError, StopIteration):
            raise TableError("the Frame table lacks a phase or a count") from None
        line = re.fullmatch(r"(\d+) \+ (\d+) l", line_first)
        slot = re.fullmatch(r"(\d+) s", slot_first)
        self.line_clocks, self.slot_clocks = int(self.line_clocks), int(self.slot_clocks)
        if not line or int(line.group(2)) != self.line_clocks or not slot \
                or int(slot.group(1)) != self.slot_clocks:
            raise TableError("the Frame table's line or slot start does not parse")
        self.line_start = int(line.group(1))
        self.slots = self.line_clocks // self.slot_clocks

        # (output, phase, first, last) with phase wake, flush, line or slot
        self.windows = []
        self.slot_set = {}
        wake_flush = list_table(text, "Wake and flush")
        if wake_flush[0] != ["Output", "Wake", "Flush"]:
            raise TableError("the Wake and flush table has other columns")
        for name, wake, flush in wake_flush[1:]:
            for output in outputs(name, "Wake and flush"):
                self.add(output, "wake", windows(wake, f"Wake, {name}"))
                self.add(output, "flush", windows(flush, f"Flush, {name}"))
        for name, cell in list_table(text, "Line l")[1:]:
            for output in outputs(name, "Line l"):
                self.add(output, "line", windows(cell, f"Line, {name}"))
        for name, slots, cell in list_table(text, "Slot s of a line")[1:]:
            for output in outputs(name, "Slot s of a line"):
                self.add(output, "slot", windows(cell, f"Slot, {name}"), self.slot_list(slots, name))

        named = {entry[0] for entry in self.windows}
        generic = {re.sub(r"\[\d+\]$", "[r]", name) for name in OUTPUTS} | {"XFER[k]"}
        for output in named:
            if output not in OUTPUTS and output not in generic:
                raise TableError(f"the tables name an unknown output {output}")

    def slot_list(self, cell, name):
        span = re.fullmatch(r"(\d+) to (\d+)", cell)
        if span:
            return list(range(int(span.group(1)), int(span.group(2)) + 1))
        offset = re.fullmatch(r"(\d+) \+ k", cell)
        if offset and name.startswith("XFER[k]"):
            return list(range(int(offset.group(1)), self.slots))
        raise TableError(f"Slot table, {name}: slots '{cell}' do not parse")

    def add(self, output, phase, found, slots=None):
        for first, last in found:
            self.windows.append((output, phase, first, last, slots))

    # absolute windows of one output bit, in clocks from the release
    def high(self, output, lines):
        spans = []
        for name, phase, first, last, slots in self.windows:
            if phase == "wake" and name == output:
                spans.append((self.wake_start + first, self.wake_start + last))
            elif phase == "flush" and name == output:
                spans.append((self.flush_start + first, self.flush_start + last))
            elif phase in ("line", "slot"):
                for line in range(lines):
                    start = self.line_start + self.line_clocks * line
                    row = line % self.rows
                    if phase == "line" and name in (output, re.sub(r"\[\d+\]$", "[r]", output)):
                        if name.endswith("[r]") and output != name.replace("[r]", f"[{row}]"):
                            continue
                        spans.append((start + first, start + last))
                    elif phase == "slot":
                        for index, slot in enumerate(slots):
                            if name == output or name == "XFER[k]" and output == f"XFER[{index}]":
                                begin = start + self.slot_clocks * slot
                                spans.append((begin + first, begin + last))
        return spans

    def levels(self, clocks):
        """Expected bits at the quarter and three-quarter point of clocks 0 to clocks - 1."""
        lines = (clocks - self.line_start) // self.line_clocks + 2
        first = [[0] * len(OUTPUTS) for _ in range(clocks)]
        second = [[0] * len(OUTPUTS) for _ in range(clocks)]
        for bit, output in enumerate(OUTPUTS):
            for begin, end in self.high(output, lines):
                for clock in range(max(0, int(begin) - 1), min(clocks, int(end) + 1)):
                    if begin <= clock + Fraction(1, 4) < end:
                        first[clock][bit] = 1
                    if begin <= clock + Fraction(3, 4) < end:
                        second[clock][bit] = 1
        return first, second

    def place(self, clock):
        """(line, line clock, slot, slot clock), line -2 in the wake and -1 in the flush."""
        if clock < self.flush_start:
            return -2, clock - self.wake_start, -1, -1
        if clock < self.line_start:
            return -1, clock - self.flush_start, -1, -1
        line, at = divmod(clock - self.line_start, self.line_clocks)
        slot, tick = divmod(at, self.slot_clocks)
        return line, at, slot, tick

    def write(self, path, clocks):
        """The testbenches' table: clock, both half-clock vectors and the place, a line each."""
        first, second = self.levels(clocks)
        with open(path, "w") as handle:
            for clock in range(clocks):
                line, at, slot, tick = self.place(clock)
                handle.write(f"{clock} {''.join(map(str, first[clock]))} {''.join(map(str, second[clock]))}"
                             f" {line} {at} {slot} {tick}\n")

    def edges(self, clocks):
        """Every edge of each output up to clock count clocks, as {output: [(clock, rising)]}."""
        first, second = self.levels(clocks)
        found = {}
        for bit, output in enumerate(OUTPUTS):
            halves = []
            for clock in range(clocks):
                halves += [(Fraction(clock), first[clock][bit]), (clock + Fraction(1, 2), second[clock][bit])]
            found[output] = [(when, level == 1) for (when, level), (_, before) in zip(halves[1:], halves)
                             if level != before]
        return found

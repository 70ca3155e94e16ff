"""Table of the figures at each crossing that `make window` (trim and region) or `make edge`
(wake_edge, with --edge) ran."""

import math
import re
import sys
from pathlib import Path

WINDOW_COLUMNS = [("trim", "cutoff_hz"), ("region", "core_overdrive_min_v"), ("region", "core_saturation_min_v"),
                  ("region", "static_gain")]
EDGE_COLUMNS = [("wake_edge", "code"), ("wake_edge", "settle_us"), ("wake_edge", "ready_us"),
                ("wake_edge", "error_boost_end_mv"), ("wake_edge", "error_ready_mv"),
                ("wake_edge", "error_after_ready_mv")]


class TableError(Exception):
    """Raised when a crossing's run folder lacks a figure or holds one that is not a number."""


def figure(text, name):
    """The value printed as 'name = value' in a bench's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise TableError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise TableError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{name} is not a number: {found[0]!r}")
    return value


def bench_output(crossing, bench):
    """The output of one bench in a crossing's run folder, which holds a single condition."""
    logs = sorted((crossing / "run" / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise TableError(f"{crossing}: {len(logs)} run folders of bench {bench}")
    return logs[0].read_text(errors="replace")


def row(crossing, columns=WINDOW_COLUMNS):
    """The crossing's name parts, the exit status of its run, and its figures, with a note for each one missing."""
    corner, vdd, temp = crossing.parts[-3:]
    status_file = crossing / "status"
    status = status_file.read_text().strip() if status_file.is_file() else "none"
    values, problems = [], []
    for bench, name in columns:
        try:
            values.append(figure(bench_output(crossing, bench), name))
        except (TableError, OSError) as error:
            values.append(None)
            problems.append(f"{corner} {vdd} V {temp} C: {bench}.{name}: {error}")
    return [corner, vdd, temp, status], values, problems


def main(arguments):
    columns = WINDOW_COLUMNS
    if arguments[:1] == ["--edge"]:
        columns, arguments = EDGE_COLUMNS, arguments[1:]
    crossings = arguments
    if not crossings:
        print("error: window_table: no crossing given")
        return 1
    heading = ["corner", "vdd", "temp", "exit"] + [name for _, name in columns]
    print("| " + " | ".join(heading) + " |")
    print("|" + "---|" * len(heading))
    problems = []
    for crossing in crossings:
        names, values, missing = row(Path(crossing), columns)
        cells = names + ["missing" if value is None else f"{value:.4g}" for value in values]
        print("| " + " | ".join(cells) + " |")
        problems += missing
    for problem in problems:
        print(f"error: window_table: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

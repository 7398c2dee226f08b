#!/usr/bin/env python3
"""Drift record: per mismatch seed, the error after trim at the hot and cold corners against the row
mac_error and the drift term of the error budget."""
import csv
import re
import sys
from datetime import datetime, timezone

STEP_MV = 28.0
ERROR_LIMIT = 0.4
DRIFT_BUDGET = 0.07
CORNERS = ("fs", "ss")
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class RecordError(Exception):
    pass


def read_values(lines):
    """{row: {(corner, sample): value}} from signoff's values.csv."""
    values = {}
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise RecordError("values table has no row, where and value columns")
    for entry in reader:
        match = WHERE.match(entry["where"] or "")
        if not match:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise RecordError(f"unreadable value {entry['value']!r} for {entry['row']} at {entry['where']}") from None
        values.setdefault(entry["row"], {})[(match[1], int(match[2]))] = value
    return values


def seeds(values):
    """Per sample and corner: code, error (step), and the offset at count 0 (step), which holds the
    drift from the trim point and the trim residual."""
    table = {}
    for corner in CORNERS:
        for row in ("drift_error", "drift_offset", "drift_code"):
            if not any(key[0] == corner for key in values.get(row, {})):
                raise RecordError(f"no {row} values at {corner}")
        for (where, sample), error in values["drift_error"].items():
            if where != corner:
                continue
            try:
                offset = values["drift_offset"][(corner, sample)]
                code = values["drift_code"][(corner, sample)]
            except KeyError as missing:
                raise RecordError(f"sample {sample} at {corner} lacks {missing}") from None
            table.setdefault(sample, {})[corner] = (int(code), error, abs(offset) / STEP_MV)
    incomplete = [sample for sample, corners in table.items() if set(corners) != set(CORNERS)]
    if incomplete or not table:
        raise RecordError(f"samples missing a corner: {incomplete}" if incomplete else "no samples")
    return table


def worst(table, corner, index):
    return max(table[sample][corner][index] for sample in table)


def markdown(table, command, date):
    lines = ["# Drift after trim", "",
             f"Run on {date} with the read-out extracted and the other blocks from their schematics, outside CI, by "
             "`make drift`:", "", f"    {command}", "",
             "Each mismatch seed is trimmed at 25 C and 1.0 V on its process (fs, ss), and counts 0 and 16 are then run "
             "with that code at fs (85 C, 0.9 V) and ss (0 C, 0.9 V). The error is the largest distance from the ideal "
             f"line at those counts (row mac_error, {ERROR_LIMIT} step). The offset is the error at count 0, which "
             "holds the drift from the trim point and the trim residual (up to half an LSB, 0.06 step), and is set "
             f"against the drift term of the error budget ({DRIFT_BUDGET} step), so it overstates the drift. Entries "
             "over a limit are marked with an asterisk.", "",
             "| seed | code fs | error fs (step) | offset fs (step) | code ss | error ss (step) | offset ss (step) |",
             "|---|---|---|---|---|---|---|"]
    failures = {"error": 0, "drift": 0}
    for sample in sorted(table):
        cells = [str(sample)]
        for corner in CORNERS:
            code, error, drift = table[sample][corner]
            failures["error"] += error > ERROR_LIMIT
            failures["drift"] += drift > DRIFT_BUDGET
            cells += [str(code), f"{error:.3f}{'*' if error > ERROR_LIMIT else ''}",
                      f"{drift:.3f}{'*' if drift > DRIFT_BUDGET else ''}"]
        lines.append("| " + " | ".join(cells) + " |")
    count = len(table) * len(CORNERS)
    lines += ["", f"Worst error {max(worst(table, corner, 1) for corner in CORNERS):.3f} step, worst offset "
              f"{max(worst(table, corner, 2) for corner in CORNERS):.3f} step. Of {count} runs, {failures['error']} "
              f"exceed {ERROR_LIMIT} step and {failures['drift']} have an offset over the {DRIFT_BUDGET} step drift term.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: drift_table.py VALUES_CSV COMMAND", file=sys.stderr)
        return 2
    try:
        with open(argv[1], newline="") as handle:
            table = seeds(read_values(handle))
    except (OSError, RecordError) as error:
        print(f"drift record failed: {error}", file=sys.stderr)
        return 1
    print(markdown(table, argv[2], datetime.now(timezone.utc).strftime("%Y-%m-%d")), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Drift record: per mismatch seed, the error after trim at the process corners against the row
mac_error and the drift term of the error budget. It reads the mac bench's own output in each run's
folder, so a run that failed stays in the table with the reason it printed."""
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

STEP_MV = 28.0
ERROR_LIMIT = 0.4
DRIFT_BUDGET = 0.07
CONDITIONS = {"fs": "85 C, 0.9 V", "ss": "0 C, 0.9 V", "ff": "85 C, 1.1 V", "sf": "0 C, 0.9 V"}
CORNERS = tuple(CONDITIONS)
RUN = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURE = re.compile(r"^(trim_code|offset_mv|error_step) = (\S+)$", re.M)
FAILED = re.compile(r"^mac bench failed: (.*?)(?:; see .*)?$", re.M)


class RecordError(Exception):
    pass


def read_run(text):
    """(code, error in steps, offset in mV) of one run's output, or the reason it failed as a string."""
    figures = dict(FIGURE.findall(text))
    if len(figures) == 3:
        try:
            return int(figures["trim_code"]), float(figures["error_step"]), float(figures["offset_mv"])
        except ValueError:
            raise RecordError(f"unreadable figures {figures}") from None
    failed = FAILED.search(text)
    if failed:
        return failed[1]
    raise RecordError("a run printed neither its figures nor a failure")


def read_runs(folder):
    """{sample: {corner: result of read_run}} from the runs' folders CORNER_sample_N/command.log."""
    table = {}
    for run in sorted(Path(folder).iterdir()):
        match = RUN.match(run.name)
        if not match or match[1] not in CORNERS:
            continue
        log = run / "command.log"
        if not log.exists():
            raise RecordError(f"{run.name} has no command.log")
        try:
            table.setdefault(int(match[2]), {})[match[1]] = read_run(log.read_text())
        except RecordError as error:
            raise RecordError(f"{run.name}: {error}") from None
    incomplete = [sample for sample, corners in table.items() if set(corners) != set(CORNERS)]
    if incomplete or not table:
        raise RecordError(f"samples missing a corner: {incomplete}" if incomplete else "no runs")
    return table


def worst(table, corner, index):
    """Largest error (index 1) or absolute offset in steps (index 2) among the runs that finished."""
    values = [table[sample][corner] for sample in table if not isinstance(table[sample][corner], str)]
    if not values:
        raise RecordError(f"no run finished at {corner}")
    return max(abs(value[index]) / (STEP_MV if index == 2 else 1) for value in values)


def markdown(table, command, date):
    lines = ["# Drift after trim", "",
             f"Run on {date} with the read-out extracted and the other blocks from their schematics, outside CI, by "
             "`make drift`, and written by `scripts/drift_table.py` from each run's output:", "", f"    {command}", "",
             f"Each mismatch seed is trimmed at 25 C and 1.0 V on its process ({', '.join(CORNERS)}), and counts 0 and 16 "
             "are then run with that code at the corner ("
             + ", ".join(f"{corner} at {conditions}" for corner, conditions in CONDITIONS.items())
             + "). The error is the largest distance from the ideal "
             f"line at those counts (row mac_error, {ERROR_LIMIT} step). The offset is the error at count 0, which "
             "holds the drift from the trim point and the trim residual (up to half an LSB, 0.06 step), and is set "
             f"against the drift term of the error budget ({DRIFT_BUDGET} step), so it overstates the drift. Entries "
             "over a limit are marked with an asterisk; a run that failed is listed with the reason it printed.", "",
             "| seed | " + " | ".join(f"code {corner} | error {corner} (step) | offset {corner} (step)"
                                    for corner in CORNERS) + " |",
             "|---|" + "---|---|---|" * len(CORNERS)]
    counts = {"error": 0, "drift": 0, "failed": 0}
    failures = []
    for sample in sorted(table):
        cells = [str(sample)]
        for corner in CORNERS:
            result = table[sample][corner]
            if isinstance(result, str):
                counts["failed"] += 1
                failures.append(f"- seed {sample} at {corner}: {result}")
                cells += ["failed", "failed", "failed"]
                continue
            code, error, offset_mv = result
            drift = abs(offset_mv) / STEP_MV
            counts["error"] += error > ERROR_LIMIT
            counts["drift"] += drift > DRIFT_BUDGET
            cells += [str(code), f"{error:.3f}{'*' if error > ERROR_LIMIT else ''}",
                      f"{drift:.3f}{'*' if drift > DRIFT_BUDGET else ''}"]
        lines.append("| " + " | ".join(cells) + " |")
    total = len(table) * len(CORNERS)
    lines += ["", f"Of {total} runs, {counts['failed']} failed, {counts['error']} exceed {ERROR_LIMIT} step and "
              f"{counts['drift']} have an offset over the {DRIFT_BUDGET} step drift term. Among the runs that "
              f"finished, the worst error is {max(worst(table, corner, 1) for corner in CORNERS):.3f} step and the "
              f"worst offset {max(worst(table, corner, 2) for corner in CORNERS):.3f} step.", ""]
    if failures:
        lines += ["Failed runs:", ""] + failures + [""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: drift_table.py RUNS_FOLDER COMMAND", file=sys.stderr)
        return 2
    try:
        table = read_runs(argv[1])
        text = markdown(table, argv[2], datetime.now(timezone.utc).strftime("%Y-%m-%d"))
    except (OSError, RecordError) as error:
        print(f"drift record failed: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

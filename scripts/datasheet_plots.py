#!/usr/bin/env python3
"""Plots of the datasheet from the output folder of a signoff run: transfer and error over count
(mac bench), loop gain (loop bench) and a wake (wake bench)."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mac_bench import BenchError as PlotError, wrdata_rows  # noqa: E402

COUNTS = 17
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TRANSFER = re.compile(r"^count (\d+): out (\S+) mV, error (\S+) step$")


def read_transfer(text):
    """{count: (out in mV, error in steps)} from the mac bench's log; every count 0..16 once."""
    transfer = {}
    for line in text.splitlines():
        if not line.startswith("count "):
            continue
        match = TRANSFER.match(line.strip())
        if not match:
            raise PlotError(f"unreadable transfer line: {line[:60]!r}")
        count = int(match[1])
        if count in transfer:
            raise PlotError(f"count {count} twice")
        try:
            transfer[count] = (float(match[2]), float(match[3]))
        except ValueError:
            raise PlotError(f"unreadable transfer line: {line[:60]!r}") from None
    missing = [count for count in range(COUNTS) if count not in transfer]
    if missing:
        raise PlotError(f"no sample for counts {missing}")
    return transfer


def read_columns(text, columns):
    """Rows of a wrdata file as lists of floats, each with COLUMNS values."""
    rows = wrdata_rows(text, columns, "data lines")
    if len(rows) < 2:
        raise PlotError("data file has fewer than two rows")
    return rows


def read_loop_gain(text):
    """Frequency, then gain (dB) and phase (deg) in reset and in compute, from loop_gain.txt."""
    rows = read_columns(text, 8)
    return [[row[0]] + row[1::2] for row in rows]


def first_release(rows, level):
    """Time of PD's first fall through LEVEL in wake_out.txt (time, OUT, time, PD)."""
    for before, after in zip(rows, rows[1:]):
        if before[3] >= level > after[3]:
            return after[0]
    raise PlotError("PD never falls")


def run_file(spec, bench, corner, name):
    path = spec / bench / corner / name
    if not path.exists():
        raise PlotError(f"no {name} of the {bench} bench at {corner}")
    return path.read_text()


def plot_transfer(spec, out):
    import matplotlib.pyplot as plt
    figure, (levels, errors) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        transfer = read_transfer(run_file(spec, "mac", corner, "command.log"))
        counts = sorted(transfer)
        levels.plot(counts, [transfer[count][0] for count in counts], marker=".", label=corner)
        errors.plot(counts, [transfer[count][1] for count in counts], marker=".", label=corner)
    levels.set_ylabel("OUT (mV)")
    levels.legend()
    levels.grid(True)
    for limit in (-0.25, 0.25):
        errors.axhline(limit, color="grey", linestyle="--")
    errors.set_xlabel("count")
    errors.set_ylabel("error (step)")
    errors.grid(True)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_loop(spec, out):
    import matplotlib.pyplot as plt
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in ("tt", "ss", "ff"):
        rows = read_loop_gain(run_file(spec, "loop", corner, "loop_gain.txt"))
        frequency = [row[0] for row in rows]
        for index, case in ((1, "reset"), (3, "compute")):
            gain.semilogx(frequency, [row[index] for row in rows], label=f"{corner} {case}")
            phase.semilogx(frequency, [row[index + 1] for row in rows], label=f"{corner} {case}")
    gain.axhline(0, color="grey")
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 100)
    gain.legend(fontsize=7)
    gain.grid(True)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    phase.grid(True)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_wake(spec, out):
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in ("tt", "ss", "ff"):
        rows = read_columns(run_file(spec, "wake", corner, "wake_out.txt"), 4)
        level = max(row[3] for row in rows) / 2
        release = first_release(rows, level)
        window = [row for row in rows if -0.2e-6 <= row[0] - release <= 1.4e-6]
        axis.plot([(row[0] - release) * 1e9 for row in window], [row[1] * 1e3 for row in window],
                  label=corner)
    axis.set_xlabel("time after PD falls (ns)")
    axis.set_ylabel("OUT (mV)")
    axis.legend()
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: datasheet_plots.py RUN_SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(argv[1]), Path(argv[2])
    if not spec.is_dir():
        raise PlotError(f"no run folder {spec}")
    plot_transfer(spec, out / "plot_transfer.png")
    plot_loop(spec, out / "plot_loop_gain.png")
    plot_wake(spec, out / "plot_wake.png")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)

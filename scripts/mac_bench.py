#!/usr/bin/env python3
"""MAC transfer after trim: trims at 25 C and 1.0 V on the corner's process, then runs counts 0 to 16 at the corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP = 28e-3
COUNTS = 17
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SAMPLE = re.compile(r"^sample (\d+) out (\S+) base (\S+)$", re.M)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)


STEP_CHARGE = 24.64e-15 * 0.5
PAIR_NODES = ("SOURCE", "BULK", "DRAIN", "GATE")


class BenchError(Exception):
    pass


def wrdata_rows(text, columns, what):
    """Rows of an ngspice wrdata file as lists of floats, each with COLUMNS values."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"unreadable {what}: {line[:60]!r}") from None
        if len(values) != columns:
            raise BenchError(f"{what} have {len(values)} columns, not {columns}")
        rows.append(values)
    return rows


def phase_sources(text, start, stop):
    """PWL sources of the pair's nodes over one compute phase, from ngspice's wrdata columns
    (time and value for each node), with time counted from START."""
    rows = [[values[0] - start] + values[1::2]
            for values in wrdata_rows(text, 2 * len(PAIR_NODES), "node voltages")
            if start <= values[0] <= stop]
    if len(rows) < 2 or rows[0][0] > 1e-9 or rows[-1][0] < stop - start - 1e-9:
        raise BenchError("node voltages do not cover the compute phase")
    lines = []
    for index, node in enumerate(PAIR_NODES, 1):
        points = " ".join(f"{row[0]:.4e} {row[index]:.6f}" for row in rows)
        lines.append(f"V{node.lower()} {node} 0 PWL({points})")
    return "\n".join(lines) + "\n"


def error_step(samples, counts=range(COUNTS)):
    """Largest distance from the ideal line VBASE + 28 mV x count, in steps. samples: {count: (out, base)}."""
    missing = [count for count in counts if count not in samples]
    if missing:
        raise BenchError(f"no sample for counts {missing}")
    return max(abs(out - base - count * STEP) for count, (out, base) in samples.items()) / STEP


def read_samples(text, schedule):
    """Samples by count. schedule: [(clock index, count)] as the stimulus wrote them."""
    by_index = {int(index): (float(out), float(base)) for index, out, base in SAMPLE.findall(text)}
    return {count: by_index[index] for index, count in schedule if index in by_index}


def fit_line(samples):
    """Offset (V) and gain error (fraction) of a least-squares line through out - base over count."""
    if len(samples) < 2:
        raise BenchError("a line needs two counts at least")
    counts = sorted(samples)
    levels = [samples[count][0] - samples[count][1] for count in counts]
    mean_count = sum(counts) / len(counts)
    mean_level = sum(levels) / len(levels)
    spread = sum((count - mean_count) ** 2 for count in counts)
    slope = sum((count - mean_count) * (level - mean_level) for count, level in zip(counts, levels)) / spread
    return mean_level - slope * mean_count, slope / STEP - 1


def read_figures(text, names):
    values = dict(FIGURE.findall(text))
    try:
        return {name: float(values[name]) for name in names}
    except (KeyError, ValueError) as error:
        raise BenchError(f"count run printed no {error}") from None


def read_code(text):
    values = dict(FIGURE.findall(text))
    try:
        level = float(values["level"])
        bits = [float(values[f"code{bit}"]) > level / 2 for bit in range(4, -1, -1)]
        done = float(values["done"]) > level / 2
    except (KeyError, ValueError) as error:
        raise BenchError(f"trim run printed no code: {error}") from None
    if not done:
        raise BenchError("trim search did not finish")
    return sum(bit << (4 - index) for index, bit in enumerate(bits))


def trim_header(header):
    """The corner's header moved to the trim point, 25 C and 1.0 V."""
    header, temps = re.subn(r"(?m)^\.temp\s+\S+", ".temp 25", header)
    header, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.0", header)
    if temps != 1 or supplies != 1:
        raise BenchError("header has no single .temp and .param vdd line")
    return header


def inline(path, folder):
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        target = path.parent / name if (path.parent / name).exists() else folder / name
        if not target.exists():
            raise BenchError(f"{path}: cannot find {name}")
        lines += inline(target.resolve(), folder)
    return lines


def run_length(lines, last):
    """The count deck's stop time and last sample set for a schedule that ends at clock index LAST."""
    text = "\n".join(lines)
    text, stops = re.subn(r"(?m)^\.tran 1n \S+$", f".tran 1n {(last + 1) * 400}n", text)
    text, loops = re.subn(r"(?m)^while sample <= \d+$", f"while sample <= {last}", text)
    if stops != 1 or loops != 1:
        raise BenchError("count deck has no single .tran and sample loop to set")
    return text.splitlines()


def extracted_names(lines, netlist):
    """Inner nets of a drawn block are flat in its extracted netlist (xota.t becomes xota_t)."""
    flat = set(re.findall(r"\b(x\w+)_(\w+)\b", netlist))
    def rename(match):
        return f"{match[1]}_{match[2]}" if (match[1], match[2]) in flat else match[0]
    return [re.sub(r"(?<=xreadout\.)(x\w+)\.(\w+)", rename, line) for line in lines]


def simulate(name, header, deck, folder, last=None):
    lines = inline(ROOT / "bench" / deck, folder)
    lines = extracted_names(lines, Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if last is not None:
        lines = run_length(lines, last)
    text = "\n".join([lines[0], header, f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {os.environ['PDK_ROOT']}/{KIT_CELLS}"] + [line for line in lines[1:] if line.strip().lower() != ".end"] + [".end", ""])
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", output):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return output


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match:
        raise BenchError(f"unreadable value {word!r}")
    suffix = match[2]
    scale = 1e6 if suffix.startswith("meg") else SCALE.get(suffix[:1], 1.0)
    return float(match[1]) * scale


def sum_fb_wire(netlist):
    """Wiring capacitance (F) between SUM and FB inside the drawn bx_readout."""
    block = re.search(r"(?ims)^\.subckt\s+bx_readout\b(.*?)^\.ends\b", netlist)
    if not block:
        raise BenchError("netlist has no bx_readout")
    total = 0.0
    for line in block[1].splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise BenchError(f"unreadable capacitor: {line[:60]!r}")
        if {fields[1].upper(), fields[2].upper()} == {"SUM", "FB"}:
            total += spice_number(fields[3])
    return total


def main(argv):
    counts = range(COUNTS)
    if argv[1:2] == ["--counts"] and len(argv) == 3:
        counts = [int(count) for count in argv[2].split(",")]
    elif len(argv) > 1:
        raise BenchError("usage: mac_bench.py [--counts 0,16]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    wire = sum_fb_wire(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    vectors, _, _ = stimulus.mac_trim()
    stimulus.write_file(folder / "mac_trim.vec", vectors)
    code = read_code(simulate("mac_trim", trim_header(header), "mac_trim.sp", folder))

    upset = stimulus.GLITCH_COUNT if list(counts) == list(range(COUNTS)) else None
    vectors, schedule, _ = stimulus.mac_count(code, upset=upset, counts=counts)
    stimulus.write_file(folder / "mac_count.vec", vectors)
    output = simulate("mac_count", header, "mac_count.sp", folder, last=schedule[-1][0])
    # a run whose PD was never released (digital stimulus left unstarted) has no figure here
    read_figures(output, ["pd_release"])
    samples = read_samples(output, schedule)
    error = error_step(samples, counts)
    junction = read_figures(output, ["sum_min_mv", "fwd_peak_mv"])

    # charge through the pair's source-well junction over the compute phase of the last count
    last = schedule[-1][0]
    sources = phase_sources((folder / "pair_nodes.txt").read_text(), (last * 400 - 200) * 1e-9, last * 400e-9)
    (folder / "junction_sources.sp").write_text(sources)
    charge = read_figures(simulate("junction", header, "junction.sp", folder), ["charge"])["charge"]
    junction["junction_charge_step"] = abs(charge) / STEP_CHARGE
    for count in sorted(samples):
        out, base = samples[count]
        print(f"count {count}: out {out * 1e3:.2f} mV, error {(out - base - count * STEP) / STEP:+.3f} step")
    offset, gain_error = fit_line(samples)
    print(f"trim_code = {code}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"gain_error_pct = {gain_error * 100:.3f}")
    for name, value in junction.items():
        print(f"{name} = {value:.4g}")
    print(f"error_step = {error:.4f}")
    print(f"sum_fb_wire_ff = {wire * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"mac bench failed: {error}", file=sys.stderr)
        sys.exit(1)

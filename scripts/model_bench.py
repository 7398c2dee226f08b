#!/usr/bin/env python3
"""Real-number model of the column against one transistor column at a fixed trim code."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mac_bench  # noqa: E402
import stimulus  # noqa: E402
from mac_bench import BenchError  # noqa: E402

ROOT = mac_bench.ROOT
CODE = 16
PERIOD = 400e-9
VREF = 0.5
IREF = 1e-6
WAKE_BAND = 0.25 * mac_bench.STEP
AC_FREQUENCY = 1e6
MODEL_SOURCES = ["model/bx_column_rnm.sv", "rtl/bx_ctrl.sv", "rtl/bx_reset_sync.sv"]
PHASES = {"rst_ns": "T_RST_NS", "clkd_ns": "T_CLKD_NS", "open_ns": "T_OPEN_NS", "eval_ns": "T_EVAL_NS"}

# step run: counts 0, 16, 0, 16 sampled at clock rises 5 to 8
STEP_SAMPLES = {5: 0, 6: 16, 7: 0, 8: 16}
# offset run: PD released at 2.18 us with count 8, then count 0 at these codes
WAKE_SAMPLES = (6, 7, 8, 9)
CODE_SAMPLES = {"mid": 11, "low": 13, "high": 15, "trim": 17}


def subcircuit(netlist, cell):
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends\b", netlist)
    if not block:
        raise BenchError(f"netlist has no {cell}")
    return block[1]


def capacitors(netlist, cell, node, other):
    """Capacitor lines of CELL between NODE and OTHER: kit MIM units, cparasitic and plain C elements."""
    found = []
    for line in subcircuit(netlist, cell).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "cCxX":
            continue
        if {fields[1].upper(), fields[2].upper()} != {node.upper(), other.upper()}:
            continue
        if fields[0][0] in "cC" or fields[3].lower() in ("cap_cmim", "cparasitic"):
            found.append(fields)
    if not found:
        raise BenchError(f"{cell} has no capacitor between {node} and {other}")
    return found


def capacitor_deck(netlist):
    """AC fixture holding copies of the row unit (cu) and of the feedback array (cf), each from its
    node to ground, as the netlist gives them."""
    lines = ["betwixt-sum model capacitors: the row unit and the feedback array at 1 MHz"]
    for fixture, cell, node, other in (("cu", "bx_weight_cell", "SUM", "PLATE"), ("cf", "bx_readout", "SUM", "FB")):
        lines.append(f"V{fixture} {fixture} 0 DC 0 AC 1")
        for fields in capacitors(netlist, cell, node, other):
            lines.append(" ".join([f"{fields[0][0]}{fixture}_{fields[0]}", fixture, "0"] + fields[3:]))
    lines += [".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"let cu_ff = 1e15 * abs(imag(i(vcu))) / (2 * pi * {AC_FREQUENCY:g})",
              f"let cf_ff = 1e15 * abs(imag(i(vcf))) / (2 * pi * {AC_FREQUENCY:g})",
              'echo "capacitance cu_ff = $&cu_ff"', 'echo "capacitance cf_ff = $&cf_ff"', ".endc", ".end", ""]
    return "\n".join(lines)


def tagged(text, tag, names):
    """Values printed by a deck as 'TAG NAME = VALUE'."""
    values = dict(re.findall(rf"(?m)^{tag} (\w+) = (\S+)\s*$", text))
    try:
        return {name: float(values[name]) for name in names}
    except (KeyError, ValueError) as error:
        raise BenchError(f"run printed no {tag} {error}") from None


def waveform(text):
    """(time, OUT - VBASE) rows from ngspice's wrdata of v(out) and v(vbase)."""
    rows = [(values[0], values[1] - values[3]) for values in mac_bench.wrdata_rows(text, 4, "waveform lines")]
    if len(rows) < 2:
        raise BenchError("waveform is empty")
    return rows


def level_at(rows, at):
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise BenchError(f"waveform does not cover {at:.4g} s")


def settling(rows, start, stop):
    """Slew rate (V/ns) between 20% and 80% of the move from START to STOP, and the time constant
    (ns) from the instants after which OUT stays within 10% and within 1% of its final level."""
    window = [(t, v) for t, v in rows if start <= t <= stop]
    if len(window) < 10:
        raise BenchError("waveform does not cover the compute phase")
    first, final = level_at(rows, start), level_at(rows, stop)
    swing = final - first
    if abs(swing) < 1e-3:
        raise BenchError(f"OUT moved {swing * 1e3:.3f} mV in the compute phase")

    def crossing(fraction):
        target = first + fraction * swing
        for (t0, v0), (t1, v1) in zip(window, window[1:]):
            if (v0 - target) * (v1 - target) <= 0 and v0 != v1:
                return t0 + (t1 - t0) * (target - v0) / (v1 - v0)
        raise BenchError(f"OUT never crosses {fraction:.0%} of its move")

    # OUT must stay within 1% over the last fifth of the window, or the final level is not final
    def settled(fraction):
        last = None
        for t, v in window:
            if abs(v - final) > fraction * abs(swing):
                last = t
        if last is None or last > start + 0.8 * (stop - start):
            raise BenchError(f"OUT does not settle within {fraction:.0%} in the compute phase")
        return last

    slew = 0.6 * abs(swing) / ((crossing(0.8) - crossing(0.2)) * 1e9)
    tau = (settled(0.01) - settled(0.1)) * 1e9 / math.log(10)
    return slew, tau


def wake_ns(rows, release, samples, band=WAKE_BAND):
    """Time from RELEASE to the instant after which OUT stays within BAND of its last sample, found
    as the wake bench does: the first sample from which every later one is in the band, then the
    last instant of that sample's compute phase outside it."""
    levels = [level_at(rows, at) for at in samples]
    settled = levels[-1]
    first = len(levels) - 1
    while first > 0 and abs(levels[first - 1] - settled) <= band:
        first -= 1
    phase_start = samples[first] + 3e-9 - PERIOD / 2
    entered = max(phase_start, release)
    for t, v in rows:
        if entered <= t <= samples[first] and abs(v - settled) > band:
            entered = t
    return (entered - release) * 1e9


def offsets(levels):
    """Mid-code offset (V), DAC step (V) and half unit (LSB) from count-0 levels at codes 16, 0 and
    31 and at code 16 in trim mode."""
    lsb = (levels["high"] - levels["low"]) / 31
    if lsb <= 0:
        raise BenchError(f"DAC step {lsb * 1e3:.3f} mV is not positive")
    return levels["mid"], lsb, (levels["trim"] - levels["mid"]) / lsb


def settled_fraction(swing, slew, tau, duration):
    """Share of a move of SWING (V) that the model's read-out covers in DURATION (ns): it slews at
    SLEW (V/ns) while farther than SLEW x TAU from its target, then settles with TAU (ns)."""
    knee = slew * tau
    distance = abs(swing)
    if distance <= knee:
        return 1 - math.exp(-duration / tau)
    slewing = (distance - knee) / slew
    if duration < slewing:
        return slew * duration / distance
    return 1 - knee * math.exp(-(duration - slewing) / tau) / distance


def aimed_step(sampled_step, count, slew, tau, duration):
    """The step the model must aim at so that its own sample at COUNT lands at COUNT x SAMPLED_STEP,
    as the block run's did."""
    aim = sampled_step
    for _ in range(50):
        aim = sampled_step / settled_fraction(count * aim, slew, tau, duration)
    return aim


def slope(samples):
    """Least-squares step (V per count) of OUT - VBASE. samples: {count: (out, base)}."""
    _, gain_error = mac_bench.fit_line(samples)
    return mac_bench.STEP * (1 + gain_error)


def error_mv(model, column, counts=range(mac_bench.COUNTS)):
    """Largest |model - transistors| of OUT - VBASE over COUNTS, in mV."""
    missing = [count for count in counts if count not in model or count not in column]
    if missing:
        raise BenchError(f"no sample of both for counts {missing}")
    return max(abs((model[count][0] - model[count][1]) - (column[count][0] - column[count][1]))
               for count in counts) * 1e3


def levels_of(text, indices):
    try:
        found = {int(index): float(out) - float(base) for index, out, base in mac_bench.SAMPLE.findall(text)}
    except ValueError as error:
        raise BenchError(f"unreadable sample: {error}") from None
    missing = [index for index in indices if index not in found]
    if missing:
        raise BenchError(f"run printed no sample {missing}")
    return found


def bits(state, prefix, width):
    return "".join(str(state[f"{prefix}{index}"]) for index in range(width - 1, -1, -1))


def model_testbench(events, sample_indices, parameters, vdd):
    """Icarus testbench that drives the model with the column run's pin events and prints OUT at
    the same instants."""
    settings = ",\n".join(f"    .{name}({value:.6e})" for name, value in parameters.items())
    lines = ["`timescale 1ns/1ps", "module model_tb;",
             f"  real VDD = {vdd:.4f}, VSS = 0.0, IREF = {IREF:.3e}, VREF = {VREF:.4f}, VBASE = 0.25, OUT;",
             "  logic CLK = 1'b1, PD, TRIM_MODE, BL, BLB, select;",
             "  logic [15:0] ACT, WL;",
             "  logic [4:0] TRIM, TRIM_CODE, vector;",
             "  logic TRIM_DONE, OUT_VALID;",
             "  assign TRIM = select ? TRIM_CODE : vector;",
             f"  bx_column_rnm #(\n{settings}\n  ) dut (.*);",
             f"  always #{PERIOD / 2 * 1e9:.1f} CLK = ~CLK;",
             "  initial begin"]
    now = 0.0
    for at, state in events:
        if at > now:
            lines.append(f"    #{(at - now) * 1e9:.4f};")
            now = at
        lines.append(f"    PD = {state['PD']}; TRIM_MODE = {state['TRIM_MODE']}; select = {state['SELECT']}; "
                     f"vector = 5'b{bits(state, 'TRIM', 5)}; BL = {state['BL']}; BLB = {state['BLB']}; "
                     f"WL = 16'b{bits(state, 'WL', 16)}; ACT = 16'b{bits(state, 'ACT', 16)};")
    lines += ["  end", "  initial begin"]
    now = 0.0
    for index in sample_indices:
        at = index * PERIOD - 3e-9
        lines.append(f"    #{(at - now) * 1e9:.4f} $display(\"sample {index} out %.6e base %.6e\", OUT, VBASE);")
        now = at
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_model(folder, testbench):
    (folder / "model_tb.sv").write_text(testbench)
    sources = [str(folder / "model_tb.sv")] + [str(ROOT / source) for source in MODEL_SOURCES]
    steps = (["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp")] + sources,
             ["vvp", "-n", str(folder / "model_tb.vvp")])
    output = ""
    for command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        output += done.stdout + done.stderr
        if done.returncode:
            (folder / "model_tb.log").write_text(output)
            raise BenchError(f"{command[0]} failed; see {folder / 'model_tb.log'}")
    (folder / "model_tb.log").write_text(output)
    return output


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.0"))

    # capacitors as netlisted, then the step through sixteen weight cells
    fixture = folder / "model_caps_fixture.sp"
    fixture.write_text(capacitor_deck(netlist))
    caps = tagged(mac_bench.simulate("model_caps", header, str(fixture), folder), "capacitance", ["cu_ff", "cf_ff"])
    ratio_step = VREF * caps["cu_ff"] / caps["cf_ff"]

    output = mac_bench.simulate("model_step", header, "model_step.sp", folder)
    found = levels_of(output, STEP_SAMPLES)
    step = (found[6] - found[5] + found[8] - found[7]) / 32
    phases = tagged(output, "phase", PHASES)
    rows = waveform((folder / "model_step_out.txt").read_text())
    slew, tau = settling(rows, 7.5 * PERIOD, 8 * PERIOD - 3e-9)

    # offsets at three codes and in trim mode, and wake
    output = mac_bench.simulate("model_trim", header, "model_trim.sp", folder)
    found = levels_of(output, list(WAKE_SAMPLES) + list(CODE_SAMPLES.values()))
    vos_mid, lsb, half_unit = offsets({name: found[index] for name, index in CODE_SAMPLES.items()})
    release = mac_bench.read_figures(output, ["release"])["release"]
    rows = waveform((folder / "model_trim_out.txt").read_text())
    wake = wake_ns(rows, release, [index * PERIOD - 3e-9 for index in WAKE_SAMPLES])

    # comparator
    output = mac_bench.simulate("model_comparator", header, "model_comparator.sp", folder)
    vcmp_os = tagged(output, "comparator", ["offset_mv"])["offset_mv"] * 1e-3

    # the model's compute phase runs from EVAL's rise to the sample 3 ns before CLK rises
    duration = PERIOD / 2 * 1e9 - 3 - phases["open_ns"] - phases["eval_ns"]
    aim = aimed_step(step, 16, slew, tau, duration)
    parameters = {"STEP_V": ratio_step, "GAIN_ERROR": aim / ratio_step - 1, "TAU_NS": tau,
                  "SLEW_V_PER_NS": slew, "VOS_MID_V": vos_mid, "LSB_V": lsb, "HALF_UNIT": half_unit,
                  "VCMP_OS_V": vcmp_os, "T_WAKE_NS": wake}
    parameters.update({PHASES[name]: value for name, value in phases.items()})

    # the model and the transistor column on the same pin events, the column in the mac bench's count deck
    vectors, schedule, _ = stimulus.mac_count(CODE, upset=None)
    stimulus.write_file(folder / "mac_count.vec", vectors)
    indices = [index for index, _ in schedule]
    text = run_model(folder, model_testbench(vectors.events(), indices, parameters, vdd))
    model = mac_bench.read_samples(text, schedule)
    output = mac_bench.simulate("model_column", header, "mac_count.sp", folder, last=schedule[-1][0])
    mac_bench.read_figures(output, ["pd_release"])
    column = mac_bench.read_samples(output, schedule)
    error = error_mv(model, column)

    for count in sorted(column):
        model_level = (model[count][0] - model[count][1]) * 1e3
        column_level = (column[count][0] - column[count][1]) * 1e3
        print(f"count {count}: model {model_level:.2f} mV, transistors {column_level:.2f} mV")
    figures = {"cu_ff": caps["cu_ff"], "cf_ff": caps["cf_ff"], "ratio_step_mv": ratio_step * 1e3,
               "aimed_step_mv": aim * 1e3, "gain_error_pct": parameters["GAIN_ERROR"] * 100, "tau_ns": tau,
               "slew_v_per_ns": slew, "vos_mid_mv": vos_mid * 1e3, "lsb_mv": lsb * 1e3, "half_unit_lsb": half_unit,
               "vcmp_os_mv": vcmp_os * 1e3, "t_wake_ns": wake}
    figures.update({f"phase_{name}": value for name, value in phases.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"column_step_mv = {slope(column) * 1e3:.4f}")
    print(f"error_mv = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

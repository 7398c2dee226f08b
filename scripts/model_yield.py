#!/usr/bin/env python3
"""Trim yield of real-number model dies, drawn with a fixed seed and trimmed by bx_ctrl's search."""
import argparse
import datetime
import random
import re
import shlex
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mac_bench  # noqa: E402
import model_bench  # noqa: E402
from mac_bench import BenchError  # noqa: E402

ZERO_LIMIT = 7e-3
MAC_LIMIT = 0.4
SEARCH_CYCLES = 12
TICK_NS = 100.0
# model bench figure, model parameter, scale to the parameter's unit
FIGURES = [("ratio_step_mv", "STEP_V", 1e-3), ("gain_error_pct", "GAIN_ERROR", 1e-2), ("tau_ns", "TAU_NS", 1.0),
           ("slew_v_per_ns", "SLEW_V_PER_NS", 1.0), ("vos_mid_mv", "VOS_MID_V", 1e-3), ("lsb_mv", "LSB_V", 1e-3),
           ("half_unit_lsb", "HALF_UNIT", 1.0), ("vcmp_os_mv", "VCMP_OS_V", 1e-3), ("t_wake_ns", "T_WAKE_NS", 1.0),
           ("phase_rst_ns", "T_RST_NS", 1.0), ("phase_clkd_ns", "T_CLKD_NS", 1.0),
           ("phase_open_ns", "T_OPEN_NS", 1.0), ("phase_eval_ns", "T_EVAL_NS", 1.0)]
RESULT = re.compile(r"^die (\d+) code (\d+) done (\d) valid (\d) levels (.*)$", re.M)


def parameters_from(text):
    """Model parameters from the figures that the model bench printed."""
    values = mac_bench.read_figures(text, [figure for figure, _, _ in FIGURES])
    return {name: values[figure] * scale for figure, name, scale in FIGURES}


def draw_dies(count, seed, offset_sigma, comparator_sigma):
    """(read-out offset, comparator offset) of each die about the nominal die, in V."""
    generator = random.Random(seed)
    return [(generator.gauss(0.0, offset_sigma), generator.gauss(0.0, comparator_sigma)) for _ in range(count)]


def yield_testbench(parameters, dies_file, count):
    # OUT is exact at every clock edge, so a coarse refresh between edges only saves time
    settings = ",\n".join(f"    .{name}({value:.6e})" for name, value in dict(parameters, T_TICK_NS=TICK_NS).items())
    return f"""`timescale 1ns/1ps
module yield_tb;
  real VDD = 1.0, VSS = 0.0, IREF = 1.0e-6, VREF = 0.5, VBASE = 0.25, OUT;
  logic CLK = 1'b1, PD, TRIM_MODE = 1'b0, BL = 1'b1, BLB = 1'b0;
  logic [15:0] ACT = '0, WL = '0;
  logic [4:0] TRIM = 5'd16, TRIM_CODE;
  logic TRIM_DONE, OUT_VALID;
  bx_column_rnm #(
{settings}
  ) dut (.*);
  always #200.0 CLK = ~CLK;

  integer file, die, cycle, count, valid;
  real offset, threshold;
  real level [0:16];

  initial begin
    file = $fopen("{dies_file}", "r");
    if (file == 0) $fatal(1, "no die file");

    // PD from X to 1 is the pulse after power-on that clears the reset synchroniser
    PD = 1'b1;
    #20 WL = '1;
    #40 WL = '0;
    for (die = 0; die < {count}; die++) begin
      if ($fscanf(file, "%f %f", offset, threshold) != 2) $fatal(1, "die file ends at die %0d", die);

      // power-down pulse, then the reset synchroniser's two CLKD edges
      @(posedge CLK) #60 PD = 1'b1;
      ACT = '0;
      TRIM = 5'd16;
      dut.vos_mid = {parameters["VOS_MID_V"]:.6e} + offset;
      dut.vcmp_os = {parameters["VCMP_OS_V"]:.6e} + threshold;
      @(posedge CLK) #60 PD = 1'b0;
      repeat (2) @(posedge CLK);

      // search, code fused one clock before trim mode ends
      #60 TRIM_MODE = 1'b1;
      for (cycle = 0; cycle < {SEARCH_CYCLES} && !TRIM_DONE; cycle++) @(posedge CLK) #60;
      TRIM = TRIM_CODE;
      @(posedge CLK) #60 TRIM_MODE = 1'b0;

      // counts 0 to 16 with the fused code
      @(posedge CLK) #60 ACT = '0;
      valid = 1;
      for (count = 0; count <= 16; count++) begin
        @(posedge CLK) #1 level[count] = OUT - VBASE;
        valid = valid & OUT_VALID;
        #59 ACT = (1 << (count + 1)) - 1;
      end
      $write("die %0d code %0d done %0d valid %0d levels", die, TRIM, TRIM_DONE, valid);
      for (count = 0; count <= 16; count++) $write(" %.6e", level[count]);
      $write("\\n");
    end
    $finish;
  end
endmodule
"""


def judge(text, dies):
    """One row a die: (die, code, zero error in V, MAC error in steps, reasons it fails)."""
    rows = []
    for die, code, done, valid, levels in RESULT.findall(text):
        try:
            levels = [float(level) for level in levels.split()]
        except ValueError:
            raise BenchError(f"unreadable result of die {die}") from None
        if len(levels) != mac_bench.COUNTS:
            raise BenchError(f"die {die} has {len(levels)} counts, not {mac_bench.COUNTS}")
        zero = levels[0]
        error = mac_bench.error_step({count: (level, 0.0) for count, level in enumerate(levels)})
        reasons = []
        if done != "1":
            reasons.append("search not done")
        if valid != "1":
            reasons.append("sample not valid")
        if abs(zero) > ZERO_LIMIT:
            reasons.append("zero_error")
        if error > MAC_LIMIT:
            reasons.append("mac_error")
        rows.append((int(die), int(code), abs(zero), error, reasons))
    if [row[0] for row in rows] != list(range(dies)):
        raise BenchError(f"the run reported {len(rows)} of {dies} dies")
    return rows


def simulate(parameters, dies, folder):
    folder = Path(folder)
    (folder / "dies.txt").write_text("".join(f"{offset:.6e} {threshold:.6e}\n" for offset, threshold in dies))
    (folder / "yield_tb.sv").write_text(yield_testbench(parameters, folder / "dies.txt", len(dies)))
    sources = [str(folder / "yield_tb.sv")] + [str(model_bench.ROOT / source) for source in model_bench.MODEL_SOURCES]
    output = ""
    for command in (["iverilog", "-g2012", "-o", str(folder / "yield_tb.vvp")] + sources,
                    ["vvp", "-n", str(folder / "yield_tb.vvp")]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output += done.stdout + done.stderr
        if done.returncode:
            raise BenchError(f"{command[0]} failed: {output[-400:]}")
    return output


def report(rows, parameters, source, command, seed, offset_sigma, comparator_sigma, sigma_source="the newest clean-clone run"):
    failed = [row for row in rows if row[4]]
    worst_zero = max(rows, key=lambda row: row[2])
    worst_mac = max(rows, key=lambda row: row[3])
    codes = [row[1] for row in rows]
    lines = [
        "# Trim yield of the model",
        "",
        f"Run on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d} outside CI:",
        "",
        f"    {command}",
        "",
        textwrap.fill(
            "This is a model estimate. Each die is the real-number model `model/bx_column_rnm.sv` with the "
            "parameters below, which the model bench measured at tt on the extracted read-out and the other "
            f"blocks' schematics ({source}). Only the read-out's offset before trim and the comparator's "
            "offset vary from die to die: they are drawn about the nominal die with a fixed seed, from the "
            "sigmas that the zero and comparator_offset benches measured at tt on 20 mismatch samples "
            f"({sigma_source}). Step, gain error, DAC step and half unit are those of the nominal die. Every "
            "die gets a power-down pulse, the search of `rtl/bx_ctrl.sv` inside the model, its code driven "
            "back on TRIM one clock before trim mode ends, and samples at every count from 0 to 16.", width=100),
        "",
        "| item | value |",
        "|---|---|",
        f"| dies | {len(rows)} |",
        f"| seed | {seed} |",
        f"| offset before trim, sigma | {offset_sigma * 1e3:.2f} mV |",
        f"| comparator offset, sigma | {comparator_sigma * 1e3:.2f} mV |",
    ]
    lines += [f"| {name} | {value:.6g} |" for name, value in parameters.items()]
    lines += [
        "",
        "| row | limit | worst die | passing dies | yield |",
        "|---|---|---|---|---|",
        f"| zero_error | {ZERO_LIMIT * 1e3:.0f} mV | {worst_zero[2] * 1e3:.3f} mV (die {worst_zero[0]}) "
        f"| {sum(row[2] <= ZERO_LIMIT for row in rows)} | {sum(row[2] <= ZERO_LIMIT for row in rows) / len(rows):.2%} |",
        f"| mac_error | {MAC_LIMIT} step | {worst_mac[3]:.4f} step (die {worst_mac[0]}) "
        f"| {sum(row[3] <= MAC_LIMIT for row in rows)} | {sum(row[3] <= MAC_LIMIT for row in rows) / len(rows):.2%} |",
        f"| both, search done, samples valid | | | {len(rows) - len(failed)} | {(len(rows) - len(failed)) / len(rows):.2%} |",
        "",
        f"Codes found: {min(codes)} to {max(codes)}; {codes.count(0)} dies at code 0 and {codes.count(31)} at code 31.",
        "",
    ]
    if failed:
        lines += ["Failing dies:", "", "| die | code | zero error (mV) | MAC error (step) | fails |", "|---|---|---|---|---|"]
        lines += [f"| {die} | {code} | {zero * 1e3:.3f} | {error:.4f} | {', '.join(reasons)} |"
                  for die, code, zero, error, reasons in failed]
    else:
        lines.append("No die fails.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="output of a model bench run, whose figures set the parameters")
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--offset-sigma-mv", type=float, default=12.1)
    parser.add_argument("--comparator-sigma-mv", type=float, default=1.42)
    parser.add_argument("--source", default="the model bench run named in the command")
    parser.add_argument("--sigma-source", default="the newest clean-clone run")
    parser.add_argument("--command", default=None)
    args = parser.parse_args(argv)
    parameters = parameters_from(Path(args.log).read_text())
    offset_sigma, comparator_sigma = args.offset_sigma_mv * 1e-3, args.comparator_sigma_mv * 1e-3
    dies = draw_dies(args.dies, args.seed, offset_sigma, comparator_sigma)
    with tempfile.TemporaryDirectory() as folder:
        rows = judge(simulate(parameters, dies, folder), args.dies)
    command = args.command or " ".join(shlex.quote(word) for word in ["python3", "scripts/model_yield.py"] + sys.argv[1:])
    sys.stdout.write(report(rows, parameters, args.source, command, args.seed, offset_sigma, comparator_sigma,
                            args.sigma_source))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model yield failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krivo import spice  # noqa: E402

# Outputs of krivo_logic in the order the testbench prints them, with their widths
OUTPUTS = [("rdata", 8), ("bias_en", 1), ("band", 4), ("icp", 3), ("hold", 1), ("cp_en", 1),
           ("pfd_rst", 1), ("wide_clr", 1), ("locked", 1), ("lost", 1), ("error", 1)]

RESET_CYCLES = 8
CYCLES = 3000          # clk_logic edges checked after release, past lock and the first monitor result

# clk_fb4 either runs through reset, or starts 2 us after release as the oscillator would once
# bias_en has risen. Its edges sit 7.3 ns from clk_logic's.
FEEDBACK_STARTS = {"running": 7.3, "late": 2167.3}
GUARD_SECONDS = 300    # only a guard against a hung simulator, which fails the bench

TESTBENCH = """`timescale 1ns / 1ps

module reset_tb;

    logic       clk_logic = 1'b0;
    logic       clk_fb4   = 1'b0;
    logic       rst_n     = 1'b1;
    logic       wide      = 1'b0;
    logic [3:0] addr      = 4'd0;
    logic [7:0] wdata     = 8'd0;
    logic       wr        = 1'b0;
{declarations}

    {top} dut (.*);

    always #10 clk_logic = ~clk_logic;
    initial begin
        #{feedback_start};
        forever #10 clk_fb4 = ~clk_fb4;
    end

    int edge_count = 0;
    initial begin
        #1 rst_n = 1'b0;
        repeat ({reset_cycles}) @(posedge clk_logic);
        #1 rst_n = 1'b1;
        repeat ({cycles}) @(posedge clk_logic);
        #1 $display("done %0d", edge_count);
        $finish;
    end

    // Every edge from the first one in reset is printed, sampled just before it.
    always @(posedge clk_logic) begin
        if (edge_count > 0 || !rst_n) begin
            $display("edge %0d {formats}", edge_count, {names});
            edge_count <= edge_count + 1;
        end
    end

endmodule
"""


def testbench(top, cycles=CYCLES, reset_cycles=RESET_CYCLES, feedback_start=7.3):
    declarations = "\n".join(
        f"    logic {'[%d:0] ' % (width - 1) if width > 1 else ''}{name};" for name, width in OUTPUTS)
    return TESTBENCH.format(
        top=top, cycles=cycles, reset_cycles=reset_cycles, feedback_start=feedback_start,
        declarations=declarations,
        formats=" ".join("%b" for _ in OUTPUTS), names=", ".join(name for name, _ in OUTPUTS))


def count_unknowns(log, edges):
    """Edges at which each output held an X or Z bit; a missing, extra or garbled line is an error."""
    field = r"([01xzXZ]+)"
    pattern = re.compile(r"^edge (\d+) " + " ".join([field] * len(OUTPUTS)) + r"$")
    unknown = {name: 0 for name, _ in OUTPUTS}
    seen = 0
    finished = None
    for line in log.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish called" in line:
            continue
        if line.startswith("done "):
            if finished is not None or not line[5:].isdigit():
                raise ValueError(f"unexpected line in the reset log: {line!r}")
            finished = int(line[5:])
            continue
        match = pattern.match(line)
        if not match or finished is not None:
            raise ValueError(f"unexpected line in the reset log: {line!r}")
        if int(match.group(1)) != seen:
            raise ValueError(f"edge {match.group(1)} out of order, expected {seen}")
        for (name, width), value in zip(OUTPUTS, match.groups()[1:]):
            if len(value) != width:
                raise ValueError(f"{name} has {len(value)} bits at edge {seen}, expected {width}")
            if re.search("[xzXZ]", value):
                unknown[name] += 1
        seen += 1
    if finished is None:
        raise ValueError("the reset simulation did not finish")
    if seen != edges or finished != edges:
        raise ValueError(f"{seen} edges in the reset log ({finished} reported), expected {edges}")
    return unknown


def simulate(sources, top, folder, cycles=CYCLES, feedback_start=7.3):
    """Compile the sources with the testbench in Icarus and return the simulator's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "reset_tb.sv"
    bench.write_text(testbench(top, cycles, feedback_start=feedback_start))
    compiled = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(compiled), str(bench)]
    command += [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=GUARD_SECONDS)
        if result.returncode != 0:
            raise spice.SimulationError(f"iverilog failed:\n{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                                timeout=GUARD_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired as timeout:
        raise spice.SimulationError(f"{timeout.cmd[0]} did not finish") from timeout
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return result.stdout


def measure(sources, top, folder, cycles=CYCLES):
    """Unknown edges of each output, summed over both clk_fb4 starts."""
    edges = RESET_CYCLES + cycles
    unknown = {name: 0 for name, _ in OUTPUTS}
    for case, start in FEEDBACK_STARTS.items():
        log = simulate(sources, top, Path(folder) / case, cycles, feedback_start=start)
        for name, count in count_unknowns(log, edges).items():
            unknown[name] += count
    return {"unknown_outputs": sum(1 for count in unknown.values() if count),
            "unknown_samples": sum(unknown.values()),
            "edges_checked": edges * len(FEEDBACK_STARTS)}, unknown


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "reset"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SimulationError("no rtl/*.sv")
    figures, unknown = measure(sources, "krivo_logic", folder)
    for name, count in unknown.items():
        if count:
            print(f"unknown at {count} edges: {name}")
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "reset")

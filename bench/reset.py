# ----------------------------------------------------------------------------
# reset.py    Icarus reset test of the controller outputs
# ----------------------------------------------------------------------------
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

OUTPUTS = ["reg_rdata", "band", "band_fast", "pump_en", "pfd_en", "preset", "vco_en", "div_rst",
           "out_en", "lock", "lol"]

# Inputs are held at known levels and the outputs sampled while reset is
# asserted, at its release and for the cycles after, through bias wait and
# into the first band trial.
BENCH = """
`timescale 1ns / 1ps
module reset_bench;
    logic       clk_ref = 1'b0, rst_n, standby = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h2;
    logic [7:0] reg_wdata = 8'h00;
    logic       ref_fast = 1'b0, fb_fast = 1'b0, vctrl_hi = 1'b0, vctrl_lo = 1'b0, fb_half = 1'b0;
    wire  [7:0] reg_rdata;
    wire  [2:0] band;
    wire        band_fast, pump_en, pfd_en, preset, vco_en, div_rst, out_en, lock, lol;
    integer     unknown [0:%(count)d];
    integer     samples;

    stillock_ctrl dut (.*);

    always #10 clk_ref = !clk_ref;

    task sample;
        begin
            samples = samples + 1;
%(checks)s
        end
    endtask

    initial begin
        for (int i = 0; i <= %(count)d; i++) unknown[i] = 0;
        samples = 0;
        rst_n = 1'b0;
        #1 sample;
        repeat (4) begin
            @(negedge clk_ref) sample;
            @(posedge clk_ref) #1 sample;
        end
        @(negedge clk_ref) rst_n = 1'b1;
        #1 sample;
        repeat (%(cycles)d) begin
            @(posedge clk_ref) #1 sample;
            @(negedge clk_ref) #1 sample;
        end
%(report)s
        $display("samples = %%0d", samples);
        $finish;
    end
endmodule
"""

CYCLES = 2600


def bench_text():
    checks = "\n".join("            if (^%s === 1'bx) unknown[%d] = unknown[%d] + 1;" % (name, i, i)
                       for i, name in enumerate(OUTPUTS))
    report = "\n".join('        $display("unknown %s = %%0d", unknown[%d]);' % (name, i)
                       for i, name in enumerate(OUTPUTS))
    return BENCH % dict(count=len(OUTPUTS) - 1, checks=checks, report=report, cycles=CYCLES)


def parse(text):
    """Count of outputs that were unknown at any sample; fails on a gap."""
    counts = {}
    samples = None
    for line in text.splitlines():
        match = re.match(r"^unknown (\w+) = (\d+)$", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
        match = re.match(r"^samples = (\d+)$", line.strip())
        if match:
            samples = int(match.group(1))
    missing = [name for name in OUTPUTS if name not in counts]
    if missing or not samples:
        raise ValueError("reset test output lacks " + (", ".join(missing) or "samples"))
    return sum(1 for name in OUTPUTS if counts[name] > 0), counts


def main(rtl=os.path.join(ROOT, "rtl")):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("reset test: Icarus is not installed")
        return 1
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="stillock_reset_"))
    os.makedirs(workdir, exist_ok=True)
    bench = os.path.join(workdir, "reset_bench.sv")
    with open(bench, "w") as handle:
        handle.write(bench_text())
    sources = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not sources:
        print("reset test: no sources in %s" % rtl)
        return 1
    image = os.path.join(workdir, "reset_bench.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "reset_bench"] + sources + [bench],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print("reset test: iverilog failed\n" + build.stdout + build.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", image], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "reset_bench.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print("reset test: vvp failed\n" + run.stdout[-2000:] + run.stderr[-2000:])
        return 1
    try:
        unknown, counts = parse(run.stdout)
    except ValueError as error:
        print("reset test: %s" % error)
        return 1
    for name in OUTPUTS:
        print("%-10s unknown in %d samples" % (name, counts[name]))
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

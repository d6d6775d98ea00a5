#!/usr/bin/env python3
"""Compile and run a wake_seq testbench in Icarus, then print its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = {
    "bench": ("tb/wake_seq_tb.sv", ["failures", "checks"]),
    "reset": ("tb/wake_seq_reset_tb.sv", ["samples", "x_outputs", "awake_outputs"]),
}


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", action="store_true",
                        help="simulate build/syn/wake_seq.v on the kit's cell models instead of the RTL")
    args = parser.parse_args()

    testbench, figures = BENCHES[args.bench]
    view = "netlist" if args.netlist else "rtl"
    folder = Path("build/seq") / f"{args.bench}_{view}"
    folder.mkdir(parents=True, exist_ok=True)

    # Sources
    if args.netlist:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            sys.exit("run_seq: PDK_ROOT is not set")
        models = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        design = ["build/syn/wake_seq.v", str(models / "sg13g2_udp.v"), str(models / "sg13g2_stdcell.v")]
    else:
        design = ["rtl/wake_seq.sv"]
    sources = [testbench] + design
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        sys.exit(f"run_seq: missing {', '.join(missing)}")

    # Compile and run
    # The kit's cell models carry specify blocks that Icarus reports as unsupported and skips.
    image = folder / "sim.vvp"
    if run(["iverilog", "-g2012", "-o", str(image)] + sources, folder / "compile.log") != 0:
        sys.exit(f"run_seq: iverilog failed, see {folder / 'compile.log'}")
    log = folder / "sim.log"
    status = run(["vvp", "-n", str(image)], log)
    text = log.read_text()
    if status != 0:
        sys.exit(f"run_seq: vvp exited with {status}, see {log}")

    # Figures
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name in figures:
        values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
        if len(values) != 1:
            sys.exit(f"run_seq: expected one '{name} = N' line in {log}, found {len(values)}")
        print(f"{name} = {values[0]}")


if __name__ == "__main__":
    main()

"""Runs the sequencer's testbench in Icarus, on the RTL or on sky130_fd_sc_hd netlists."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "kakri_seq_tb.sv"
RTL = ROOT / "rtl" / "kakri_seq.sv"
TABLE = ROOT / "rtl" / "kakri_trim.hex"
PARAMETERS = ["PRECHARGE_CYCLES", "JOIN_CYCLES", "BOOST_CYCLES", "TRIM_CYCLES"]
FIGURES = ["failures", "unknown_outputs"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]


class LogicError(Exception):
    """Raised when the testbench can't be built or run, or its result can't be read."""


def rtl_parameters(text):
    """The default of each counting parameter of kakri_seq, from its source."""
    values = {}
    for name in PARAMETERS:
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise LogicError(f"{RTL.name}: expected one integer default of {name}, found {len(found)}")
        values[name] = int(found[0])
    return values


def figures(text):
    """failures and unknown_outputs from the testbench's output, which must end with both."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise LogicError("the testbench printed no result")
    values = {}
    for name, line in zip(FIGURES, lines[-2:]):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise LogicError(f"expected '{name} = N' near the end of the testbench's output, got {line!r}")
        values[name] = int(match.group(1))
    for name in FIGURES:
        count = sum(1 for line in lines if re.match(rf"{name}\b", line))
        if count != 1:
            raise LogicError(f"the testbench printed {count} lines of {name}")
    return values


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set, so the sky130_fd_sc_hd cell models can't be found")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model}: no such file")
    return models


def build(folder, netlists):
    """Compiles the testbench; returns the run's plusargs."""
    plusargs = [f"+table={TABLE}"]
    command = ["iverilog", "-g2012", "-Wall", "-s", "kakri_seq_tb", "-o", str(folder / "kakri_seq_tb.vvp")]
    if netlists:
        for netlist in netlists:
            if not netlist.is_file():
                raise LogicError(f"{netlist}: no such file")
        # the cell models' delays are 1 ns each, far inside the 250 ns between an edge and a sample
        command += ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(TESTBENCH)]
        command += [str(model) for model in cell_models()] + [str(netlist) for netlist in netlists]
        plusargs += [f"+{name}={value}" for name, value in rtl_parameters(RTL.read_text()).items()]
    else:
        command += ["-I", str(RTL.parent), str(TESTBENCH), str(RTL)]

    log = folder / "logic_compile.log"
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog can't be started: {error}") from error
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog exited {result.returncode}:\n{(result.stdout + result.stderr).strip()}")
    return plusargs


def simulate(folder, plusargs):
    command = ["vvp", "-n", str(folder / "kakri_seq_tb.vvp")] + plusargs
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"vvp can't be started: {error}") from error
    (folder / "logic_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode}:\n{(result.stdout + result.stderr).strip()[-2000:]}")
    return result.stdout


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", action="append", type=Path, default=[],
                        help="a gate-level netlist of kakri_seq in place of the RTL (repeat for more files)")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    netlists = [path.resolve() for path in arguments.netlist]

    output = simulate(folder, build(folder, netlists))
    values = figures(output)

    # A failed check's line has no '=', so the two figures are all that signoff reads.
    for line in output.splitlines():
        if line.strip() and not any(re.match(rf"{name}\b", line.strip()) for name in FIGURES):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except LogicError as error:
        print(f"error: logic: {error}")
        sys.exit(1)

"""Wake-up of a trimmed part at one corner: trim search, then the wake deck with that code.

The deck tb/wake.sp (or, with --mismatch, tb/wake_mismatch.sp: one burst and a gain step,
for the mismatch samples) holds the trim pins at the middle entry; here they are set to
the entry that the trim search picks at 27 C and 3.3 V for this corner's process."""

import os
import re
import sys
from pathlib import Path

import measure
import trim
import trim_table
import wake_post

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["out", "vin", "boost", "run", "ready"]


def wake_deck(header, netlist, entry, deck="wake.sp"):
    text = (ROOT / "tb" / deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include ip/kakri_analog.spice", f".include {ROOT / 'ip' / 'kakri_analog.spice'}")
    body = re.sub(r"\$ROOT\b", str(ROOT), body)
    for bit in range(4):
        level = "{vddl}" if (entry >> bit) & 1 else "0"
        body, count = re.subn(rf"(?m)^vtrim{bit} trim{bit} 0 .*$", f"vtrim{bit} trim{bit} 0 {level}", body)
        if count != 1:
            raise measure.MeasureError(f"tb/{deck} has no single source on trim{bit}")
    return f"{title} (trim entry {entry})\n.include {header}\n.include {netlist}\n{body}"


def main():
    mismatch = sys.argv[1:] == ["--mismatch"]
    if sys.argv[1:] and not mismatch:
        raise measure.MeasureError(f"unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    logic_high = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    table = trim_table.read()

    entry, found = trim.search(folder, header, netlist, table)
    print(f"trim = {entry}")
    print(f"code = {table[entry]}")

    trim.simulate(folder, "wake", wake_deck(header, netlist, entry, "wake_mismatch.sp" if mismatch else "wake.sp"))
    columns = measure.read_columns(folder / "wake_wave.txt", NAMES)
    figures = wake_post.one_burst_figures if mismatch else wake_post.figures
    for name, value in figures(columns, logic_high).items():
        if value == float("inf"):
            print(f"{name}: not measured, the output is still outside the band at the end of its burst")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, trim_table.TableError) as error:
        print(f"error: wake: {error}")
        sys.exit(1)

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


# With --edge, each burst steps vin by 0.5 V to an end of the input range: up to 2.05 V at the
# first rise of en and down to 1.25 V at the second, with vin moved to 1.75 V while en is low.
# The bursts last 450 us, so that a residue decaying at the normal speed is gone from the
# settled level (wake_post.EDGE_BURSTS).
EDGE_LINES = {
    "vsig": "vsig sig 0 pwl(0 1.55 10u 1.55 10.002u 2.05 470u 2.05 470.002u 1.75 500u 1.75 500.002u 1.25)",
    "ven": "ven en 0 pwl(0 0 10u 0 10.002u {vddl} 460u {vddl} 460.002u 0 500u 0 500.002u {vddl})",
    "tran": "tran 0.1u 950u 0 0.25u",
}


def wake_deck(header, netlist, entry, deck="wake.sp", edge=False):
    text = (ROOT / "tb" / deck).read_text()
    title, body = text.split("\n", 1)
    if edge:
        for start, line in EDGE_LINES.items():
            body, count = re.subn(rf"(?m)^{start} .*$", lambda match: line, body)
            if count != 1:
                raise measure.MeasureError(f"tb/{deck} has no single {start} line")
        title += ", steps to the ends of the input range"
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
    edge = sys.argv[1:] == ["--edge"]
    if sys.argv[1:] and not (mismatch or edge):
        raise measure.MeasureError(f"unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    logic_high = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    table = trim_table.read()

    entry, found = trim.search(folder, header, netlist, table)
    print(f"trim = {entry}")
    print(f"code = {table[entry]}")

    trim.simulate(folder, "wake", wake_deck(header, netlist, entry, "wake_mismatch.sp" if mismatch else "wake.sp", edge))
    columns = measure.read_columns(folder / "wake_wave.txt", NAMES)
    if mismatch:
        results = wake_post.one_burst_figures(columns, logic_high)
    else:
        results = wake_post.figures(columns, logic_high, wake_post.EDGE_BURSTS if edge else wake_post.BURSTS)
    for name, value in results.items():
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

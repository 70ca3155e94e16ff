"""Wake-up of a trimmed part at one corner: trim search, then the wake deck with that code.

The deck tb/wake.sp holds the trim pins at the middle entry; here they are set to
the entry that the trim search picks at 27 C and 3.3 V for this corner's process.
With --burst only the first burst and its gain step are simulated, which is all
that the mismatch samples need.
"""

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


def wake_deck(header, netlist, entry, first_burst_only):
    text = (ROOT / "tb" / "wake.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include ip/kakri_analog.spice", f".include {ROOT / 'ip' / 'kakri_analog.spice'}")
    body = re.sub(r"\$ROOT\b", str(ROOT), body)
    for bit in range(4):
        level = "{vddl}" if (entry >> bit) & 1 else "0"
        body, count = re.subn(rf"(?m)^vtrim{bit} trim{bit} 0 .*$", f"vtrim{bit} trim{bit} 0 {level}", body)
        if count != 1:
            raise measure.MeasureError(f"tb/wake.sp has no single source on trim{bit}")
    if first_burst_only:
        body, count = re.subn(r"(?m)^tran (\S+) 990u ", rf"tran \g<1> {wake_post.FIRST_BURST_END * 1e6:g}u ", body)
        if count != 1:
            raise measure.MeasureError("tb/wake.sp has no single tran line to 990 us")
        title += ", first burst only"
    return f"{title} (trim entry {entry})\n.include {header}\n.include {netlist}\n{body}"


def main(first_burst_only):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    logic_high = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    table = trim_table.read()

    entry, found = trim.search(folder, header, netlist, table)
    print(f"trim = {entry}")
    print(f"code = {table[entry]}")

    trim.simulate(folder, "wake", wake_deck(header, netlist, entry, first_burst_only))
    columns = measure.read_columns(folder / "wake_wave.txt", NAMES)
    bursts = wake_post.BURSTS[:1] if first_burst_only else wake_post.BURSTS
    for name, value in wake_post.figures(columns, logic_high, bursts).items():
        if value == float("inf"):
            print(f"{name}: not measured, the output is still outside the band at the end of its burst")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(first_burst_only="--burst" in sys.argv[1:]))
    except (measure.MeasureError, trim_table.TableError) as error:
        print(f"error: wake: {error}")
        sys.exit(1)

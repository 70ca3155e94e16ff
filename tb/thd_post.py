"""THD of the thd bench's record: the last two cycles of the 1 kHz tone."""

import os
import sys
from pathlib import Path

import measure


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = measure.read_columns(folder / "thd_wave.txt", ["out", "vin"])
        thd = measure.thd_db(columns["scale"], columns["out"], 1000.0, 2)
        source = measure.thd_db(columns["scale"], columns["vin"], 1000.0, 2)
    except measure.MeasureError as error:
        print(f"error: thd: {error}")
        return 1
    print(f"thd_db = {thd:.3f}")
    print(f"thd_input_db = {source:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

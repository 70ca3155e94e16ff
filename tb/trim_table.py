"""The trim table that kakri_seq loads: trim[3:0] to the 6-bit DAC code."""

import re
from pathlib import Path

TABLE = Path(__file__).resolve().parents[1] / "rtl" / "kakri_trim.hex"
MIDDLE = 8


class TableError(Exception):
    """Raised when the table file can't be read as 16 codes of 6 bits."""


def read(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{1,2}", text):
            raise TableError(f"{path}:{number}: not a hex code: {line!r}")
        codes.append(int(text, 16))
    if len(codes) != 16 or max(codes) > 63:
        raise TableError(f"{path}: expected 16 codes of 0 to 63, got {codes}")
    return codes


def bits(code):
    """dac0 (LSB) to dac5."""
    return [(code >> bit) & 1 for bit in range(6)]

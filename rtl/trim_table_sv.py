"""Types out rtl/kakri_trim_table.svh from rtl/kakri_trim.hex."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import trim_table  # noqa: E402

TARGET = Path(__file__).resolve().parent / "kakri_trim_table.svh"


def text(codes):
    lines = ["// Typed out by rtl/trim_table_sv.py from rtl/kakri_trim.hex: edit the table and rerun it.",
             "function automatic logic [5:0] trim_code(input logic [3:0] trim);",
             "    case (trim)"]
    lines += [f"        4'd{entry}: trim_code = 6'd{code};" for entry, code in enumerate(codes)]
    lines += ["        default: trim_code = 6'd0;", "    endcase", "endfunction", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    TARGET.write_text(text(trim_table.read()))

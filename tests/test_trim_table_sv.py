import importlib.util
from pathlib import Path

import trim_table

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("trim_table_sv", ROOT / "rtl" / "trim_table_sv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_include_matches_the_table():
    assert (ROOT / "rtl" / "kakri_trim_table.svh").read_text() == generator().text(trim_table.read())


def test_include_holds_every_entry():
    text = generator().text(list(range(0, 64, 4)))
    for entry in range(16):
        assert f"4'd{entry}: trim_code = 6'd{entry * 4};" in text

from pathlib import Path

import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_of_a_failing_run():
    text = (CASES / "logic_run_fault.txt").read_text()
    assert logic.figures(text) == {"failures": 2, "unknown_outputs": 5}


def test_figures_of_a_run_cut_short():
    with pytest.raises(logic.LogicError):
        logic.figures((CASES / "logic_run_cut.txt").read_text())


@pytest.mark.parametrize("ending", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\nfailures = 0\n",
    "failures = 0\nunknown_outputs = -1\n",
    "failures = 0.5\nunknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\nFAIL power-up: late line\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_figures_garbled(ending):
    text = "FAIL trim entry 3: TRIM count, end of boost to ready, at 1210.750 us: expected 72 clocks, got 73 clocks\n"
    with pytest.raises(logic.LogicError):
        logic.figures(text + ending)


def test_rtl_parameters():
    text = """module kakri_seq #(
    parameter int PRECHARGE_CYCLES = 3,
    parameter int JOIN_CYCLES = 17,
    parameter int BOOST_CYCLES = 200,
    parameter int TRIM_CYCLES = 9
) ("""
    assert logic.rtl_parameters(text) == {"PRECHARGE_CYCLES": 3, "JOIN_CYCLES": 17, "BOOST_CYCLES": 200,
                                          "TRIM_CYCLES": 9}
    with pytest.raises(logic.LogicError):
        logic.rtl_parameters(text.replace("    parameter int JOIN_CYCLES = 17,\n", ""))


def test_missing_netlist(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.build(tmp_path, [tmp_path / "absent.v"])


def test_missing_cell_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.cell_models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(logic.LogicError):
        logic.cell_models()

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("logic", Path(__file__).parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_case_result_known_answer():
    assert logic.case_result((CASES / "logic_case.txt").read_text(), "heavy_step") == (57, 2)


def test_case_result_wants_its_own_name():
    with pytest.raises(logic.LogicError):
        logic.case_result((CASES / "logic_case.txt").read_text(), "watchdog")


def test_case_result_garbled_fails():
    with pytest.raises(logic.LogicError):
        logic.case_result((CASES / "logic_case_garbled.txt").read_text(), "heavy_step")


def test_case_result_cut_short_fails():
    with pytest.raises(logic.LogicError):
        logic.case_result((CASES / "logic_case_cut.txt").read_text(), "heavy_step")


def test_case_result_repeated_line_fails():
    text = (CASES / "logic_case.txt").read_text()
    with pytest.raises(logic.LogicError):
        logic.case_result(text + "case heavy_step failures = 0\n", "heavy_step")


def test_reset_result_known_answer():
    assert logic.reset_result((CASES / "logic_reset.txt").read_text()) == 3


def test_reset_result_refuses_a_test_that_stayed_in_ring():
    with pytest.raises(logic.LogicError):
        logic.reset_result((CASES / "logic_reset_ring_only.txt").read_text())


def test_reset_result_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_result((CASES / "logic_case.txt").read_text())

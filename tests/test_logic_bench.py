import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "logic_bench.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

CASES = """PASS lost_updates_n12: 1506 decisions, 0 integrator mismatches
FAIL div_range: error not set after 11;
PASS dco_frozen: 441 decisions ignored
END cases 3 failures 1
/work/main/tb/logic_tb.sv:611: $finish called at 212370000 (1ps)
"""

RESET = """samples 361
unknown output bit 24
reset_unknown = 15
END reset
"""


def test_cases_known_answer():
    assert logic_bench.parse_cases(CASES) == (3, 1)


def test_failure_order_does_not_matter():
    lines = CASES.splitlines()
    swapped = "\n".join([lines[1], lines[0], lines[2], lines[3]])
    assert logic_bench.parse_cases(swapped) == (3, 1)


@pytest.mark.parametrize("text", [
    "",
    CASES.replace("END cases 3 failures 1\n", ""),
    CASES.replace("failures 1", "failures 0"),
    CASES.replace("END cases 3", "END cases 4"),
    "END cases 0 failures 0\n",
    CASES + "END cases 3 failures 1\n",
    CASES.replace("FAIL div_range:", "FAIL div range"),
])
def test_cases_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_cases(text)


def test_reset_known_answer():
    assert logic_bench.parse_reset(RESET) == 15
    assert logic_bench.parse_reset(RESET.replace("= 15", "= 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    RESET.replace("END reset\n", ""),
    RESET.replace("= 15", "= x"),
    RESET + "reset_unknown = 0\n",
])
def test_reset_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


RTL = Path(__file__).resolve().parents[1] / "rtl" / "annlock_logic.sv"
TABLE_ROW = re.compile(r"band <= 8'd(\d+)\)\s+kp_eighths = 3'd(\d);")
TABLE_LAST = re.compile(r"else\s+kp_eighths = 3'd(\d);")


def kp8_in_rtl(band):
    text = RTL.read_text()
    rows = [(int(top), int(kp8)) for top, kp8 in TABLE_ROW.findall(text)]
    last = TABLE_LAST.findall(text)
    assert len(rows) == 5 and len(last) == 1
    for top, kp8 in rows:
        if band <= top:
            return kp8
    return int(last[0])


@pytest.mark.parametrize("band, kp8", [
    (0, 2), (31, 2), (32, 3), (55, 3), (56, 4), (89, 4),
    (90, 5), (119, 5), (120, 6), (169, 6), (170, 7), (255, 7),
])
def test_kp8_table_in_rtl(band, kp8):
    assert kp8_in_rtl(band) == kp8

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import reset_test

CASES = ROOT / "tests" / "cases"

CLEAN = """reset_test begin
check reset_static bits=20 unknown=0
check reset_clocks bits=20 unknown=0
check released bits=20 unknown=0
reset_test end
"""


def test_logic_has_no_unknown_output(tmp_path):
    assert reset_test.run(tmp_path) == 0


def test_unreset_flop_is_counted(tmp_path):
    found = []
    n = reset_test.run(tmp_path, [CASES / "reset_unreset_flop.sv"], report=found.append)
    assert n == 1
    assert found == [f"unknown {p} cal_fail[0]" for p in reset_test.PHASES]


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError, match="missing source"):
        reset_test.run(tmp_path, [CASES / "no_such_module.sv"])


def test_garbled_source_fails(tmp_path):
    bad = tmp_path / "garbled.sv"
    text = (CASES / "reset_unreset_flop.sv").read_text()
    bad.write_text(text.replace("endmodule", ""))
    with pytest.raises(reset_test.ResetTestError, match="compile failed"):
        reset_test.run(tmp_path / "work", [bad])


def test_parse_counts_distinct_bits():
    text = CLEAN.replace(
        "check reset_static bits=20 unknown=0",
        "unknown reset_static band[2] = x\nunknown reset_static reg_rdata[0] = z\n"
        "check reset_static bits=20 unknown=2").replace(
        "check released bits=20 unknown=0",
        "unknown released band[2] = x\ncheck released bits=20 unknown=1")
    phases = reset_test.parse(text)
    assert phases["reset_static"] == [("band", 2), ("reg_rdata", 0)]
    assert phases["reset_clocks"] == []
    assert reset_test.count_unknown(phases) == 2


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("reset_test end\n", ""),
    CLEAN.replace("check reset_clocks bits=20 unknown=0\n", ""),
    CLEAN.replace("released bits=20 unknown=0", "released bits=20 unknown=1"),
    CLEAN.replace("released bits=20", "released bits=19"),
    CLEAN.replace("unknown=0\nreset_test end", "unknown=0\nERROR: vvp\nreset_test end"),
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse(text)

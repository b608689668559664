# Pin model check tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import check_pin_model  # noqa: E402
from check_pin_model import PinModelError, decode, expected_rows, parse_result  # noqa: E402

PASSED = "lna_macro_tb: supply 10 done, 144 rows\nRESULT PASS checked=144 skipped=192 differ=0 garbled=0\n"


def test_decode_specified_modes():
    assert decode("110110") == ("hg_fp", 1, 4, 8)
    assert decode("110000") == ("mg_mp", 1, 3, 6)
    assert decode("011110") == ("mg_mp", 1, 3, 6)
    assert decode("100100") == ("lg_fp", 1, 4, 4)
    assert decode("000100") == ("lg_mp", 1, 3, 4)
    assert decode("011011") == ("lg_lp", 1, 2, 4)


def test_decode_fine_modes_in_both_orders():
    assert decode("111110") == ("fp35", 1, 4, 7)
    assert decode("110111") == ("fp35", 1, 4, 7)
    assert decode("111100") == ("fp25", 1, 4, 5)
    assert decode("100111") == ("fp25", 1, 4, 5)
    assert decode("111111") == ("fp30", 1, 4, 6)


def test_decode_unused_codes_in_both_orders():
    # Full power with one whole branch out steers 3 units, as FP30 does
    assert decode("110100") == ("none", 0, 4, 6)
    assert decode("100110") == ("none", 0, 4, 6)


def test_open_fine_pin_reads_low():
    assert decode("11z11z") == decode("110110")
    assert decode("11z100") == decode("110100")
    with pytest.raises(ValueError):
        decode("z10110")


def test_table_covers_every_code():
    rows = expected_rows()
    powered = [row for row in rows if row[0] == "10"]
    assert len(powered) == 144
    assert {row[1] for row in powered if "z" not in row[1]} == set(check_pin_model.modes.CODES)
    unused = {row[1].replace("z", "0") for row in powered if row[3] == 0}
    assert unused == set(check_pin_model.modes.UNUSED)
    assert len(rows) == 144 + 3 * 64
    assert all(row[2:] == ("none", 0, 0, 0) for row in rows if row[0] != "10")


def test_parse_pass():
    assert parse_result(PASSED, 144, 192) == 144


def test_parse_fail_line():
    text = "MISMATCH supply 10 code 110110: mode fp35\nRESULT FAIL checked=144 skipped=192 differ=1 garbled=0\n"
    with pytest.raises(PinModelError, match="1 rows differ"):
        parse_result(text, 144, 192)


def test_parse_mismatch_under_pass_line():
    text = "MISMATCH supply 10 code 110110: mode fp35\n" + PASSED
    with pytest.raises(PinModelError, match="1 MISMATCH"):
        parse_result(text, 144, 192)


def test_parse_missing_line():
    with pytest.raises(PinModelError, match="no RESULT"):
        parse_result("lna_macro_tb: supply 10 done, 144 rows\n", 144, 192)
    with pytest.raises(PinModelError, match="no RESULT"):
        parse_result("", 144, 192)


def test_parse_garbled_line():
    with pytest.raises(PinModelError, match="cannot be read"):
        parse_result("RESULT PASS checked=14x skipped=0\n", 144, 192)


def test_parse_two_lines():
    with pytest.raises(PinModelError, match="2 RESULT"):
        parse_result(PASSED + PASSED, 144, 192)


def test_parse_short_count():
    text = "RESULT PASS checked=64 skipped=192 differ=0 garbled=0\n"
    with pytest.raises(PinModelError, match="checked 64"):
        parse_result(text, 144, 192)
    with pytest.raises(PinModelError, match="skipped 0"):
        parse_result("RESULT PASS checked=144 skipped=0 differ=0 garbled=0\n", 144, 192)

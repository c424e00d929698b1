import pytest

from hubmatch import tcam


# KNOWN ANSWERS
def test_exact_match_and_single_miss():
    stored = "1100101011110000"
    assert tcam.matches(stored, stored)
    assert not tcam.matches("1100101011110001", stored)
    assert not tcam.matches("0100101011110000", stored)


def test_bit_order_is_most_significant_first():
    assert tcam.key_lines("1" + "x" * 15)[15] == (1, 0)
    assert tcam.key_lines("1" + "x" * 15)[0] == (0, 0)


def test_masks_and_dont_cares():
    assert tcam.matches("x" * 16, "n" * 16)
    assert not tcam.matches("0" + "x" * 15, "n" * 16)
    assert tcam.matches("x100110011001100", "n100110011001100")
    assert tcam.matches("0" * 16, "x" * 16) and tcam.matches("1" * 16, "x" * 16)


def test_both_search_lines_match_only_dont_care():
    assert tcam.matches("*" + "x" * 15, "x" * 16)
    assert not tcam.matches("*" + "x" * 15, "1" * 16)
    assert not tcam.matches("*" + "x" * 15, "0" * 16)


def test_priority_in_both_orders():
    assert tcam.encode([0] * 3 + [1] + [0] * 11 + [1]) == (1, 3)
    assert tcam.encode([1] + [0] * 14 + [1]) == (1, 0)
    assert tcam.encode([0] * 15 + [1]) == (1, 15)
    assert tcam.encode([0] * 16) == (0, 0)


# GARBLED PATTERNS
@pytest.mark.parametrize("pattern", ["110", "1" * 17, "2" * 16, ""])
def test_bad_patterns_fail(pattern):
    with pytest.raises(ValueError):
        tcam.key_lines(pattern)
    with pytest.raises(ValueError):
        tcam.stored_lines(pattern)

"""Tests of the output codes' taps and levels."""

import pytest

from snel import codes


def test_code_ends_and_default():
    assert codes.level(0) == pytest.approx(1.2)
    assert codes.level(3) == pytest.approx(1.5)
    assert codes.level(4) == pytest.approx(0.9)


def test_levels_rise_with_the_code_in_each_half():
    assert [codes.tap(code) for code in range(8)] == [15, 14, 13, 12, 20, 18, 17, 16]
    assert sorted(range(8), key=codes.level) == [4, 5, 6, 7, 0, 1, 2, 3]


@pytest.mark.parametrize("code", [-1, 8, 2.5])
def test_no_such_code(code):
    with pytest.raises(ValueError):
        codes.tap(code)

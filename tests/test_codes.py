"""Tests of ebbquad/codes.py's peaking code: its bits and its range."""

import pytest

from ebbquad import codes


def test_peaking_bits_are_binary_with_pk0_the_lsb():
    assert codes.PEAKING_CODES == 4 and codes.PEAKING_RESET == 1
    assert [codes.peaking_bits(k) for k in range(4)] == [(0, 0), (1, 0), (0, 1), (1, 1)]
    assert codes.peaking_bits(codes.PEAKING_RESET) == (1, 0)


@pytest.mark.parametrize("code", [-1, 4, 1.0, True, "1", None])
def test_peaking_codes_out_of_range_are_refused(code):
    with pytest.raises(ValueError, match="peaking code"):
        codes.peaking_bits(code)

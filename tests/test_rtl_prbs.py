"""The checker's load rule (ebb_pkg::msb_mask in rtl/ebb_pkg.sv) derived again from the
PRBS7 recurrence: the state after a word as the xor of the MSBs of its symbols 1..7."""

import pathlib
import re

import numpy as np
import pytest

from ebbquad import stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]


def gf2_solve_masks():
    """masks[k]: the MSBs (bit j-1: symbol j) whose xor is state bit s_k after the word."""
    # each bit as a 7-bit vector over the state before the word, s6 (oldest) .. s0
    seq = [1 << (6 - k) for k in range(7)]          # b[-7] .. b[-1] = s6 .. s0
    for _ in range(16):
        seq.append(seq[-7] ^ seq[-6])
    b = seq[7:]
    vec = lambda v: np.array([(v >> (6 - c)) & 1 for c in range(7)])
    a = np.array([vec(b[2 * j]) for j in range(1, 8)])      # MSB of symbol j is t[2j]
    # GF(2) inverse of a
    m, inv = a.copy() % 2, np.eye(7, dtype=int)
    for c in range(7):
        r = next(i for i in range(c, 7) if m[i, c])
        m[[c, r]], inv[[c, r]] = m[[r, c]], inv[[r, c]]
        for i in range(7):
            if i != c and m[i, c]:
                m[i] ^= m[c]
                inv[i] ^= inv[c]
    masks = {}
    for k in range(7):                      # s_k after the word is t[15 - k]
        row = (vec(b[15 - k]) @ inv) % 2    # coefficients over the MSBs of symbols 1..7
        masks[k] = sum(int(row[j]) << j for j in range(7))
    return masks


def rtl_masks():
    text = (ROOT / "rtl" / "ebb_pkg.sv").read_text()
    body = text[text.index("function automatic logic [6:0] msb_mask"):]
    body = body[:body.index("endfunction")]
    found = {}
    for m in re.finditer(r"^\s*(\d|default):\s*mask = 7'b([01]{7});", body, re.M):
        found[0 if m.group(1) == "default" else int(m.group(1))] = int(m.group(2), 2)
    if sorted(found) != list(range(7)):
        raise ValueError(f"msb_mask gives states {sorted(found)}, not 0..6")
    return found


def test_rtl_masks_equal_the_derivation():
    assert rtl_masks() == gf2_solve_masks()


def test_masks_rebuild_the_state_from_msbs_of_the_reference():
    masks = gf2_solve_masks()
    bits = stimulus.prbs7(16 * 40)
    for w in range(1, 39):
        word = bits[16 * w:16 * w + 16]
        msb = [int(word[2 * j]) for j in range(1, 8)]
        state = 0
        for k in range(7):
            bit = 0
            for j in range(7):
                if (masks[k] >> j) & 1:
                    bit ^= msb[j]
            state |= bit << k
        # the state after the word predicts the next word
        assert np.array_equal(stimulus.prbs7(16, state), bits[16 * w + 16:16 * w + 32])


def test_a_wrong_mask_is_caught():
    masks = gf2_solve_masks()
    masks[3] ^= 1
    assert masks != rtl_masks()

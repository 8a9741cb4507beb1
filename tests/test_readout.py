"""Reading words on dvalid from a wrdata table."""

import pytest

import readout

VDD = 1.2


def table(tmp_path, words, bad_bit=None, columns=12, lines=None):
    """A table with one 20 ns dvalid pulse a microsecond for each word."""
    rows = []
    for n, word in enumerate(words):
        t0 = n * 1e-6
        bits = [VDD * ((word >> (9 - k)) & 1) for k in range(10)]
        if bad_bit is not None and n == len(words) - 1:
            bits[bad_bit] = VDD / 2
        for t, dv in ((t0, 0), (t0 + 10e-9, 0), (t0 + 11e-9, VDD), (t0 + 30e-9, VDD), (t0 + 31e-9, 0)):
            rows.append([t, dv, *bits][:columns])
    path = tmp_path / "out.txt"
    path.write_text(lines if lines is not None else "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_words_in_order(tmp_path):
    words = [3, 1023, 512, 511, 0, 640]
    rows = readout.read_table(table(tmp_path, words), 12)
    got = readout.words(rows, VDD)
    assert [w for _, w in got] == words
    assert got[1][0] == pytest.approx(1e-6 + 20.5e-9, abs=1e-9)


def test_msb_is_first_column(tmp_path):
    rows = readout.read_table(table(tmp_path, [0b1000000001]), 12)
    assert readout.words(rows, VDD)[0][1] == 513


def test_undecided_bit_fails(tmp_path):
    rows = readout.read_table(table(tmp_path, [5, 6], bad_bit=4), 12)
    with pytest.raises(ValueError, match="neither 0 nor 1"):
        readout.words(rows, VDD)


def test_truncated_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        readout.read_table(table(tmp_path, [5, 6], columns=9), 12)
    with pytest.raises(ValueError, match="not a number"):
        readout.read_table(table(tmp_path, [], lines="0 1 2 3 4 5 6 7 8 9 10 x\n1 1 1 1 1 1 1 1 1 1 1 1\n"), 12)
    with pytest.raises(ValueError, match="no transient"):
        readout.read_table(table(tmp_path, [], lines=""), 12)
    with pytest.raises(ValueError, match="backwards"):
        readout.read_table(table(tmp_path, [], lines="2 0 0 0 0 0 0 0 0 0 0 0\n1 0 0 0 0 0 0 0 0 0 0 0\n"), 12)

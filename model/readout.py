"""Reading the ADC's digital outputs from a transient's table.

The bench writes, with ngspice's `wrdata`, a table whose columns are time and
the node voltages of `dvalid` and `dout[9]` .. `dout[0]` (one scale: `set
wr_singlescale`). A word is read at the middle of each `dvalid` pulse: the
pulse's two crossings of vdd/2 are found, and each bit must then lie within
10 % of vdd of a rail, else the word is unknown and reading fails.
"""

import math


def read_table(path, columns):
    """Rows of floats from a wrdata file with `columns` columns (time first)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise ValueError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
            if not all(map(math.isfinite, row)):
                raise ValueError(f"{path}:{number}: a value is not finite")
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, no transient")
    times = [row[0] for row in rows]
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return rows


def _value_at(rows, column, time):
    for a, b in zip(rows, rows[1:]):
        if a[0] <= time <= b[0]:
            if b[0] == a[0]:
                return b[column]
            share = (time - a[0]) / (b[0] - a[0])
            return a[column] + share * (b[column] - a[column])
    raise ValueError(f"time {time:g} s is outside the table")


def pulses(rows, column, level):
    """(rise, fall) times of every pulse of a column above `level`."""
    found, rise = [], None
    for a, b in zip(rows, rows[1:]):
        va, vb = a[column], b[column]
        if (va < level) != (vb < level):
            t = a[0] + (level - va) * (b[0] - a[0]) / (vb - va)
            if vb >= level:
                rise = t
            elif rise is not None:
                found.append((rise, t))
                rise = None
    return found


def words(rows, vdd, dvalid=1, first_bit=2, bits=10):
    """The words on the bus (MSB in column first_bit) at the middle of each dvalid pulse."""
    out = []
    for rise, fall in pulses(rows, dvalid, vdd / 2):
        middle = (rise + fall) / 2
        word = 0
        for k in range(bits):
            v = _value_at(rows, first_bit + k, middle)
            if v > 0.9 * vdd:
                bit = 1
            elif v < 0.1 * vdd:
                bit = 0
            else:
                raise ValueError(f"bit {bits - 1 - k} reads {v:.3f} V at {middle * 1e6:.3f} us: neither 0 nor 1")
            word = 2 * word + bit
        out.append((middle, word))
    return out

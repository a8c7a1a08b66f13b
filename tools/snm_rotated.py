#!/usr/bin/env python3
# Rotated-axes SRAM noise margin

import sys

import numpy

ROOT_HALF = numpy.sqrt(0.5)
ZERO_VOLTS = 1e-9


def load_curve(name, values_in, values_out):
    # check shape and values
    try:
        vin = numpy.asarray(values_in, dtype=float)
        vout = numpy.asarray(values_out, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"SNM_INPUT {name} curve holds a non-numeric value") from None
    if vin.ndim != 1 or vout.ndim != 1:
        raise ValueError(f"SNM_INPUT {name} curve is not a flat list of values")
    if len(vin) != len(vout):
        raise ValueError(f"SNM_INPUT {name} curve has {len(vin)} inputs but {len(vout)} outputs")
    if len(vin) < 3:
        raise ValueError(f"SNM_INPUT {name} curve has {len(vin)} points, at least 3 are needed")
    if not (numpy.all(numpy.isfinite(vin)) and numpy.all(numpy.isfinite(vout))):
        raise ValueError(f"SNM_INPUT {name} curve holds a NaN or infinite value")
    if numpy.any(numpy.diff(vin) <= 0):
        raise ValueError(f"SNM_INPUT {name} curve input is not strictly increasing")
    return vin, vout


def rotate(x, y, name):
    # turn the plane by 45 degrees
    u = (y - x) * ROOT_HALF
    w = (x + y) * ROOT_HALF

    # order by u for interpolation
    step = numpy.diff(u)
    if numpy.all(step < 0):
        return u[::-1], w[::-1]
    if numpy.all(step > 0):
        return u, w
    raise ValueError(f"SNM_INPUT {name} curve rises with a slope of 1 or more, so it is not an inverter")


def snm(bit_in, bit_out, bar_in, bar_out, vdd):
    """Return the upper lobe, lower lobe and cell SNM in mV.

    The rotated-axes method follows Seevinck, List and Lohstroh,
    "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC, 1987.
    """
    if not (numpy.isfinite(vdd) and vdd > 0):
        raise ValueError(f"SNM_INPUT supply {vdd} is not a positive number")
    bit_in, bit_out = load_curve("bit", bit_in, bit_out)
    bar_in, bar_out = load_curve("bar", bar_in, bar_out)
    for name, vin in (("bit", bit_in), ("bar", bar_in)):
        if abs(vin[0]) > 0.01 * vdd or abs(vin[-1] - vdd) > 0.01 * vdd:
            raise ValueError(f"SNM_INPUT {name} curve sweeps from {vin[0]} V to {vin[-1]} V, not from 0 to {vdd} V")

    # Clamp outputs to the rails, so that a stable point which overshoots
    # VDD by microvolts still lies on the edge of the swept square.
    bit_out = numpy.clip(bit_out, 0.0, vdd)
    bar_out = numpy.clip(bar_out, 0.0, vdd)

    # rotate both curves, the bar one transposed
    bit_u, bit_w = rotate(bit_in, bit_out, "bit")
    bar_u, bar_w = rotate(bar_out, bar_in, "bar")

    # sample both curves on the shared u range
    low = max(bit_u[0], bar_u[0])
    high = min(bit_u[-1], bar_u[-1])
    if high < low:
        raise ValueError("SNM_CROSSINGS 0 (the curves share no range)")
    u = numpy.concatenate((bit_u, bar_u, [low, high]))
    u = numpy.unique(u[(u >= low) & (u <= high)])
    gap = numpy.interp(u, bit_u, bit_w) - numpy.interp(u, bar_u, bar_w)

    before, after = crossings(gap)

    # measure each lobe between its crossings
    lower = numpy.max(numpy.abs(gap[after[0]:before[1] + 1]))
    upper = numpy.max(numpy.abs(gap[after[1]:before[2] + 1]))
    upper = float(upper * ROOT_HALF * 1000)
    lower = float(lower * ROOT_HALF * 1000)
    return {"upper": upper, "lower": lower, "snm": min(upper, lower)}


def crossings(gap):
    # find sign changes and end touches
    sign = numpy.sign(gap)
    sign[numpy.abs(gap) < ZERO_VOLTS] = 0
    nonzero = numpy.flatnonzero(sign)
    if len(nonzero) == 0:
        raise ValueError("SNM_CROSSINGS 1 (the curves coincide)")
    change = numpy.flatnonzero(sign[nonzero[1:]] != sign[nonzero[:-1]])
    before = nonzero[change]
    after = nonzero[change + 1]

    # A zero run at an end of the shared range is a crossing, because the
    # curves meet there at a common end point (a rail corner).
    if nonzero[0] > 0:
        before = numpy.concatenate(([-1], before))
        after = numpy.concatenate(([nonzero[0]], after))
    if nonzero[-1] < len(gap) - 1:
        before = numpy.concatenate((before, [nonzero[-1]]))
        after = numpy.concatenate((after, [len(gap)]))
    if len(after) != 3:
        raise ValueError(f"SNM_CROSSINGS {len(after)}")
    return before, after


def read_table(path):
    # read the file
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"SNM_INPUT cannot read {path}: {error}") from None

    # skip a header of vector names
    rows = list(enumerate(lines, start=1))
    if rows and not any(is_number(field) for field in rows[0][1].split()):
        rows = rows[1:]

    # parse three numbers per row
    vin = []
    vout = []
    for number, line in rows:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"SNM_INPUT {path} line {number}: {len(fields)} columns, expected 3")
        try:
            _, value_in, value_out = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"SNM_INPUT {path} line {number}: not a number in '{line.strip()}'") from None
        vin.append(value_in)
        vout.append(value_out)
    return vin, vout


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(arguments):
    if len(arguments) != 3:
        print("usage: snm_rotated.py BIT_FILE BAR_FILE VDD", file=sys.stderr)
        return 1
    try:
        vdd = float(arguments[2])
    except ValueError:
        print(f"SNM_INPUT supply '{arguments[2]}' is not a number", file=sys.stderr)
        return 1
    try:
        bit_in, bit_out = read_table(arguments[0])
        bar_in, bar_out = read_table(arguments[1])
        result = snm(bit_in, bit_out, bar_in, bar_out, vdd)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    for key in ("upper", "lower", "snm"):
        print(f"{key} = {result[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

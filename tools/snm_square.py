#!/usr/bin/env python3
"""Largest nested square in each lobe of a butterfly, by brute force.

Reads the VTC table that benches/snm.sp writes (columns v-sweep n1a n2a n1b
n2b): curve A gives N2 against N1, curve B gives N1 against N2. Prints
lobe0_mv, lobe1_mv and snm_mv, and exits 1 when the table can't be used.
"""

import sys

import numpy as np

# N1 and N2 may stand a little off the supply where a node is held by the
# other curve's source, and numerical noise makes flat parts wobble.
WOBBLE = 1e-3
GRID = 800
HALVINGS = 30


class VtcError(Exception):
    pass


def read_vtc(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise VtcError(f"{path}: {error.strerror}")
    if not lines:
        raise VtcError(f"{path}: empty")
    header = lines[0]
    wanted = ["n1a", "n2a", "n1b", "n2b"]
    if any(name not in header for name in wanted):
        raise VtcError(f"{path}: header {' '.join(header)} lacks {' '.join(wanted)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise VtcError(f"{path}:{number}: {len(fields)} fields, {len(header)} in the header")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise VtcError(f"{path}:{number}: not a number: {' '.join(fields)}")
    if len(rows) < 10:
        raise VtcError(f"{path}: {len(rows)} points, too few for a butterfly")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise VtcError(f"{path}: a value is not finite")
    column = {name: table[:, header.index(name)] for name in wanted}
    return (column["n1a"], column["n2a"]), (column["n1b"], column["n2b"])


def as_function(inputs, outputs, name):
    """A falling VTC as an interpolating function of its input."""
    order = np.argsort(inputs, kind="stable")
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(outputs) > WOBBLE):
        raise VtcError(f"curve {name} rises by more than {WOBBLE * 1e3:g} mV, so it is no inverter VTC")
    return lambda values: np.interp(values, inputs, outputs)


def crossings(curve_a, curve_b, low, high):
    """Points where x = fB(fA(x)), from the sign changes on a fine x grid."""
    x = np.linspace(low, high, 20001)
    y = curve_a(x)
    gap = curve_b(y) - x

    # A crossing lies where the gap changes sign, or on a run of exact zeros
    # between opposite signs or at an end. A run of zeros between equal signs
    # is a touch and no crossing.
    points = []
    last_sign = 0
    zeros = None
    for index, value in enumerate(np.sign(gap)):
        if value == 0:
            zeros = index if zeros is None else zeros
            continue
        if zeros is not None and (last_sign == 0 or value != last_sign):
            points.append(x[(zeros + index - 1) // 2])
        elif zeros is None and last_sign != 0 and value != last_sign:
            share = gap[index - 1] / (gap[index - 1] - gap[index])
            points.append(x[index - 1] + share * (x[index] - x[index - 1]))
        last_sign = value
        zeros = None
    if zeros is not None:
        points.append(x[(zeros + len(gap) - 1) // 2])
    points = [(float(xc), float(curve_a(xc))) for xc in points]
    return points


def largest_square(fits, box):
    """Largest side q for which fits(x0, y0, q) holds at some grid corner in box."""
    (x_low, x_high), (y_low, y_high) = box
    span = min(x_high - x_low, y_high - y_low)
    if span <= 0:
        return 0.0
    x0, y0 = np.meshgrid(np.linspace(x_low, x_high, GRID), np.linspace(y_low, y_high, GRID))
    x0, y0 = x0.ravel(), y0.ravel()
    small, large = 0.0, span
    for _ in range(HALVINGS):
        side = (small + large) / 2
        inside = (x0 + side <= x_high) & (y0 + side <= y_high) & fits(x0, y0, side)
        if inside.any():
            small = side
        else:
            large = side
    return small


def lobes(curve_a_points, curve_b_points):
    """Sides of the largest squares in the lobes of a stored 0 and a stored 1."""
    fa = as_function(*curve_a_points, "A")
    fb = as_function(curve_b_points[1], curve_b_points[0], "B")
    low = min(curve_a_points[0].min(), curve_b_points[0].min())
    high = max(curve_a_points[0].max(), curve_b_points[0].max())
    points = crossings(fa, fb, low, high)
    if len(points) == 1:
        return 0.0, 0.0
    if len(points) != 3:
        raise VtcError(f"the curves cross {len(points)} times, neither once nor three times")
    (x_s0, y_s0), (x_m, y_m), (x_s1, y_s1) = points

    # stored 0: right of curve B and below curve A, between S0 and M
    def fits_0(x0, y0, side):
        return (x0 >= fb(y0)) & (y0 + side <= fa(x0 + side))

    # stored 1: left of curve B and above curve A, between M and S1
    def fits_1(x0, y0, side):
        return (y0 >= fa(x0)) & (x0 + side <= fb(y0 + side))

    lobe0 = largest_square(fits_0, ((x_s0, x_m), (y_m, y_s0)))
    lobe1 = largest_square(fits_1, ((x_m, x_s1), (y_s1, y_m)))
    return lobe0, lobe1


def main(arguments):
    if len(arguments) != 1:
        print("usage: snm_square.py VTC_TABLE", file=sys.stderr)
        return 2
    try:
        curve_a, curve_b = read_vtc(arguments[0])
        lobe0, lobe1 = lobes(curve_a, curve_b)
    except VtcError as error:
        print(f"snm_square: {error}", file=sys.stderr)
        return 1
    print(f"lobe0_mv = {lobe0 * 1e3:.3f}")
    print(f"lobe1_mv = {lobe1 * 1e3:.3f}")
    print(f"snm_mv = {min(lobe0, lobe1) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

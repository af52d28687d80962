"""Trim steps of the extracted trim array from the capacitance at every code.

Run by signoff after the trim_steps deck, in the project's root, with the
run's folder in SIGNOFF_DIR; prints "name = value" lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .spicedata import SpiceDataError, read_wrdata

BITS = 7
CODES = 2 ** BITS
SIDES = ("a", "b")
# a cell is 12 fF; anything far outside means the deck measured something else
CELL_RANGE_F = (5e-15, 25e-15)


def read_codes(path):
    """Capacitance of each side at codes 0..127 and the Cf0 cell count."""
    _, (code, side_a, side_b, cf0) = read_wrdata(path, 4)
    order = np.rint(code).astype(int)
    if sorted(order.tolist()) != list(range(CODES)) or np.any(np.abs(code - order) > 1e-6):
        raise SpiceDataError(f"{path.name}: codes are not 0 to {CODES - 1}, each once")
    if np.ptp(cf0) != 0 or not cf0[0] > 0:
        raise SpiceDataError(f"{path.name}: Cf0 cell count {cf0[0]} is not one positive value")
    capacitance = {}
    for side, values in zip(SIDES, (side_a, side_b)):
        by_code = np.empty(CODES)
        by_code[order] = values
        capacitance[side] = by_code
    return capacitance, float(cf0[0])


def mean_cell(by_code):
    cell = (by_code[CODES - 1] - by_code[0]) / (CODES - 1)
    if not CELL_RANGE_F[0] < cell < CELL_RANGE_F[1]:
        raise SpiceDataError(f"mean cell {cell * 1e15:.4g} fF is not a 12 fF cell")
    return cell


def bit_errors(by_code):
    """Each bit's capacitance less its count of cells times the array's mean cell."""
    cell = mean_cell(by_code)
    return np.array([by_code[2 ** bit] - by_code[0] - 2 ** bit * cell for bit in range(BITS)])


def steps(by_code, cf0_cells):
    """Step from each code to the next, as a share of Cf at the lower code.

    Cf is Cf0 (cf0_cells times the mean cell) plus all that the array adds
    at that code, its residue at code 0 included.
    """
    cell = mean_cell(by_code)
    return np.diff(by_code) / (cf0_cells * cell + by_code[:-1])


def superposition_error(by_code):
    """Largest difference between a code and the sum of its bits measured alone."""
    bits = by_code[[2 ** bit for bit in range(BITS)]] - by_code[0]
    predicted = np.array([by_code[0] + sum(bits[k] for k in range(BITS) if code >> k & 1)
                          for code in range(CODES)])
    return float(np.max(np.abs(by_code - predicted)))


def report(folder):
    capacitance, cf0_cells = read_codes(folder / "trim_steps.dat")
    worst, where = 0.0, None
    for side in SIDES:
        share = steps(capacitance[side], cf0_cells)
        index = int(np.argmax(np.abs(share)))
        if where is None or abs(share[index]) > abs(worst):
            worst, where = share[index], (side, index)
    print(f"step_pct = {abs(worst) * 100:.4g}")
    print(f"# largest step on side {where[0]}, from code {where[1]} to {where[1] + 1}, "
          f"{worst * 100:.4g} % of Cf with Cf0 of {cf0_cells:g} cells")

    errors = {side: bit_errors(capacitance[side]) for side in SIDES}
    for bit in range(BITS):
        pair = [errors[side][bit] for side in SIDES]
        print(f"bit{bit}_err_ff = {max(pair, key=abs) * 1e15:.4g}")
    for side in SIDES:
        by_code = capacitance[side]
        smallest = float(np.min(np.diff(by_code)))
        print(f"# side {side}: mean cell {mean_cell(by_code) * 1e15:.5g} fF, code 0 {by_code[0] * 1e15:.4g} fF, "
              f"code 127 {by_code[-1] * 1e15:.6g} fF, smallest step {smallest * 1e15:.4g} fF, "
              f"bits against their sum {superposition_error(by_code) * 1e15:.3g} fF, "
              f"bit errors fF: {' '.join(f'{e * 1e15:.3f}' for e in errors[side])}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SpiceDataError("SIGNOFF_DIR is not set")
        report(Path(folder))
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

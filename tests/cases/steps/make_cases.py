#!/usr/bin/env python3
"""Write the trim_steps.dat cases of tests/test_steps.py, as ngspice's wrdata writes them."""

from pathlib import Path

CELL_F = 12e-15
FREQUENCY_HZ = 1e4
CODES = range(128)


def array(bit_offsets_f=None):
    """Capacitance at every code of an array of exact 12 fF cells, with bits off by the given amounts."""
    offsets = bit_offsets_f or {}
    return [sum((2 ** bit) * CELL_F + offsets.get(bit, 0.0) for bit in range(7) if code >> bit & 1)
            for code in CODES]


def row(*values):
    return "".join(f" {FREQUENCY_HZ:.10e} {value:.10e}" for value in values) + " \n"


def write(name, side_a, side_b, cf0=90, codes=CODES, reverse=False):
    order = list(codes)[::-1] if reverse else list(codes)
    lines = [row(code, side_a[code], side_b[code], cf0[code] if isinstance(cf0, list) else cf0) for code in order]
    Path(name).write_text("".join(lines))


def main():
    ideal = array()
    write("ideal.dat", ideal, ideal)
    write("cf0_81.dat", ideal, ideal, cf0=81)
    # bit 6 30 fF long, on one side and then on the other
    write("bit6_long_a.dat", array({6: 30e-15}), ideal)
    write("bit6_long_b.dat", ideal, array({6: 30e-15}))
    # bit 6 60 fF short on side a, so code 64 lies below code 63; rows from code 127 down
    write("backwards.dat", array({6: -60e-15}), array({0: 0.5e-15}), reverse=True)

    write("missing_code.dat", ideal, ideal, codes=range(127))
    write("duplicate_code.dat", ideal, ideal, codes=[0] + list(range(127)))
    write("cf0_mixed.dat", ideal, ideal, cf0=[90] * 64 + [81] * 64)
    write("farads_scaled.dat", [value * 1e3 for value in ideal], [value * 1e3 for value in ideal])
    Path("nan.dat").write_text(row(0, 0.0, 0.0, 90) + row(1, float("nan"), 12e-15, 90))
    Path("text.dat").write_text(row(0, 0.0, 0.0, 90) + " 1.0e4 1 1.0e4 1.2e-14 1.0e4 x 1.0e4 90\n")
    Path("three_vectors.dat").write_text("".join(f" {FREQUENCY_HZ:.10e} {code:.10e}"
                                                 f" {FREQUENCY_HZ:.10e} {ideal[code]:.10e}"
                                                 f" {FREQUENCY_HZ:.10e} {ideal[code]:.10e} \n" for code in CODES))
    Path("empty.dat").write_text("")


if __name__ == "__main__":
    main()

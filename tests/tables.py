import numpy as np


def write_table(path, columns):
    """A table as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in table:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def trim_levels(code):
    """Levels, 0 or 1, of the trim pins for a signed code in LSB, its half LSB on trim_h."""
    magnitude = int(abs(code))
    levels = {"v(trim5)": 1 if code > 0 else 0, "v(trim_h)": 1 if abs(code) > magnitude else 0}
    for bit in range(5):
        levels[f"v(trim{bit})"] = magnitude >> bit & 1
    return levels

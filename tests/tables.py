import numpy as np


def write_table(path, columns):
    """A table as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in table:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def code_bits(code):
    """TRIM[5:0] levels of a signed code, sign first."""
    magnitude = abs(code)
    return [1 if code > 0 else 0] + [magnitude >> bit & 1 for bit in range(4, -1, -1)]

"""Leakage current of the synthesised search logic from the typical Liberty."""
import os
import re
import sys
from pathlib import Path

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBERTY_VOLTS = 1.8


class LeakageError(Exception):
    pass


def cell_leakage_nw(liberty_text):
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w+)"', liberty_text)
    if not unit or unit[1] != "nW":
        raise LeakageError("liberty leakage unit is not 1nW")
    leakage = {}
    for match in re.finditer(r'\n\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{(.*?)\n\s*cell_leakage_power\s*:\s*([-\d.eE+]+)', liberty_text, re.S):
        leakage[match[1]] = float(match[3])
    if not leakage:
        raise LeakageError("no cell_leakage_power found")
    return leakage


def instance_cells(netlist_text):
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist_text, re.M)
    if not cells:
        raise LeakageError("the netlist has no kit cells")
    return cells


def leakage_ua(netlist_text, liberty_text, volts=LIBERTY_VOLTS):
    table = cell_leakage_nw(liberty_text)
    total_nw = 0.0
    for cell in instance_cells(netlist_text):
        if cell not in table:
            raise LeakageError(f"{cell} has no leakage in the liberty")
        total_nw += table[cell]
    return total_nw / volts * 1e-3


def main(netlist=None):
    path = Path(netlist) if netlist else Path(__file__).resolve().parent.parent / "build/rtl/wurx_ctrl_synth.v"
    if not path.is_file():
        raise LeakageError(f"{netlist} is missing: run make rtl")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY)
    return leakage_ua(path.read_text(), liberty.read_text())


if __name__ == "__main__":
    print(f"logic_leakage_ua = {main(*sys.argv[1:]):.6g}")

"""Each block's area for the datasheet: the drawn core from its layout, the rest estimated from device areas."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx.measure import MeasurementError  # noqa: E402

BLOCKS = ["wurx_input", "wurx_iref", "wurx_bias", "wurx_gain", "wurx_comp", "wurx_por", "wurx_analog", "wurx_top"]
DRAWN = {"wurx_core": "build/layout/wurx_core.gds"}
LOGIC = "build/rtl/wurx_ctrl_synth.v"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_LAYOUTS = "sky130A/libs.ref/sky130_fd_pr/mag"

# kit cells placed in rows at this share of the rows' area
CELL_DENSITY = 0.7

# poly strips at the 0p35 generator's pitch (body plus 0.48 um) with a 2 um contact head at each end
POLY_GAP = 0.48
POLY_HEAD = 2.0

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
POLY = re.compile(r"sky130_fd_pr__res_(high|xhigh)_po")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]")
PNP = re.compile(r"sky130_fd_pr__pnp_")
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")


def numbers(parameters, names, line):
    values = []
    for name in names:
        if name not in parameters:
            raise MeasurementError(f"no {name} in: {line}")
        try:
            values.append(float(parameters[name]))
        except ValueError:
            raise MeasurementError(f"{name} is not a number in: {line}") from None
    return values


def cell_areas(lef_path):
    """Kit cell areas in um2 from the SIZE line of each LEF macro."""
    areas, name = {}, None
    for line in Path(lef_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            areas[name] = float(words[1]) * float(words[3])
            name = None
    if not areas:
        raise MeasurementError(f"no cell sizes in {lef_path}")
    return areas


def kit_footprint(model, layouts):
    """Bounding box of a fixed kit device from its Magic view, in um2."""
    for candidate in (model, model.replace("sky130_fd_pr__", "sky130_fd_pr__rf_")):
        path = Path(layouts) / f"{candidate}.mag"
        if path.exists():
            break
    else:
        raise MeasurementError(f"no layout view of {model} in {layouts}")
    text = path.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    unit = 0.01 * int(scale.group(1)) / int(scale.group(2)) if scale else 0.01
    boxes = [list(map(int, line.split()[1:5])) for line in text.splitlines() if line.startswith("rect ")]
    if not boxes:
        raise MeasurementError(f"no shapes in {path}")
    width = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    height = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    return width * height * unit * unit


def device_area(model, parameters, line, cells, layouts):
    """Area in um2 of one instance, and whether it is a kit cell (None for a block of our own)."""
    count = numbers(parameters, ["m"], line)[0] if "m" in parameters else 1.0
    if MOS.match(model):
        width, length, drain, source = numbers(parameters, ["w", "l", "ad", "as"], line)
        return count * (width * length + drain + source), False
    if POLY.match(model):
        width, length = numbers(parameters, ["w", "l"], line)
        return count * (width + POLY_GAP) * (length + 2 * POLY_HEAD), False
    if MIM.match(model):
        width, length = numbers(parameters, ["w", "l"], line)
        return count * width * length, False
    if PNP.match(model):
        return count * kit_footprint(model, layouts), False
    if KIT_CELL.fullmatch(model):
        if model not in cells:
            raise MeasurementError(f"{model} has no size in the kit's LEF")
        return count * cells[model], True
    if model.startswith("wurx_"):
        return None, None
    raise MeasurementError(f"unknown device {model} in: {line}")


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def block_area(path, name, cells, layouts):
    """Device area and kit cell area (um2) of subcircuit name in a spice file, before any factor."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no netlist {path}")
    devices = kit = 0.0
    inside = found = False
    for line in spice_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise MeasurementError(f"no model in: {line}")
        area, is_kit = device_area(positional[-1], parameters, line, cells, layouts)
        if area is None:
            continue
        if is_kit:
            kit += area
        else:
            devices += area
    if not found:
        raise MeasurementError(f"no subcircuit {name} in {path}")
    if devices + kit <= 0:
        raise MeasurementError(f"no devices in {name} ({path})")
    return devices, kit


def logic_area(path, cells):
    """Kit cell area of the synthesised search logic, um2."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no synthesised logic {path}: run make rtl")
    total = 0.0
    for model in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", path.read_text(), re.M):
        if model not in cells:
            raise MeasurementError(f"{model} has no size in the kit's LEF")
        total += cells[model]
    if total <= 0:
        raise MeasurementError(f"no kit cells in {path}")
    return total


def drawn_area(gds, python):
    """Bounding box of the top cell, um2, through KLayout's python module."""
    if not Path(gds).exists():
        raise MeasurementError(f"no layout {gds}")
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "tops = layout.top_cells()\nassert len(tops) == 1, 'not one top cell'\n"
              "box = tops[0].dbbox()\nprint(box.width(), box.height())")
    done = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"reading {gds} failed: {done.stderr.strip()}")
    width, height = map(float, done.stdout.split())
    if width <= 0 or height <= 0:
        raise MeasurementError(f"empty layout {gds}")
    return width * height


def estimate(devices, kit, factor):
    return devices * factor + kit / CELL_DENSITY


def routing_factor(root, pdk, python):
    """Drawn area of the core over its device area: the spacing, dummies, guard rings and wiring of a drawn block."""
    cells = cell_areas(Path(pdk) / CELLS)
    devices, kit = block_area(Path(root) / "spice" / "wurx_core.spice", "wurx_core", cells, Path(pdk) / KIT_LAYOUTS)
    if kit > 0:
        raise MeasurementError("the drawn core holds kit cells, so its device area is not a routing reference")
    return drawn_area(Path(root) / DRAWN["wurx_core"], python) / devices


def table(root, pdk, python):
    cells = cell_areas(Path(pdk) / CELLS)
    layouts = Path(pdk) / KIT_LAYOUTS
    factor = routing_factor(root, pdk, python)
    rows = [(name, drawn_area(Path(root) / gds, python), "drawn") for name, gds in DRAWN.items()]
    for name in BLOCKS:
        devices, kit = block_area(Path(root) / "spice" / f"{name}.spice", name, cells, layouts)
        rows.append((name, estimate(devices, kit, factor), "estimate"))
    rows.append(("wurx_ctrl (search logic)", estimate(0.0, logic_area(Path(root) / LOGIC, cells), factor), "estimate"))
    return rows, factor


RST_BEGIN = ".. begin of the area table generated by scripts/area.py, not to be edited by hand"
RST_END = ".. end of the area table generated by scripts/area.py, not to be edited by hand"


def rst_table(rows, factor):
    """The area table as reStructuredText, with the macro's total and each block's share of it."""
    total = sum(area for _, area, _ in rows)
    out = [f"Device area times {factor:.2f}, the drawn core's ratio of drawn to device area; kit cells at "
           f"{CELL_DENSITY:.0%} row density.", "", ".. list-table::", "   :header-rows: 1", "", "   * - block",
           "     - area (um2)", "     - share", "     - source"]
    for name, area, source in rows + [("macro total", total, "estimate")]:
        out += [f"   * - {name}", f"     - {area:,.0f}", f"     - {100 * area / total:.1f} %", f"     - {source}"]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--datasheet", help="reStructuredText file whose area block is rewritten")
    arguments = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise MeasurementError("PYTHON_EXE is not set: it names the python with the klayout module")

    rows, factor = table(arguments.root, pdk, python)
    total = sum(area for _, area, _ in rows)
    print(f"device area times {factor:.2f}, the drawn core's ratio; kit cells at {CELL_DENSITY:.0%} row density")
    print("| block | area um2 | source |")
    print("|---|---:|---|")
    for name, area, source in rows:
        print(f"| {name} | {area:,.0f} | {source} |")
    print(f"| macro total | {total:,.0f} | estimate |")
    if arguments.datasheet:
        from datasheet import replace_block
        path = Path(arguments.datasheet)
        path.write_text(replace_block(path, RST_BEGIN, RST_END, rst_table(rows, factor)))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"area: {error}")

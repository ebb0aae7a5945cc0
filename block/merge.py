import argparse
import os
import re
import sys

import klayout.db as db


def fail(message):
    print(f"merge: {message}", file=sys.stderr)
    sys.exit(1)


def def_masters(path):
    text = open(path, errors="replace").read()
    design = re.search(r"^\s*DESIGN (\S+) ;", text, re.M)
    body = re.search(r"^\s*COMPONENTS \d+ ;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not design or not body or not re.search(r"^\s*END DESIGN", text, re.M):
        fail(f"{path} is cut off or is not DEF")
    masters = {entry.split()[2] for entry in body[1].split(";") if entry.strip()}
    return design[1], masters


def main():
    parser = argparse.ArgumentParser(description="Stream a routed DEF with the cells' own GDS.")
    parser.add_argument("def_path")
    parser.add_argument("gds_path")
    parser.add_argument("--map", required=True, help="the kit's LEF/DEF layer map")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", required=True, help="GDS of each cell, named CELL.gds")
    arguments = parser.parse_args()

    for path in [arguments.def_path, arguments.map, *arguments.lef, *arguments.cells]:
        if not os.path.isfile(path):
            fail(f"no file {path}")

    top, masters = def_masters(arguments.def_path)
    drawn = {os.path.splitext(os.path.basename(path))[0]: path for path in arguments.cells}
    if missing := sorted(masters - set(drawn)):
        fail(f"no GDS of {', '.join(missing)}; a cell is never drawn from its LEF")

    # CELL LAYOUTS
    # Each cell comes from its own GDS file and must hold a top cell of that
    # name, so the block carries exactly the layout that was drawn.
    cells = []
    for master in sorted(masters):
        layout = db.Layout()
        layout.read(drawn[master])
        if not layout.has_cell(master):
            fail(f"{drawn[master]} holds no cell {master}")
        cells.append(layout)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.abspath(arguments.map)
    config.lef_files = [os.path.abspath(path) for path in arguments.lef]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = cells
    config.dbu = 0.001

    layout = db.Layout()
    layout.read(arguments.def_path, options)
    if not layout.has_cell(top):
        fail(f"the layout read from {arguments.def_path} has no top cell {top}")
    for master in sorted(masters):
        if not layout.has_cell(master) or layout.cell(master).bbox().empty():
            fail(f"the merged layout holds no drawn {master}")

    # WRITE
    partial = arguments.gds_path + ".partial"
    layout.cell(top).write(partial)
    os.replace(partial, arguments.gds_path)


if __name__ == "__main__":
    main()

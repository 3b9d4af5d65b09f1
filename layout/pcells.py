# ============================================================================
# pcells.py  kit PCells written to GDS, one cell a file
# ============================================================================
# Runs under $PYTHON_EXE, which has the klayout module. The kit's PCell
# library expects the module under the name pya.

import json
import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def write(name, pcell, params, path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcells: {pcell} {params} gave no cell")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"pcells: {pcell} {params} is empty")
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)


def main():
    with open(sys.argv[1]) as handle:
        devices = json.load(handle)
    folder = os.path.dirname(os.path.abspath(sys.argv[1]))

    # one PCell at a time
    for name, spec in devices.items():
        write(name, spec["pcell"], spec["params"], os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main()

import os
import sys
from pathlib import Path

import klayout.db as db


def load_library():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("pcells: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for path in (kit / "pycell4klayout-api" / "source" / "python", kit):
        if not path.is_dir():
            raise SystemExit(f"pcells: no kit PCell folder {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("pcells: the kit library SG13_dev did not register")
    return library


def generate(devices, path):
    """Write each (name, pcell, parameters) as a flat cell called name into the GDS at path."""
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    for name, pcell, parameters in devices:
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"pcells: {pcell} is not in SG13_dev")
        cell = layout.create_cell(name)
        if cell.name != name:
            raise SystemExit(f"pcells: cell name {name} is taken by a library cell")
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)

    # Keep only the named cells, so that the reader sees no library proxies.
    names = {name for name, _, _ in devices}
    for cell in list(layout.each_cell()):
        if cell.name not in names:
            layout.delete_cell(cell.cell_index())

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

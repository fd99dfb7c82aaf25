import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Sheet  # noqa: E402

CELLS = ["jt_mirror", "jt_switch", "jt_load", "jt_ring"]

folder = os.environ.get("GDS_DIR", "build/gds")
for name in os.environ.get("CELLS", " ".join(CELLS)).split():
    sheet = Sheet()
    cell = importlib.import_module(name).draw(sheet)
    box = cell.bbox()
    print(f"{name}: {sheet.write(cell, folder)}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zebwire import pcell  # noqa: E402
from zebwire.cells import CELLS  # noqa: E402


def build(names, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"build: no test cell '{name}'; there are {', '.join(CELLS)}")
        layout = pcell.new_layout()
        cell, record = CELLS[name](layout)
        for other in [c for c in layout.each_cell() if c.is_top() and c.cell_index() != cell.cell_index()]:
            other.prune_cell()
        layout.write(str(folder / f"{name}.gds"))
        (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"build: {folder / name}.gds")


build([n for n in cells.split(",") if n], out)  # noqa: F821  (given with -rd)

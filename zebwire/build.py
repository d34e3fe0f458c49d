import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zebwire import pcell  # noqa: E402
from zebwire.cells import CELLS  # noqa: E402
from zebwire.primitives.ringed import write  # noqa: E402


def build(names, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"build: no test cell '{name}'; there are {', '.join(CELLS)}")
        layout = pcell.new_layout()
        cell, record = CELLS[name](layout)
        gds, _ = write(layout, cell, record, folder)
        print(f"build: {gds}")


build([n for n in cells.split(",") if n], out)  # noqa: F821  (given with -rd)

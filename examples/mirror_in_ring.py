import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zebwire import pcell  # noqa: E402
from zebwire.primitives.mirror import mirror  # noqa: E402
from zebwire.primitives.ringed import ringed, write  # noqa: E402

folder = globals().get("out", "build/example")    # -rd out=FOLDER

layout = pcell.new_layout()
array, built = mirror(layout, "mirror_in_ring_array", kind="nmosHV", w=4.0, l=2.0, ratio=(1, 3), rows=2,
                      current_ma=0.2, nets={"in": "ref", "out": ["out"], "source": "vss", "body": "vss"})
cell, record = ringed(layout, "mirror_in_ring", array, built, net="vss")
gds, json_path = write(layout, cell, record, folder)
print(f"mirror_in_ring: {gds} and {json_path}")

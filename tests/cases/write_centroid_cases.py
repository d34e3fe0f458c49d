import json
from pathlib import Path

# Writes the centroid_*.json records that tests/test_centroid_check.py reads. Run it from any
# folder after changing a case, and commit what it writes.
CASES = Path(__file__).resolve().parent

# CLEAN ROW, the test's drawing of DBBABBD
PITCH, ORIGIN = 2.0, 1.0
names = {"A": "M0", "B": "M1", "D": "DUMMY"}
nets = {"M0": {"D": "in", "G": "in", "S": "vss", "B": "vss"},
        "M1": {"D": "out", "G": "in", "S": "vss", "B": "vss"},
        "DUMMY": {"D": "vss", "G": "vss", "S": "vss", "B": "vss"}}
instances = {"M0": [], "M1": [], "DUMMY": []}
for column, letter in enumerate("DBBABBD"):
    instances[names[letter]].append(
        {"w": 1.0, "l": 0.5, "ng": 1, "row": 0, "column": column, "centre": [ORIGIN + column * PITCH, ORIGIN]})
lines = ['{"cell": "mirror_n", "rings": ["ptap1"], "devices": [']
devices = []
for name in ("M0", "M1", "DUMMY"):
    device = {"name": name, "pcell": "nmosHV", "model": "sg13_hv_nmos", "w": 1.0, "l": 0.5,
              "units": len(instances[name]), "dummy": name == "DUMMY", "nets": nets[name],
              "instances": instances[name]}
    devices.append("  " + json.dumps(device))
lines.append(",\n".join(devices))
lines.append('], "arrays": [')
lines.append('  ' + json.dumps({"name": "mirror", "rows": 1, "columns": 7, "pitch": [2.0, 3.0],
                                "box": [0.25, 0.0, 13.75, 2.0], "devices": ["M0", "M1"], "dummies": ["DUMMY"]}))
lines.append(']}')
(CASES / "centroid_row.json").write_text("\n".join(lines) + "\n")

# ONE UNIT AT (1, 1) AND ITS VARIANTS
def single():
    return {"cell": "single",
            "devices": [{"name": "M0", "instances": [{"row": 0, "column": 0, "centre": [1.0, 1.0]}]}],
            "arrays": [{"name": "single", "box": [0.25, 0.0, 1.75, 2.0], "devices": ["M0"], "dummies": []}]}


def write(name, record):
    (CASES / f"centroid_{name}.json").write_text(json.dumps(record) + "\n")


def put(path, value):
    def edit(record):
        *inner, last = path
        for key in inner:
            record = record[key]
        record[last] = value
    return edit


def drop(path):
    def edit(record):
        *inner, last = path
        for key in inner:
            record = record[key]
        del record[last]
    return edit


ARRAY = ["arrays", 0]
UNIT = ["devices", 0, "instances", 0]
VARIANTS = {
    "no_cell": [drop(["cell"])],
    "no_devices": [drop(["devices"])],
    "no_arrays": [drop(["arrays"])],
    "arrays_empty": [put(["arrays"], [])],
    "array_without_judged_device": [put(ARRAY + ["devices"], []), put(ARRAY + ["dummies"], ["M0"])],
    "array_unknown_device": [put(ARRAY + ["devices"], ["M0", "M9"])],
    "array_unknown_dummy": [put(ARRAY + ["dummies"], ["DUMMY"])],
    "judged_and_dummy": [put(ARRAY + ["dummies"], ["M0"])],
    "array_twice": [lambda record: record["arrays"].append(dict(record["arrays"][0]))],
    "device_twice": [lambda record: record["devices"].append(json.loads(json.dumps(record["devices"][0])))],
    "device_without_instances": [put(["devices", 0, "instances"], [])],
    "instance_row_text": [put(UNIT + ["row"], "0")],
    "instance_row_bool": [put(UNIT + ["row"], True)],
    "instance_without_column": [drop(UNIT + ["column"])],
    "instance_centre_one_number": [put(UNIT + ["centre"], [1.0])],
    "instance_centre_bool": [put(UNIT + ["centre"], [1.0, True])],
    "box_three_numbers": [put(ARRAY + ["box"], [0.25, 0.0, 1.75])],
    "box_left_past_right": [put(ARRAY + ["box"], [1.001, 0.0, 1.0, 2.0])],
    "box_bottom_past_top": [put(ARRAY + ["box"], [0.25, 1.001, 1.75, 1.0])],
    "box_no_width": [put(ARRAY + ["box"], [1.0, 0.0, 1.0, 2.0])],
    "box_no_height": [put(ARRAY + ["box"], [0.25, 1.0, 1.75, 1.0])],
    "unknown_cell": [put(["cell"], "other")],
    "empty_box": [put(ARRAY + ["box"], [20.0, 20.0, 22.0, 22.0])],
}

write("single", single())
for name, edits in VARIANTS.items():
    record = single()
    for edit in edits:
        edit(record)
    write(name, record)

# NUMBER WORDS that JSON lacks and Python's reader takes
text = json.dumps(single())
(CASES / "centroid_nan.json").write_text(text.replace("[1.0, 1.0]", "[NaN, 1.0]") + "\n")
(CASES / "centroid_infinity.json").write_text(text.replace("1.75", "Infinity") + "\n")
(CASES / "centroid_overflow.json").write_text(
    text.replace('{"name": "M0", ', '{"name": "M0", "w": 1e999, ') + "\n")
(CASES / "centroid_null.json").write_text("null\n")
(CASES / "centroid_garbled.json").write_text(
    '{"cell": "single",\n "devices": [{"name": "M0", "instances": [{"row": 0, "column": 0,\n')

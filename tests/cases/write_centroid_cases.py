import json
from pathlib import Path

# Writes the centroid_*.json records that tests/test_centroid_check.py reads. Run it from any
# folder after changing a case, and commit what it writes.
CASES = Path(__file__).resolve().parent

# ROWS AND COLUMNS of the test's drawings, one device a line
PITCH, ROW_PITCH, ORIGIN = 2.0, 5.0, 1.0
names = {"A": "M0", "B": "M1", "D": "DUMMY"}
nets = {"M0": {"D": "in", "G": "in", "S": "vss", "B": "vss"},
        "M1": {"D": "out", "G": "in", "S": "vss", "B": "vss"},
        "M2": {"D": "out2", "G": "in", "S": "vss", "B": "vss"},
        "DUMMY": {"D": "vss", "G": "vss", "S": "vss", "B": "vss"}}


def drawn(plan, cell="mirror_n", box=None, extra=()):
    """The record of a plan of letters, row 0 first; extra adds (device, row, column) that the
    array judges but that the drawing does not hold."""
    instances = {"M0": [], "M1": [], "DUMMY": []}
    for row, text in enumerate(plan):
        for column, letter in enumerate(text):
            instances[names[letter]].append({"w": 1.0, "l": 0.5, "ng": 1, "row": row, "column": column,
                                             "centre": [ORIGIN + column * PITCH, ORIGIN + row * ROW_PITCH]})
    judged = ["M0", "M1"]
    for name, row, column in extra:
        instances[name] = [{"w": 1.0, "l": 0.5, "ng": 1, "row": row, "column": column,
                            "centre": [ORIGIN + column * PITCH, ORIGIN + row * ROW_PITCH]}]
        judged.append(name)
    devices = []
    for name in judged + ["DUMMY"]:
        device = {"name": name, "pcell": "nmosHV", "model": "sg13_hv_nmos", "w": 1.0, "l": 0.5,
                  "units": len(instances[name]), "dummy": name == "DUMMY", "nets": nets[name],
                  "instances": instances[name]}
        devices.append("  " + json.dumps(device))
    rows, columns = len(plan), len(plan[0])
    box = box or [ORIGIN - 0.75, ORIGIN - 1.0, ORIGIN + (columns - 1) * PITCH + 0.75, ORIGIN + (rows - 1) * ROW_PITCH + 1.0]
    array = {"name": "mirror", "rows": rows, "columns": columns, "pitch": [PITCH, ROW_PITCH], "box": box,
             "devices": judged, "dummies": ["DUMMY"]}
    return "\n".join([f'{{"cell": "{cell}", "rings": ["ptap1"], "devices": [', ",\n".join(devices),
                      '], "arrays": [', "  " + json.dumps(array), "]}"]) + "\n"


ROW = ["DBBABBD"]
COLUMN = ["D", "B", "A", "B", "D"]
(CASES / "centroid_row.json").write_text(drawn(ROW))
(CASES / "centroid_box_no_height.json").write_text(drawn(ROW, box=[0.25, 1.0, 13.75, 1.0]))
(CASES / "centroid_box_no_width.json").write_text(drawn(COLUMN, box=[1.0, 0.0, 1.0, 22.0]))
(CASES / "centroid_empty_box.json").write_text(drawn(ROW, box=[20.0, 20.0, 22.0, 22.0]))
(CASES / "centroid_unknown_cell.json").write_text(drawn(ROW, cell="other"))
(CASES / "centroid_row_device_without_unit.json").write_text(drawn(ROW, extra=[("M2", 0, 7)]))


# TWO DEVICES AND A DUMMY, ONE UNIT EACH, AND THEIR VARIANTS
def pair():
    def device(name, column, terminals):
        return {"name": name, "units": 1, "nets": terminals,
                "instances": [{"row": 0, "column": column, "centre": [1.0 + 2.0 * column, 1.0]}]}
    return {"cell": "pair",
            "devices": [device("M0", 0, {"G": "in", "D": "in", "S": "vss"}),
                        device("M1", 1, {"G": "in", "D": "out", "S": "vss"}),
                        device("DUMMY", 2, {"G": "vss", "D": "vss", "S": "vss"})],
            "arrays": [{"name": "pair", "box": [0.25, 0.0, 5.75, 2.0], "devices": ["M0", "M1"], "dummies": ["DUMMY"]}]}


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
OUTPUT = ["devices", 1]
VARIANTS = {
    "no_cell": [drop(["cell"])],
    "no_devices": [drop(["devices"])],
    "no_arrays": [drop(["arrays"])],
    "arrays_empty": [put(["arrays"], [])],
    "array_without_judged_device": [put(ARRAY + ["devices"], []), put(ARRAY + ["dummies"], ["M0"])],
    "array_unknown_device": [put(ARRAY + ["devices"], ["M0", "M9"])],
    "array_unknown_dummy": [put(ARRAY + ["dummies"], ["D9"])],
    "array_names_device_twice": [put(ARRAY + ["devices"], ["M0", "M1", "M0"])],
    "judged_and_dummy": [put(ARRAY + ["dummies"], ["M0"])],
    "array_twice": [lambda record: record["arrays"].append(dict(record["arrays"][0]))],
    "device_twice": [lambda record: record["devices"].append(json.loads(json.dumps(record["devices"][0])))],
    "device_without_instances": [put(["devices", 0, "instances"], [])],
    "instance_row_text": [put(UNIT + ["row"], "0")],
    "instance_row_bool": [put(UNIT + ["row"], True)],
    "instance_without_column": [drop(UNIT + ["column"])],
    "instance_centre_one_number": [put(UNIT + ["centre"], [1.0])],
    "instance_centre_bool": [put(UNIT + ["centre"], [1.0, True])],
    "dummy_row_text": [put(["devices", 2, "instances", 0, "row"], "0")],
    "huge_integer_centre": [put(OUTPUT + ["instances", 0, "centre"], [10 ** 400, 1.0])],
    "box_three_numbers": [put(ARRAY + ["box"], [0.25, 0.0, 5.75])],
    "box_left_past_right": [put(ARRAY + ["box"], [1.001, 0.0, 1.0, 2.0])],
    "box_bottom_past_top": [put(ARRAY + ["box"], [0.25, 1.001, 5.75, 1.0])],
    "huge_integer_box": [put(ARRAY + ["box"], [0.25, 0.0, 10 ** 400, 2.0])],
    "units_not_instances": [put(OUTPUT + ["units"], 2)],
    "units_text": [put(OUTPUT + ["units"], "1")],
    "units_zero": [put(OUTPUT + ["units"], 0)],
    "device_without_nets": [drop(OUTPUT + ["nets"])],
    "nets_of_no_form": [drop(OUTPUT + ["nets", "S"])],
    "nets_of_two_forms": [put(OUTPUT + ["nets", "PLUS"], "ta"), put(OUTPUT + ["nets", "MINUS"], "ba")],
    "net_not_text": [put(OUTPUT + ["nets", "D"], 7)],
    "net_empty": [put(OUTPUT + ["nets", "D"], "")],
    "same_nets": [put(OUTPUT + ["nets", "D"], "in")],
    "same_nets_swapped": [put(OUTPUT + ["nets", "D"], "vss"), put(OUTPUT + ["nets", "S"], "in")],
    "dummy_same_nets": [put(["devices", 2, "nets"], {"G": "in", "D": "vss", "S": "out"})],
    "single": [put(ARRAY + ["devices"], ["M0"])],
}

for name, edits in VARIANTS.items():
    record = pair()
    for edit in edits:
        edit(record)
    write(name, record)

# NUMBER WORDS that JSON lacks and Python's reader takes
text = json.dumps(pair())
(CASES / "centroid_nan.json").write_text(text.replace("[1.0, 1.0]", "[NaN, 1.0]") + "\n")
(CASES / "centroid_infinity.json").write_text(text.replace("5.75", "Infinity") + "\n")
(CASES / "centroid_overflow.json").write_text(
    text.replace('{"name": "M0", ', '{"name": "M0", "w": 1e999, ') + "\n")
(CASES / "centroid_null.json").write_text("null\n")
(CASES / "centroid_garbled.json").write_text(
    '{"cell": "pair",\n "devices": [{"name": "M0", "instances": [{"row": 0, "column": 0,\n')

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from layout_rules import RuleError, layer_map_path, read_layer_map


def convert(case, gds, cell_name="kragap_core"):
    layers = read_layer_map(layer_map_path())
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    try:
        text = open(case).read()
    except OSError as error:
        raise RuleError(f"cannot read {case}: {error}")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{case}:{number}"
        if len(words) != 5:
            raise RuleError(f"{where}: expected LAYER X1 Y1 X2 Y2")
        name = words[0] if "." in words[0] else words[0] + ".drawing"
        if name not in layers:
            raise RuleError(f"{where}: unknown layer {words[0]}")
        try:
            left, bottom, right, top = (float(word) for word in words[1:])
        except ValueError:
            raise RuleError(f"{where}: coordinates must be numbers in um")
        if left >= right or bottom >= top:
            raise RuleError(f"{where}: empty rectangle")
        cell.shapes(layout.layer(*layers[name])).insert(db.DBox(left, bottom, right, top))
    layout.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: case_to_gds.py CASE GDS")
    try:
        convert(sys.argv[1], sys.argv[2])
    except RuleError as error:
        sys.exit(f"case_to_gds: {error}")

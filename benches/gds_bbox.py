# ----------------------------------------------------------------
# gds_bbox.py   bounding box of a cell in a GDS file
# ----------------------------------------------------------------
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: gds_bbox.py GDS CELL\n")
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.cell(argv[2])
    if cell is None:
        sys.stderr.write(f"{argv[1]} has no cell {argv[2]}\n")
        return 1
    box = cell.dbbox()
    if box.empty():
        sys.stderr.write(f"cell {argv[2]} in {argv[1]} is empty\n")
        return 1
    print(f"bbox {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

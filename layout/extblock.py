import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock (111/0), so the kit's decks see no
# resistor there. Every rppd cell gets one over its own pSD.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(path)

# Layout picture of a drawn block

import os
import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slice.gds"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "doc/slice_layout.png"
WIDTH, HEIGHT = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 400)
SHOWN = {(31, 0): 0xb0b0b0, (1, 0): 0x00a000, (5, 0): 0xd00000, (8, 0): 0x2050ff, (10, 0): 0x909000,
         (30, 0): 0xc000c0, (50, 0): 0x00b0b0, (67, 0): 0xff4080, (128, 0): 0xff8000, (126, 0): 0x008080, (134, 0): 0x604020}

# render the drawn layers of the top cell, with KLayout's default colours
print(f"plotting {SOURCE}")
view = lay.LayoutView()
view.load_layout(SOURCE, False)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
layout = view.cellview(0).layout()
for (number, datatype), colour in SHOWN.items():
    if layout.find_layer(number, datatype) is not None:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 2 if number in (126, 134) else 1
        view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(TARGET, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
print(f"wrote {TARGET}, {os.path.getsize(TARGET) // 1024} kB")

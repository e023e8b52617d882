# Generates doc/plots/afctle_layout.png from build/gds/afctle.gds ($PYTHON_EXE doc/plots/afctle_layout.py)

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
source = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "afctle.gds"
target = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "afctle_layout.png"

# layer, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0xc0c0c0, 1), ((65, 20), 0x30a030, 5), ((65, 44), 0x207020, 9),
    ((66, 20), 0xd03030, 0), ((86, 20), 0xff8000, 1), ((125, 44), 0x9040c0, 1),
    ((67, 20), 0x8080ff, 9), ((68, 20), 0x0050ff, 9), ((69, 20), 0xe000e0, 5),
    ((70, 20), 0x00c0c0, 5), ((89, 44), 0xa06000, 0), ((71, 20), 0xd0d000, 9),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(source))
view.max_hier()
view.clear_layers()
for (number, datatype), colour, pattern in STYLE:
    layer = lay.LayerPropertiesNode()
    layer.source = f"{number}/{datatype}"
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = pattern
    layer.width = 0
    view.insert_layer(view.end_layers(), layer)
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1000
view.save_image(str(target), round(height * box.width() / box.height()) + 20, height)
print(f"{target}: {target.stat().st_size // 1024} kB")

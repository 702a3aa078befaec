#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_chargepump.py : picture of the charge pump layout
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# GDS layer, name, fill colour, frame colour, stipple
LAYERS = (
    ((64, 20), "nwell", 0xD8E8D0, 0x90B080, 0),
    ((65, 20), "diff",  0x6FBF4F, 0x3F8F2F, 0),
    ((65, 44), "tap",   0x9FD77F, 0x3F8F2F, 0),
    ((66, 20), "poly",  0xD83030, 0xA01010, 0),
    ((67, 20), "li1",   0x8A6FC8, 0x5A3F98, 5),
    ((68, 20), "met1",  0x3F7FE0, 0x1F4FA0, 9),
    ((69, 20), "met2",  0xE0A020, 0xA07000, 9),
    ((70, 20), "met3",  0x20B8B0, 0x007870, 9),
    ((71, 20), "met4",  0xB050C0, 0x702080, 9),
    ((89, 44), "capm",  0x404040, 0x000000, 13),
)

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=str(ROOT / "build/layout/chargepump.gds"))
parser.add_argument("--out", default=str(ROOT / "doc/plots/chargepump_layout.png"))
parser.add_argument("--cell", default="chargepump")
parser.add_argument("--width", type=int, default=1100)
args = parser.parse_args()

# View with the chosen layers only
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
index = view.load_layout(args.gds, False)
layout = view.cellview(index).layout()
top = layout.cell(args.cell)
view.select_cell(top.cell_index(), index)
view.max_hier()
view.clear_layers()

for (layer, datatype), name, fill, frame, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = fill
    props.frame_color = frame
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

# Size in the rulers
box = top.dbbox()
width_um, height_um = box.width(), box.height()
margin = 0.08 * max(width_um, height_um)

ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left, box.bottom - 0.4 * margin)
ruler.p2 = db.DPoint(box.right, box.bottom - 0.4 * margin)
ruler.fmt = f"{args.cell}  {width_um:.1f} x {height_um:.1f} um"
ruler.style = lay.Annotation.StyleArrowBoth
view.insert_annotation(ruler)

ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left - 0.4 * margin, box.bottom)
ruler.p2 = db.DPoint(box.left - 0.4 * margin, box.top)
ruler.fmt = f"{height_um:.1f} um"
ruler.style = lay.Annotation.StyleArrowBoth
view.insert_annotation(ruler)

# Image sized to the cell, white margin around
target = db.DBox(box.left - 1.8 * margin, box.bottom - margin, box.right + 0.5 * margin, box.top + 0.5 * margin)
height = int(args.width * target.height() / target.width())
Path(args.out).parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(args.out, args.width, height, 1, 1, 0, target, False)
print(f"{args.out}: {width_um:.1f} x {height_um:.1f} um, {Path(args.out).stat().st_size // 1024} kB")

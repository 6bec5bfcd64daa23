"""Picture of the drawn qvco_core. Run with $PYTHON_EXE: python layout/plot.py [out.png] [in.gds]"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/qvco_core.gds"
PNG = "build/layout/qvco_core.png"
WIDTH = 900

# GDS layer, datatype, name, colour and KLayout fill pattern, bottom to top
# Only poly is solid, and the hatches alternate, so that every layer stays visible under the wide metals.
LAYERS = [
    (65, 20, "diff", 0x2e9b3a, 2),
    (65, 44, "tap", 0x7ccf6b, 2),
    (66, 20, "poly", 0xd42020, 0),
    (68, 20, "met1", 0x3b5bdb, 9),
    (69, 20, "met2", 0xd98a1a, 5),
    (70, 20, "met3", 0x8e44ad, 9),
    (71, 20, "met4", 0x16a3a3, 5),
    (72, 20, "met5", 0x8c6d1f, 9),
    (89, 44, "mim", 0xe84393, 1),
]


def layer(view, number, datatype, name, colour, pattern):
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)


def label(view, start, end, text, style):
    note = lay.Annotation()
    note.p1, note.p2 = start, end
    note.fmt = text
    note.style = style
    note.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(note)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else PNG)
    source = Path(sys.argv[2] if len(sys.argv) > 2 else GDS)
    if not source.is_file():
        sys.exit(f"{source} is missing; make layout writes it")

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    cellview = view.active_cellview()
    tops = cellview.layout().top_cells()
    named = [cell for cell in tops if cell.name == source.stem]
    if len(tops) != 1 and len(named) != 1:
        sys.exit(f"{source} has {len(tops)} top cells and none named {source.stem}")
    top = named[0] if named else tops[0]
    cellview.cell = top
    view.max_hier()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{source} holds an empty top cell")

    view.clear_layers()
    for entry in LAYERS:
        layer(view, *entry)
    for name, value in [("background-color", "#ffffff"), ("grid-visible", "false"), ("ruler-color", "#000000"),
                        ("text-visible", "false"), ("bitmap-oversampling", "1")]:
        view.set_config(name, value)

    # scale along the bottom edge, title above
    margin = 0.08 * max(box.width(), box.height())
    label(view, db.DPoint(box.left, box.bottom - margin / 2), db.DPoint(box.right, box.bottom - margin / 2),
          "$D um", lay.Annotation.StyleRuler)
    area = box.width() * box.height()
    label(view, db.DPoint(box.left, box.top + margin / 2), db.DPoint(box.right, box.top + margin / 2),
          f"{top.name}, {box.width():.1f} x {box.height():.1f} um, area {area:,.0f} um2", lay.Annotation.StyleLine)

    frame = box.enlarged(margin, margin)
    height = max(200, round(WIDTH * frame.height() / frame.width()))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), WIDTH, height, 0, 1, 0, frame, False)
    print(f"{output}: {top.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

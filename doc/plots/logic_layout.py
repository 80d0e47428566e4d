#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 700
BACKGROUND = "#000000"
CELLS = (100, 0)
DIE = (235, 0)
METALS = (
    ("M1", 19, 0x28508C, "blue"),
    ("M2", 20, 0x8C2C2C, "red"),
    ("M3", 30, 0x38B838, "green"),
    ("M4", 40, 0xF0B000, "amber"),
    ("M5", 50, 0xC060FF, "violet"),
    ("M6", 60, 0x00D8D8, "cyan"),
    ("M7", 70, 0xFFFFFF, "white"),
)


def newest_gds(folder):
    path = Path(folder)
    if path.is_file():
        return path
    if not path.is_dir():
        sys.exit(f"{folder} does not exist; run the flow first")
    layouts = sorted(path.rglob("6_final.gds"), key=lambda layout: layout.stat().st_mtime)
    if not layouts:
        sys.exit(f"no 6_final.gds under {folder}; run the flow first")
    return layouts[-1]


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set; it must point at the OpenROAD flow")
    path = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        sys.exit(f"no ASAP7 layer properties at {path}")
    return path


# the platform's colours are near-white pastels that blur the metals together, so the shown layers
# are recoloured and the platform's list keeps only their order and names
def style(view):
    colours = {(layer, 0): colour for _, layer, colour, _ in METALS}
    cells = None
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current().dup()
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in colours or source in (CELLS, DIE)
        properties.transparent = False
        properties.dither_pattern = 0
        properties.width = 1 if source in (CELLS, DIE) else 0
        if source in colours:
            properties.fill_color = properties.frame_color = colours[source]
        elif source == CELLS:
            properties.fill_color = 0x181C22
            properties.frame_color = 0x3C4654
            cells = properties
        elif source == DIE:
            properties.frame_color = 0x808080
            properties.dither_pattern = 1
        view.set_layer_properties(node, properties)
        node.next()

    # later layers are drawn over earlier ones, and the list puts the cell outlines after the metals
    if cells is not None:
        node = view.begin_layers()
        while not node.at_end():
            if (node.current().source_layer, node.current().source_datatype) == CELLS:
                view.delete_layer(node)
                break
            node.next()
        view.insert_layer(view.begin_layers(), cells)


def label(view, start, end, text):
    note = lay.Annotation()
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.p1 = start
    note.p2 = end
    note.fmt = text
    note.main_position = lay.Annotation.PositionCenter
    note.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(note)


def main(folder, output):
    # a failed run leaves no picture, so an old one is never taken for this run's
    Path(output).unlink(missing_ok=True)
    gds = newest_gds(folder)
    properties = layer_properties()

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("ruler-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        sys.exit(f"cannot read {gds}: {error}")
    view.load_layer_props(str(properties))
    style(view)
    view.max_hier()

    layout = view.cellview(0).layout()
    cell = view.cellview(0).cell
    routed = [name for name, layer, _, _ in METALS
              if (index := layout.find_layer(layer, 0)) is not None and not cell.bbox_per_layer(index).empty()]
    if not routed:
        sys.exit(f"{gds} holds no shapes on M1 to M7")

    # title and colour key
    box = cell.dbbox()
    width, height = box.width(), box.height()
    top = box.top + 0.03 * height
    label(view, db.DPoint(box.left, top), db.DPoint(box.right, top),
          f"{cell.name} routed on ASAP7, die {width:.1f} x {height:.1f} um")
    bottom = box.bottom - 0.05 * height
    key = "  ".join(f"{name} {colour}" for name, _, _, colour in METALS if name in routed)
    label(view, db.DPoint(box.left, bottom), db.DPoint(box.right, bottom), key)

    target = db.DBox(box.left, box.bottom - 0.1 * height, box.right, box.top + 0.1 * height)
    try:
        view.save_image_with_options(output, SIZE, SIZE, 0, 1, 0, target, False)
    except RuntimeError as error:
        sys.exit(f"cannot write {output}: {error}")
    if not Path(output).is_file() or Path(output).stat().st_size == 0:
        sys.exit(f"klayout wrote no picture to {output}")
    print(f"wrote {output} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: logic_layout.py FLOW_FOLDER_OR_GDS OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

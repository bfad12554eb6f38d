# Layout picture of a GDS

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1000

# SG13G2 layers: name, colour, dither pattern (0 solid, 1 hollow, 2 and 3 dots, 5 and 9 hatching)
STYLES = {
    (31, 0): ("NWell", 0x8c8c8c, 1),
    (1, 0): ("Activ", 0x00a000, 5),
    (14, 0): ("pSD", 0xc08000, 1),
    (7, 0): ("nSD", 0x008080, 1),
    (44, 0): ("ThickGateOx", 0x804000, 1),
    (5, 0): ("GatPoly", 0xd00000, 9),
    (6, 0): ("Cont", 0x000000, 0),
    (8, 0): ("Metal1", 0x0050ff, 5),
    (19, 0): ("Via1", 0x0030a0, 0),
    (10, 0): ("Metal2", 0xc000c0, 9),
    (29, 0): ("Via2", 0x800080, 0),
    (30, 0): ("Metal3", 0x00a0a0, 5),
    (49, 0): ("Via3", 0x006060, 0),
    (50, 0): ("Metal4", 0xa0a000, 9),
    (66, 0): ("Via4", 0x606000, 0),
    (67, 0): ("Metal5", 0xff8000, 5),
    (36, 0): ("MIM", 0x800000, 3),
    (129, 0): ("Vmim", 0x600000, 0),
    (125, 0): ("TopVia1", 0x404040, 0),
    (126, 0): ("TopMetal1", 0x7070ff, 9),
    (133, 0): ("TopVia2", 0x202020, 0),
    (134, 0): ("TopMetal2", 0x60c060, 9),
    (189, 4): ("prBoundary", 0x000000, 1),
}

# Colours for layers outside the table
SPARE = [0x1f77b4, 0xff7f0e, 0x2ca02c, 0xd62728, 0x9467bd, 0x8c564b, 0xe377c2, 0x7f7f7f, 0xbcbd22, 0x17becf]


def style_for(layer, datatype, spare_index):
    if (layer, datatype) in STYLES:
        return STYLES[(layer, datatype)]
    base = STYLES.get((layer, 0))

    # Pins and labels take their metal's colour, drawn hollow
    if base is not None:
        return (f"{base[0]}.{datatype}", base[1], 1)
    return (f"{layer}/{datatype}", SPARE[spare_index % len(SPARE)], 1)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1], sys.argv[2]

    # Load the layout
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")

    # Leave out the pin names, which crowd each other along the edges
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    view.select_cell(top.cell_index(), index)
    bbox = top.dbbox()

    # Give every layer its colour, lowest layer first
    view.clear_layers()
    spare_index = 0
    layers = sorted(layout.layer_infos(), key=lambda info: (info.layer, info.datatype))
    for info in layers:
        if (info.layer, info.datatype) not in STYLES and (info.layer, 0) not in STYLES:
            spare_index += 1
        name, colour, dither = style_for(info.layer, info.datatype, spare_index)
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1

        # Draw boundaries and labels of the top cell only, to keep the picture clear
        if info.datatype in (4, 25):
            props.set_upper_hier_level(1, False)
        view.insert_layer(view.end_layers(), props)

    # Size the picture to the cell
    margin = 0.05 * max(bbox.width(), bbox.height())
    frame = db.DBox(bbox.left - margin, bbox.bottom - 2.5 * margin, bbox.right + margin, bbox.top + 1.5 * margin)
    height = int(round(WIDTH * frame.height() / frame.width()))
    height = max(200, min(MAX_HEIGHT, height))
    view.max_hier()
    view.zoom_box(frame)

    # Add the scale bar and the title
    decade = 10 ** math.floor(math.log10(bbox.width() / 4))
    bar = max(step * decade for step in (1, 2, 5) if step * decade <= bbox.width() / 4)
    ruler = lay.Annotation()
    y = bbox.bottom - 2.0 * margin
    ruler.p1 = db.DPoint(bbox.left, y)
    ruler.p2 = db.DPoint(bbox.left + bar, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar:g} um"
    view.insert_annotation(ruler)
    title = lay.Annotation()
    title.p1 = db.DPoint(bbox.left, bbox.top + margin)
    title.p2 = db.DPoint(bbox.right, bbox.top + margin)
    title.style = lay.Annotation.StyleLine
    title.fmt = f"{top.name}: {bbox.width():.1f} x {bbox.height():.1f} um (generated from {os.path.basename(gds)})"
    view.insert_annotation(title)

    # Write the picture
    view.save_image(png, WIDTH, height)
    print(f"layout_png: wrote {png}, {WIDTH} x {height} px, {os.path.getsize(png) // 1024} KB, "
          f"generated from {gds} (cell {top.name}, {bbox.width():.2f} x {bbox.height():.2f} um)")


if __name__ == "__main__":
    main()

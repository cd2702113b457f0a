import sys

import klayout.db as db
import klayout.lay as lay

# LAYER STYLE: (layer, datatype): (colour, dither pattern)
STYLE = {
    (64, 18): (0x9090e0, 5), (64, 20): (0x70b070, 5), (65, 20): (0x00a000, 1), (65, 44): (0x008080, 1),
    (66, 20): (0xe03030, 1), (66, 13): (0xffa0a0, 1), (67, 20): (0x8080ff, 1), (68, 20): (0x4060ff, 1),
    (69, 20): (0xd040d0, 1), (70, 20): (0x00c0c0, 1), (71, 20): (0xc08000, 1), (72, 20): (0xa0a0a0, 5),
    (89, 44): (0x606060, 5),
}
LABEL = (250, 0)
NAMES = {"gm_cell": "gm_cell", "cm_array": "C_m", "coupling": "coupling", "cmfb_amp": "CMFB",
         "servo": "servo", "cloop": "C_loop", "rectifier": "rectifier", "vtoi": "V-to-I"}


def own_box(layout, cell):
    """Box of the cell's own shapes, without its instances."""
    box = db.Box()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box += shape.bbox()
    return box.to_dtype(layout.dbu)


def label_blocks(layout, top):
    """Replaces the port labels by block names, placed two levels down. A block that holds
    another named block is labelled at the centre of its own shapes."""
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
    shapes = top.shapes(layout.layer(*LABEL))
    for first in top.each_inst():
        child = first.cell
        places = [(child, first.dcplx_trans)]
        places += [(inner.cell, first.dcplx_trans * inner.dcplx_trans) for inner in child.each_inst()]
        for cell, trans in places:
            name = NAMES.get(cell.name)
            if name is None:
                continue
            if cell.name == "rectifier":
                name += " A" if trans.is_mirror() else " B"
            nested = any(inner.cell.name in NAMES for inner in cell.each_inst())
            centre = (trans * (own_box(layout, cell) if nested else cell.dbbox())).center()
            text = db.DText(name, db.DTrans(centre.x, centre.y))
            text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
            shapes.insert(text)


def main(gds, png, width=1600):
    view = lay.LayoutView(True)
    view.load_layout(gds)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    label_blocks(layout, top)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "12")
    view.set_config("grid-visible", "false")
    view.add_missing_layers()
    view.max_hier()

    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in STYLE or key == LABEL
        if key in STYLE:
            colour, dither = STYLE[key]
            node.fill_color = node.frame_color = colour
            node.dither_pattern = dither
        view.set_layer_properties(item, node)
        item.next()

    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(5.0, 5.0))
    view.save_image(png, width, height)
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

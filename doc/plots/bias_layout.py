"""Generates the committed doc/plots/bias_layout.png from build/gds/bias.gds (make plots, inside klayout -zz -r)."""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "bias.gds"
OUT = Path(__file__).resolve().with_suffix(".png")
LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

WIDTH, HEIGHT = 1000, 560

# Vmim: the MIM via array, dense enough to hide the plate and the labels on it
HIDDEN = {(129, 0)}

# labels as polygons of the default text generator, kept in memory only; a dark halo under each
LABEL_LAYER = pya.LayerInfo(1000, 0)
HALO_LAYER = pya.LayerInfo(1001, 0)
LABEL_SIZE = 2.0
HALO = 0.3

# groups by kit PCell: label, placement against the group's box
GROUPS = [("nmos", "nMOS row", "below"), ("pmos", "pMOS row", "above"),
          ("rsil", "XRS", "centre"), ("cmim", "XCSW", "centre")]


def hide(view):
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            hidden = node.dup()
            hidden.visible = False
            view.set_layer_properties(it, hidden)
        it.next()


def group_box(top, prefix):
    """Union of the boxes of every instance of a kit PCell (nmos, nmos$1, ...)."""
    box = pya.DBox()
    for inst in top.each_inst():
        if inst.cell.name.split("$")[0] == prefix:
            box += inst.dbbox()
    return box


def label(ly, top, text, x, y, size):
    generator = pya.TextGenerator.default_generator()
    glyphs = generator.text(text, ly.dbu, size / (generator.height() * generator.dbu()))
    box = glyphs.bbox()
    glyphs.move(pya.DVector(x - box.width() * ly.dbu / 2, y).to_itype(ly.dbu) - pya.Vector(box.left, box.center().y))
    top.shapes(ly.layer(LABEL_LAYER)).insert(glyphs)
    top.shapes(ly.layer(HALO_LAYER)).insert(glyphs.sized(int(round(HALO / ly.dbu))))


def add_labels(view, ly, top):
    for prefix, text, where in GROUPS:
        box = group_box(top, prefix)
        y = {"below": box.bottom - 1.4, "above": box.top + 1.4, "centre": box.center().y}[where]
        label(ly, top, text, box.center().x, y, LABEL_SIZE)

    # the later layer is drawn on top
    for info, colour in ((HALO_LAYER, 0x000000), (LABEL_LAYER, 0xffffff)):
        node = pya.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}"
        node.frame_color = node.fill_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)


def main():
    view = pya.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    ly = view.cellview(0).layout()
    top = ly.top_cell()
    hide(view)
    add_labels(view, ly, top)
    view.min_hier_levels = 0
    view.max_hier_levels = top.hierarchy_levels() + 1
    view.zoom_fit()
    view.save_image(str(OUT), WIDTH, HEIGHT)
    print(f"bias_layout: wrote {OUT.relative_to(ROOT)}, {WIDTH} x {HEIGHT}, {OUT.stat().st_size} bytes")


if __name__ == "__main__":
    main()

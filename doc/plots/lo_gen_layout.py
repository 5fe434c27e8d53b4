"""Generates the committed doc/plots/lo_gen_layout.png from build/gds/lo_gen.gds (make plots, inside klayout -zz -r)."""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "lo_gen.gds"
OUT = Path(__file__).resolve().with_suffix(".png")
LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

WIDTH = 900

# labels as polygons of the default text generator, kept in memory only; a dark halo under each
LABEL_LAYER = pya.LayerInfo(1000, 0)
HALO_LAYER = pya.LayerInfo(1001, 0)
LABEL_SIZE = 2.4
HALO = 0.3


def label(ly, top, text, x, y):
    generator = pya.TextGenerator.default_generator()
    glyphs = generator.text(text, ly.dbu, LABEL_SIZE / (generator.height() * generator.dbu()))
    box = glyphs.bbox()
    glyphs.move(pya.DVector(x - box.width() * ly.dbu / 2, y).to_itype(ly.dbu) - pya.Vector(box.left, box.center().y))
    top.shapes(ly.layer(LABEL_LAYER)).insert(glyphs)
    top.shapes(ly.layer(HALO_LAYER)).insert(glyphs.sized(int(round(HALO / ly.dbu))))


def add_labels(view, ly, top):
    # phase cells numbered as their lo pins, found by the pin text above each
    pins = {}
    for shape in top.shapes(ly.find_layer(30, 25)).each():
        if shape.is_text():
            pins[shape.text.string] = shape.dtext.position()
    for inst in top.each_inst():
        box = inst.dbbox()
        if inst.cell.name == "lo_count":
            label(ly, top, "flip-flop 1", box.left + box.width() * 0.2, box.center().y)
            label(ly, top, "flip-flop 2", box.right - box.width() * 0.2, box.center().y)
            label(ly, top, "clock buffer", 0.0, box.top + 1.6)
            continue
        for name, point in pins.items():
            if name.startswith("lo") and box.left < point.x < box.right and box.bottom - 1 < point.y < box.top + 1:
                label(ly, top, f"phase {name[2:]}", box.center().x, box.center().y)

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
    add_labels(view, ly, top)
    view.min_hier_levels = 0
    view.max_hier_levels = top.hierarchy_levels() + 1
    view.zoom_fit()
    box = top.dbbox()
    height = int(round(WIDTH * box.height() / box.width())) + 20
    view.save_image(str(OUT), WIDTH, height)
    print(f"lo_gen_layout: wrote {OUT.relative_to(ROOT)}, {WIDTH} x {height}, {OUT.stat().st_size} bytes")


if __name__ == "__main__":
    main()

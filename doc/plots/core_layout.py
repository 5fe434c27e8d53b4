"""Generates the committed doc/plots/core_layout.png from build/gds/core.gds (make plots, inside klayout -zz -r)."""

import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "core.gds"
OUT = Path(__file__).resolve().with_suffix(".png")
LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# klayout -r does not put the layout folder on the path
sys.path.insert(0, str(ROOT / "layout"))
from core import COLUMNS  # noqa: E402

WIDTH, HEIGHT = 1000, 950

# Vmim: the MIM via arrays, dense enough to hide the plates and the labels on them
HIDDEN = {(129, 0)}

# labels as polygons of the default text generator, kept in memory only; a dark halo under each
LABEL_LAYER = pya.LayerInfo(1000, 0)
HALO_LAYER = pya.LayerInfo(1001, 0)
LABEL_SIZE = 5.0
LABEL_SMALL = 3.6
LABEL_GAP = 8.0
HALO = 0.5
MIM = (36, 0)


def hide(view):
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            hidden = node.dup()
            hidden.visible = False
            view.set_layer_properties(it, hidden)
        it.next()


def blocks(top):
    """Instance boxes of the top cell by cell name, left to right."""
    boxes = {}
    for inst in top.each_inst():
        boxes.setdefault(inst.cell.name, []).append(inst.dbbox())
    return {name: sorted(found, key=lambda box: box.left) for name, found in boxes.items()}


def plates(ly, top, name):
    """Largest MIM plate of each instance of cell name, left to right."""
    mim = ly.find_layer(*MIM)
    found = []
    for inst in top.each_inst():
        if inst.cell.name != name:
            continue
        it = inst.cell.begin_shapes_rec(mim)
        boxes = []
        while not it.at_end():
            boxes.append(inst.dcplx_trans * it.dtrans() * it.shape().dbbox())
            it.next()
        found.append(max(boxes, key=lambda box: box.area()))
    return sorted(found, key=lambda box: box.left)


def label(ly, top, text, x, y, size, centred=True):
    generator = pya.TextGenerator.default_generator()
    glyphs = generator.text(text, ly.dbu, size / (generator.height() * generator.dbu()))
    box = glyphs.bbox()
    left = x - box.width() * ly.dbu / 2 if centred else x
    glyphs.move(pya.DVector(left, y).to_itype(ly.dbu) - pya.Vector(box.left, box.center().y))
    top.shapes(ly.layer(LABEL_LAYER)).insert(glyphs)
    top.shapes(ly.layer(HALO_LAYER)).insert(glyphs.sized(int(round(HALO / ly.dbu))))


def add_labels(view, ly, top):
    found = blocks(top)
    quad, bias = found["mixer"][0], found["aux_bias"][0]
    label(ly, top, "switch quad", bias.left, quad.center().y, LABEL_SIZE, centred=False)
    label(ly, top, "aux bias", bias.center().x, bias.bottom - LABEL_GAP, LABEL_SIZE)
    for (phase, _), box in zip(COLUMNS, plates(ly, top, "aux_gm")):
        label(ly, top, f"aux {phase}", box.center().x, box.center().y, LABEL_SIZE)
    for box in plates(ly, top, "hpf"):
        label(ly, top, "high-pass", box.center().x, box.center().y, LABEL_SMALL)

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
    print(f"core_layout: wrote {OUT.relative_to(ROOT)}, {WIDTH} x {HEIGHT}, {OUT.stat().st_size} bytes")


if __name__ == "__main__":
    main()

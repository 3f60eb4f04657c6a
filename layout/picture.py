"""Draw a built GDS as a PNG with the kit's layer colours, its device groups outlined and
named, and a scale bar.

    python3 layout/picture.py GDS PNG
"""
import io
import math
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

LONG_SIDE_PX = 1100
DPI = 100
COLOURS = 96
MARGIN_PX = 24
LABEL_GAP_PX = 12
SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
         "TopMetal1", "MIM", "NWell", "PolyRes", "Cont"}
INSTANCE_NAME = 61

# group name and its instances, by name
GROUPS = {
    "rolda_ota": [
        ("input pair", r"xin[pn]_|xidummy_"),
        ("tail", r"xtail$"),
        ("folding sinks", r"xs[cf][pn]_|xsdummy_"),
        ("nmos cascodes", r"xnc[pn]$"),
        ("pmos cascodes", r"xpc[pn]$"),
        ("loads", r"xl[pn](_b)?$"),
        ("second stage", r"xd[pn]$"),
        ("second stage loads", r"xld[pn]$"),
        ("Miller capacitors", r"xcc[pn]\d$"),
        ("nulling resistors", r"xrz[pn]$"),
        ("hold switches", r"xh[pn]$"),
        ("gate line switches", r"xs[np]1"),
    ],
    "rolda_cmfb": [
        ("tail", r"xt[ab]$"),
        ("error pair", r"xe[rs]_|xedummy_"),
        ("cascodes", r"xc[rs]$|xcdummy_"),
        ("diode loads", r"xd[rs]$|xddummy_"),
        ("switches", r"xsw$|xtie$"),
        ("hold mirror", r"xhm_|xhs$"),
        ("degeneration", r"xrdeg_"),
    ],
}


def tag(name):
    """Device of a unit: its instance name without the x and the unit number."""
    if "dummy" in name:
        return "d"
    return re.sub(r"_\d+$", "", name)[1:]


def instances(layout, top):
    boxes = {}
    for instance in top.each_inst():
        name = instance.property(INSTANCE_NAME) or instance.cell.name
        boxes[name] = instance.dbbox()
    return boxes


def clusters(boxes, dbu):
    """Outlines of the boxes, joined where they lie within a micron of each other."""
    grow = round(1.0 / dbu)
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(dbu))
    merged = region.sized(grow).merged().sized(-grow)
    return [polygon.bbox().to_dtype(dbu) for polygon in merged.each()]


def render(path, box, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        name, _, purpose = layer.name.partition(".")
        layer.visible = name in SHOWN and purpose.startswith("drawing")
    view.max_hier()
    pixels = view.get_pixels_with_options(width, height, 0, 0, 0, box)
    return Image.open(io.BytesIO(pixels.to_png_data()))


def scale_length(width):
    """A round length near a fifth of the width."""
    target = width / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def keep_inside(text, axes, box):
    """Move a text sideways into the picture, and give its extent in pixels."""
    extent = text.get_window_extent(axes.figure.canvas.get_renderer())
    left, right = axes.transData.inverted().transform([[extent.x0, 0], [extent.x1, 0]])[:, 0]
    x, y = text.get_position()
    shift = max(0, box.left - left) - max(0, right - box.right)
    text.set_position((x + shift, y))
    return text.get_window_extent(axes.figure.canvas.get_renderer())


def draw(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cells()[0]
    cell = top.dbbox()
    groups = GROUPS.get(top.name)
    if groups is None:
        raise SystemExit(f"picture.py: no device groups listed for {top.name}")

    # room below the cell for the scale bar
    margin = MARGIN_PX * max(cell.width(), cell.height()) / LONG_SIDE_PX
    box = db.DBox(cell.left - margin, cell.bottom - 3 * margin,
                  cell.right + margin, cell.top + margin)
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    image = render(gds, box, width, height)

    figure = plt.figure(figsize=(width / DPI, height / DPI), dpi=DPI)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.axis("off")
    plate = {"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1.0}

    # every unit is tagged with its device, so a group named once is still readable
    # where its other outlines had no room for the name
    units = instances(layout, top)
    named = set()
    placed = []
    for label, pattern in groups:
        members = {name: unit for name, unit in units.items() if re.match(pattern, name)}
        named.update(members)
        for name, unit in members.items():
            axes.text(unit.center().x, unit.center().y, tag(name), fontsize=7, ha="center",
                      va="center", bbox=plate)
        for outline in sorted(clusters(members.values(), layout.dbu), key=lambda b: b.left):
            axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(),
                                     outline.height(), fill=False, edgecolor="black",
                                     linewidth=1.0))
            # above the outline, or below it where another name is in the way
            for y, side in ((outline.top, "bottom"), (outline.bottom, "top")):
                text = axes.text(outline.center().x, y, label, fontsize=9, weight="bold",
                                 ha="center", va=side, bbox=plate)
                extent = keep_inside(text, axes, box)
                if any(extent.padded(LABEL_GAP_PX).overlaps(other) for other in placed):
                    text.remove()
                else:
                    placed.append(extent)
                    break
    missing = sorted(set(units) - named)
    if missing:
        print(f"picture.py: {top.name} instances in no group: {' '.join(missing)}",
              file=sys.stderr)

    length = scale_length(cell.width())
    y = cell.bottom - 2 * margin
    axes.plot([cell.left, cell.left + length], [y, y], color="black", linewidth=3,
              solid_capstyle="butt")
    axes.text(cell.left + length + margin / 2, y, f"{length:g} um", fontsize=9, ha="left",
              va="center")
    axes.text(cell.right, y, f"{top.name}, {cell.width():.2f} x {cell.height():.2f} um",
              fontsize=9, ha="right", va="center")

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    # a palette keeps the file small
    picture = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    picture.save(png, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py GDS PNG")
    draw(sys.argv[1], sys.argv[2])

# ==============================================================================
# picture.py    PNG of a layout for review
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.lay as klay  # noqa: E402

from avel import tech  # noqa: E402

COLOURS = {
    "nwell": 0x9a9a9a, "diff": 0x00cc66, "tap": 0x99ff33, "poly": 0xff3333, "licon": 0x000000,
    "li": 0x9966ff, "mcon": 0x333333, "met1": 0x3399ff, "via": 0x111111, "met2": 0xff66cc,
    "via2": 0x660066, "met3": 0x00a0a0, "capm": 0x996600, "via3": 0x333300, "met4": 0xcc3300,
    "nsdm": 0x66ffff, "psdm": 0xffcc00, "npc": 0xcc9966, "lvtn": 0x996633,
    "mark_ring": 0xff0000, "mark_dummy": 0xff8800, "mark_row": 0xff8800, "boundary": 0x000000,
}
HOLLOW = {"nwell", "nsdm", "psdm", "npc", "lvtn", "mark_ring", "mark_dummy", "mark_row", "boundary"}


def render(gds, png, width=1600, height=1000):
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, colour in COLOURS.items():
        number, datatype = tech.LAYERS[name]
        props = klay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in HOLLOW else (5 if name in ("met1", "met2", "met3", "met4") else 0)
        props.width = 2 if name in HOLLOW else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m avel.views.picture LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    render(args[0], args[1])
    return 0


# klayout -zz -rd gds=IN.gds -rd png=OUT.png -r avel/views/picture.py
if "gds" in globals() and "png" in globals():
    render(globals()["gds"], globals()["png"])
elif __name__ == "__main__":
    sys.exit(main())

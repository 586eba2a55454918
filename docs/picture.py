"""Writes a small PNG of a cell's GDS for the datasheets.

Run: klayout -zz -r docs/picture.py -rd gds=build/gds/CELL.gds -rd png=docs/datasheets/CELL.png
"""
import pya

COLOURS = {  # IHP SG13G2 GDS layer: (fill colour, frame colour)
    (31, 0): 0xd0f0d0, (1, 0): 0x40c040, (14, 0): 0xe0c060, (5, 0): 0xe04040,
    (6, 0): 0x202020, (8, 0): 0x4060ff, (19, 0): 0x000080, (10, 0): 0xc060c0,
    (29, 0): 0x600060, (30, 0): 0x40c0c0, (128, 0): 0xff8080, (111, 0): 0xc0c0c0,
    (67, 0): 0xa0a0ff, (36, 0): 0xff60ff, (126, 0): 0xe0a040, (125, 0): 0x804000,
    (133, 0): 0x306030, (134, 0): 0x60c060,
}


def main():
    view = pya.LayoutView()
    view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.clear_layers()
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        props = pya.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if info.layer in (31, 14, 111) else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 480)  # noqa: F821


main()

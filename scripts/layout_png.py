import sys

import klayout.lay as lay

# Drawn layers and their colours, bottom to top: wells, diffusion, poly, contacts, Metal1 to Metal4
LAYERS = [
    ((31, 0), 0xb0d8b0, 1),    # NWell
    ((1, 0), 0x2e9e2e, 5),     # Activ
    ((14, 0), 0xe0a040, 1),    # pSD
    ((5, 0), 0xd03020, 9),     # GatPoly
    ((6, 0), 0x202020, 0),     # Cont
    ((8, 0), 0x3060e0, 2),     # Metal1
    ((19, 0), 0x202020, 0),    # Via1
    ((10, 0), 0xa040c0, 3),    # Metal2
    ((29, 0), 0x202020, 0),    # Via2
    ((30, 0), 0xe07000, 4),    # Metal3
    ((49, 0), 0x202020, 0),    # Via3
    ((50, 0), 0x008080, 8),    # Metal4
]


def render(gds, png, size, layers=LAYERS, margin=0.5, texts=False):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), colour, dither in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(margin, margin)
    # the longer side gets size pixels
    scale = size / max(box.width(), box.height())
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    view.save_image_with_options(str(png), width, height, 1, 2, 0, box, False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)

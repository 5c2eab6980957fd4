import argparse

import klayout.lay as lay

# GDS layer, datatype, colour
LAYERS = [
    ((64, 20), "#b0d0ff", "nwell"),
    ((65, 20), "#30b030", "diff"),
    ((66, 20), "#e03030", "poly"),
    ((67, 20), "#a060ff", "li1"),
    ((68, 20), "#3070ff", "met1"),
    ((69, 20), "#e0a000", "met2"),
    ((70, 20), "#20c0c0", "met3"),
    ((89, 44), "#ff60c0", "capm"),
    ((71, 20), "#808080", "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if layer < 70 else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()

"""Picture of a GDS for the documents, with a caption that names its source"""

import sys

import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw

# drawn layers and their colours
COLOURS = {
    (64, 20): 0x707070, (64, 18): 0x404040, (65, 20): 0x00aa00, (65, 44): 0x006600,
    (66, 20): 0xdd0000, (66, 13): 0xaa5500, (68, 20): 0x3050ff, (69, 20): 0xff00ff,
    (70, 20): 0x00cccc, (71, 20): 0xcccc00, (89, 44): 0xff8800,
}
WIDTH, HEIGHT = 700, 1300


def main():
    source, target, caption = sys.argv[1:4]
    view = lay.LayoutView()
    view.load_layout(source)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)

    # caption strip under the drawing
    image = Image.open(target).convert("RGB")
    framed = Image.new("RGB", (WIDTH, HEIGHT + 40), "white")
    framed.paste(image, (0, 0))
    ImageDraw.Draw(framed).text((8, HEIGHT + 12), caption, fill="black")
    framed.save(target)


if __name__ == "__main__":
    main()

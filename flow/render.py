"""Picture of the routed sevlume_cal for the documents, with a caption that names its source"""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers and their colours
COLOURS = {
    (65, 20): 0x00aa00, (66, 20): 0xdd0000, (67, 20): 0xaa55ff, (68, 20): 0x3050ff,
    (69, 20): 0xff00ff, (70, 20): 0x00cccc, (71, 20): 0xcccc00, (72, 20): 0xff8800,
}
CAPTION_LAYER = (255, 0)
WIDTH, HEIGHT = 640, 700


def main():
    source, target, caption = sys.argv[1:4]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()

    # caption as shapes under the block, so the picture needs no imaging library
    generator = db.TextGenerator.default_generator()
    height = box.width() / 40.0
    text = generator.text(caption, layout.dbu, height)
    height *= min(1.0, box.width() / (text.bbox().width() * layout.dbu))
    text = generator.text(caption, layout.dbu, height)
    text.move(db.Vector(int(box.left / layout.dbu), int((box.bottom - 3.0 * height) / layout.dbu)))
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.add_missing_layers()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        key = (properties.source_layer, properties.source_datatype)
        colour = 0x000000 if key == CAPTION_LAYER else COLOURS.get(key)
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0 if key == CAPTION_LAYER else 1
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Layout picture of a GDS cell

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype, colour, KLayout dither pattern, name
LAYERS = [
    ((64, 20), '#d8f0d8', 0, 'nwell'),
    ((65, 20), '#40a040', 0, 'diff'),
    ((66, 20), '#e07060', 0, 'poly'),
    ((68, 20), '#4060e0', 2, 'metal1'),
    ((69, 20), '#d040d0', 3, 'metal2'),
    ((70, 20), '#20a0a0', 4, 'metal3'),
    ((89, 44), '#806000', 5, 'mim'),
    ((71, 20), '#a08000', 5, 'metal4'),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('gds')
    parser.add_argument('png')
    parser.add_argument('--cell', default=None)
    parser.add_argument('--width', type=int, default=900)
    arguments = parser.parse_args()

    # load the layout and pick the top cell
    print('reading %s' % arguments.gds)
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
    if top is None:
        sys.exit('no cell %s in %s' % (arguments.cell, arguments.gds))
    view.select_cell(top.cell_index(), index)

    # show the main layers only
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        node = lay.LayerProperties()
        node.source = '%d/%d@%d' % (layer, datatype, index + 1)
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # draw a picture with the cell's aspect ratio
    box = top.dbbox()
    height = max(200, int(arguments.width * box.height() / max(box.width(), 1e-3)))
    print('cell %s, %.1f x %.1f um, writing %s' % (top.name, box.width(), box.height(), arguments.png))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
"""Render a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds')
    parser.add_argument('png')
    parser.add_argument('--top', required=True)
    parser.add_argument('--size', type=int, default=900, help='width in pixels')
    options = parser.parse_args()

    layers = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    if not os.path.isfile(layers):
        print('plot_layout: no layer properties at %s' % layers, file=sys.stderr)
        return 2
    if not os.path.isfile(options.gds):
        print('plot_layout: no GDS at %s' % options.gds, file=sys.stderr)
        return 2

    view = lay.LayoutView()
    index = view.load_layout(options.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(options.top):
        print('plot_layout: no cell %s in %s' % (options.top, options.gds), file=sys.stderr)
        return 2
    view.active_cellview().cell_name = options.top
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()

    box = layout.cell(options.top).dbbox()
    height = max(1, int(options.size * box.height() / max(box.width(), 1e-9)))
    view.save_image(options.png, options.size, height)
    print('%s: %s, %.1f x %.1f um' % (options.png, options.top, box.width(), box.height()))
    return 0


if __name__ == '__main__':
    sys.exit(main())

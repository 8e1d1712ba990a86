#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing on an SG13G2 GDS."""
import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    'Activ': (1, 0),
    'nSD_block': (7, 21),
    'pSD': (14, 0),
    'NWell': (31, 0),
    'PWell_block': (46, 21),
    'Metal1': (8, 0),
    'Metal2': (10, 0),
    'Metal3': (30, 0),
    'Metal4': (50, 0),
    'Metal5': (67, 0),
    'TopMetal2': (134, 0),
}

TIE_DISTANCE = 20.0

# rule, layers, wider than, parallel run above, least space (um)
WIDE_RULES = [
    ('m1_e', ['Metal1'], 0.3, 1.0, 0.22),
    ('m1_f', ['Metal1'], 10.0, 10.0, 0.6),
    ('mn_e', ['Metal2', 'Metal3', 'Metal4', 'Metal5'], 0.39, 1.0, 0.24),
    ('mn_f', ['Metal2', 'Metal3', 'Metal4', 'Metal5'], 10.0, 10.0, 0.6),
    ('tm2_br', ['TopMetal2'], 5.0, 50.0, 5.0),
]

SEARCH_STEPS = 40
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError('cannot read %s: %s' % (path, error))
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError('no cell %s in %s' % (top_name, path))
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError('%s has %d top cells; name one with --top' % (path, len(tops)))
        top = tops[0]
    return layout, top


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def grown(shapes, radius):
    # a 64-gon inscribed in the circle, so distances read slightly long, never short
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    result = shapes.minkowski_sum(db.Polygon(points))
    result += shapes
    result.merge()
    return result


def tie_distance(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, 'Activ')
    psd = region(layout, top, 'pSD')
    nwell = region(layout, top, 'NWell')
    pwell = db.Region(top.bbox()) - nwell - region(layout, top, 'PWell_block')
    nactive = (activ - (psd + region(layout, top, 'nSD_block'))) & pwell
    ties = activ & psd & pwell
    nactive.merge()
    if nactive.is_empty():
        raise LayoutError('no N+ Activ outside NWell: nothing for LU.b to measure')

    limit = round(TIE_DISTANCE / dbu)
    violations = (nactive - grown(ties, limit)).count() if not ties.is_empty() else nactive.count()
    if ties.is_empty():
        return None, violations

    low, high = 0, round(math.hypot(top.bbox().width(), top.bbox().height())) + 1
    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nactive - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


def wide_spacing(layout, top, layers, width, run, space):
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    window = round((2 * space + 0.5) / dbu)
    violations = 0
    closest = None
    for name in layers:
        metal = region(layout, top, name)
        if metal.is_empty():
            continue
        # opening by half the width keeps only the parts wider than it
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if closest is None or distance < closest:
                closest = distance
            if distance < space - dbu / 2:
                violations += 1
    return closest, violations


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    figures = []
    worst, count = tie_distance(layout, top)
    if worst is not None:
        figures.append(('lu_b_worst_um', worst))
    figures.append(('lu_b_violations', count))
    total = 0
    for rule, layers, width, run, space in WIDE_RULES:
        closest, count = wide_spacing(layout, top, layers, width, run, space)
        if closest is not None:
            figures.append(('%s_space_um' % rule, closest))
        figures.append(('%s_violations' % rule, count))
        total += count
    figures.append(('wide_space_violations', total))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds')
    parser.add_argument('--top', help='cell to measure (default: the only top cell)')
    parser.add_argument('--check', action='store_true', help='exit 1 on any violation')
    options = parser.parse_args()
    try:
        figures = measure(options.gds, options.top)
    except LayoutError as error:
        print('layout_rules: %s' % error, file=sys.stderr)
        return 2
    for name, value in figures:
        print('%s = %s' % (name, round(value, 4) if isinstance(value, float) else value))
    violations = [name for name, value in figures if name.endswith('_violations') and value]
    if options.check and violations:
        print('layout_rules: %s broken' % ', '.join(violations), file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Smallest VDS - VDSAT over the devices of one block, from ngspice 'show' tables.

The deck writes each operating point with `show n : vsat vgs ids vds w l > FILE`.
Device names in a drawn block are the extractor's, so the block is picked by its
instance path and, where a figure wants some devices only, by their width and
length. Dummies (gate tied to source), diodes (drain tied to gate) and the kit's
resistors, which report no operating point, are left out.
"""
import argparse
import sys

PARAMETERS = ('vsat', 'vgs', 'ids')
OPTIONAL = ('vds', 'w', 'l')
DUMMY_VGS = 1e-3
DIODE_VDS = 1e-3
SIZE_TOLERANCE = 1e-3
UNKNOWN = '?????????'


class ShowError(Exception):
    pass


def parse(text, source):
    """Return {device: {parameter: value}} from the tables of one show output."""
    devices = {}
    names = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] == 'model' or (words[0].endswith(':') and 'device' in words):
            continue
        if words[0] == 'device':
            names = words[1:]
            repeated = [name for name in names if name in devices or names.count(name) > 1]
            if repeated:
                raise ShowError('%s:%d: %s listed twice (names cut short?)' % (source, number, repeated[0]))
            continue
        if names is None or words[0] not in PARAMETERS + OPTIONAL:
            raise ShowError('%s:%d: unexpected line %r' % (source, number, line.strip()))
        if len(words) - 1 != len(names):
            raise ShowError('%s:%d: %d values for %d devices' % (source, number, len(words) - 1, len(names)))
        for name, word in zip(names, words[1:]):
            if word == UNKNOWN:
                value = None
            else:
                try:
                    value = float(word)
                except ValueError:
                    raise ShowError('%s:%d: %s of %s is %r' % (source, number, words[0], name, word))
            devices.setdefault(name, {})[words[0]] = value
    return devices


def size_matches(values, sizes):
    for width, length in sizes:
        if values.get('w') is None or values.get('l') is None:
            raise ShowError('a size is asked for, but the table has no w and l')
        if (abs(values['w'] - width) <= SIZE_TOLERANCE * width
                and abs(values['l'] - length) <= SIZE_TOLERANCE * length):
            return True
    return False


def worst(devices, scopes, sizes=()):
    """Smallest vsat over the working devices under the scopes (and of the sizes,
    if any are given), with its device and the count."""
    picked = []
    for name, values in devices.items():
        if not any(name.startswith(scope) for scope in scopes):
            continue
        if all(values.get(p) is None for p in PARAMETERS):
            continue
        missing = [p for p in PARAMETERS if values.get(p) is None]
        if missing:
            raise ShowError('%s has no %s' % (name, ', '.join(missing)))
        if abs(values['vgs']) < DUMMY_VGS:
            continue
        if values.get('vds') is not None and abs(values['vds'] - values['vgs']) < DIODE_VDS:
            continue
        if sizes and not size_matches(values, sizes):
            continue
        picked.append((values['vsat'], name))
    if not picked:
        raise ShowError('no device under %s' % ', '.join(scopes))
    margin, name = min(picked)
    return margin, name, len(picked)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('files', nargs='+', help='show outputs, one an operating point')
    parser.add_argument('--scope', action='append', required=True,
                        help='instance path of the block, as show prints it (n.xamp.xota.)')
    parser.add_argument('--size', action='append', default=[], metavar='W,L',
                        help='only devices of this width and length in metres (repeatable)')
    parser.add_argument('--count', type=int, metavar='N',
                        help='exactly this many devices must be picked in each file')
    parser.add_argument('--figure', default='vdsat_margin_mv')
    options = parser.parse_args()

    results = []
    try:
        sizes = []
        for text in options.size:
            try:
                width, length = (float(field) for field in text.split(','))
            except ValueError:
                raise ShowError('--size %r is not W,L' % text)
            sizes.append((width, length))
        for path in options.files:
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError as error:
                raise ShowError('cannot read %s: %s' % (path, error.strerror))
            margin, name, count = worst(parse(text, path), options.scope, sizes)
            if options.count is not None and count != options.count:
                raise ShowError('%s: %d devices picked, %d expected' % (path, count, options.count))
            print('%s: %d devices, smallest margin %.1f mV at %s' % (path, count, margin * 1e3, name))
            results.append(margin)
    except ShowError as error:
        print('saturation: %s' % error, file=sys.stderr)
        return 2
    print('%s = %.2f' % (options.figure, min(results) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())

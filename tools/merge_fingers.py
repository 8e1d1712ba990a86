#!/usr/bin/env python3
"""Merge the fingers of an extracted block into one device each, for simulation.

Magic gives every drawn finger its own transistor, and ngspice then evaluates
the PSP model once per finger. Fingers that share gate, bulk, model, length and
finger width, and whose source and drain land on the same pair of nets, become
one device with the summed width, the finger count as ng and the summed
junction areas and perimeters. A transistor with drain, gate and source on one
net, or a capacitor with both plates on one net, is a shorted dummy and is
dropped. Every other line is copied unchanged.
"""
import argparse
import re
import sys

MOS_MODEL = re.compile(r'^sg13_(lv|hv)_(n|p)mos$')
SUFFIXES = [('meg', 1e6), ('t', 1e12), ('g', 1e9), ('k', 1e3), ('m', 1e-3),
            ('u', 1e-6), ('n', 1e-9), ('p', 1e-12), ('f', 1e-15), ('a', 1e-18)]
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$')
SUMMED = ('w', 'ad', 'as', 'pd', 'ps')


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError('%s: %r is not a number' % (where, text))
    number, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    if suffix:
        raise NetlistError('%s: unknown suffix in %r' % (where, text))
    return number


def logical_lines(text):
    """Yield (line number, line) with '+' continuations joined."""
    pending = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith('+'):
            if pending is None:
                raise NetlistError('line %d: continuation with nothing before it' % number)
            pending = (pending[0], pending[1] + ' ' + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line.rstrip())
    if pending is not None:
        yield pending


def parse_mos(words, where):
    if len(words) < 6:
        raise NetlistError('%s: transistor with fewer than four nets' % where)
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        if '=' not in word:
            raise NetlistError('%s: %r is not a parameter' % (where, word))
        key, text = word.split('=', 1)
        parameters[key.lower()] = text
    for key in ('w', 'l'):
        if key not in parameters:
            raise NetlistError('%s: %s has no %s' % (where, name, key))
    if 'm' in parameters and value(parameters['m'], where) != 1:
        raise NetlistError('%s: %s has m=%s, which this merge does not handle' % (where, name, parameters['m']))
    fingers = int(round(value(parameters.get('ng', '1'), where)))
    sizes = {key: value(parameters.get(key, '0'), where) for key in SUMMED}
    sizes['l'] = value(parameters['l'], where)
    others = [(k, v) for k, v in parameters.items() if k not in SUMMED + ('l', 'ng', 'm')]
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                fingers=fingers, sizes=sizes, others=others)


def group_key(device):
    # source and drain are interchangeable, so the pair is kept in name order
    first, second = sorted((device['drain'], device['source']))
    finger_width = round(device['sizes']['w'] / device['fingers'] * 1e9)
    return (device['model'], round(device['sizes']['l'] * 1e9), finger_width,
            device['gate'], device['bulk'], first, second, tuple(device['others']))


def merge(text):
    """Return the merged netlist and the counts (devices in, devices out, dropped)."""
    output = []
    groups = {}
    counts = dict(devices=0, merged=0, dropped=0)
    inside = False
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ''
        if head == '.subckt':
            if inside:
                raise NetlistError('line %d: .subckt inside a subcircuit' % number)
            inside = True
        elif head == '.ends':
            if not inside:
                raise NetlistError('line %d: .ends with no .subckt' % number)
            inside = False
            groups = {}
        if head.startswith('x') and len(words) >= 6 and MOS_MODEL.match(words[5]):
            device = parse_mos(words, 'line %d' % number)
            counts['devices'] += 1
            if device['drain'] == device['gate'] == device['source']:
                counts['dropped'] += 1
                continue
            key = group_key(device)
            if key in groups:
                groups[key].append(device)
                continue
            groups[key] = [device]
            output.append(groups[key])
            continue
        if head.startswith('x') and len(words) >= 6 and re.match(r'^sg13_', words[5]) and words[5].endswith('mos'):
            raise NetlistError('line %d: unknown transistor model %s' % (number, words[5]))
        if head.startswith('x') and len(words) >= 4 and words[3] == 'cap_cmim' and words[1] == words[2]:
            counts['dropped'] += 1
            continue
        output.append(line)
    if inside:
        raise NetlistError('no .ends for the last .subckt')
    if counts['devices'] == 0:
        raise NetlistError('no transistor found')

    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        lines.append(format_group(item))
        counts['merged'] += 1
    return '\n'.join(lines) + '\n', counts


def format_group(devices):
    first = devices[0]
    drain, source = first['drain'], first['source']
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for device in devices:
        sizes = dict(device['sizes'])
        # a finger drawn the other way round has its areas on the other side
        if device['drain'] != drain:
            sizes['ad'], sizes['as'] = sizes['as'], sizes['ad']
            sizes['pd'], sizes['ps'] = sizes['ps'], sizes['pd']
        for key in SUMMED:
            totals[key] += sizes[key]
        fingers += device['fingers']
    words = [first['name'], drain, first['gate'], source, first['bulk'], first['model'],
             'w=%.6g' % totals['w'], 'l=%.6g' % first['sizes']['l'], 'ng=%d' % fingers,
             'ad=%.6g' % totals['ad'], 'as=%.6g' % totals['as'],
             'pd=%.6g' % totals['pd'], 'ps=%.6g' % totals['ps']]
    words += ['%s=%s' % pair for pair in first['others']]
    return ' '.join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('netlist', help='flat extracted netlist with one subcircuit')
    parser.add_argument('output')
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print('merge_fingers: %s: %s' % (args.netlist, error), file=sys.stderr)
        return 2
    with open(args.output, 'w') as handle:
        handle.write('* written by tools/merge_fingers.py from %s\n' % args.netlist)
        handle.write(merged)
    print('%s: %d transistors, %d after merging, %d shorted dummies dropped' %
          (args.output, counts['devices'], counts['merged'], counts['dropped']))
    return 0


if __name__ == '__main__':
    sys.exit(main())

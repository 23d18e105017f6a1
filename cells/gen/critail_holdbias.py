#!/usr/bin/env python3
# ============================================================================
# critail_holdbias.py    types out the hold-bias string and tap tree
# ============================================================================

import sys

from schematic import NFET, PFET, Schematic

PINS = [('ipin', 'CODE0'), ('ipin', 'CODE1'), ('ipin', 'CODE2'), ('ipin', 'CODE3'), ('ipin', 'HOLD'),
        ('opin', 'HS'), ('iopin', 'VDD'), ('iopin', 'VSS')]

# ---------------------------------------------------------------- resistor string
# Tap k sits TAP_UNITS[k] units above VSS, out of STRING_UNITS. The taps are
# placed from the hold curves of every corner (doc/curves): fine at the
# bottom for the corners whose edge lies near VSS, closer again where the
# slow-cold corners' edges and leakage ratio leave a narrow window.
UNIT_W       = 0.35
UNIT_L       = 8
STRING_UNITS = 200
TAP_UNITS    = [0, 1, 5, 9, 15, 20, 25, 26, 28, 30, 33, 36, 40, 50, 60]
PER_ROW      = 20

PFET_L = 0.25
BODY   = {NFET: 'VSS', PFET: 'VDD'}

# ---------------------------------------------------------------- select devices
HOLD_INVERTER = [
    # name          model dx   dy   W     L       nf  drain         gate         source        note
    ('MHOLDP',      PFET, 0,   0,   2,    PFET_L, 1, 'HOLDB',      'HOLD',      'VDD',        'wake edge into four NOR2'),
    ('MHOLDN',      NFET, 0,   120, 0.84, 0.15,   1, 'HOLDB',      'HOLD',      'VSS',        'four NOR2 inputs'),
]

SELECT_BIT = [
    ('MNOR{bit}AP', PFET, 0,   0,   1,    PFET_L, 1, 'STACK{bit}', 'CODE{bit}', 'VDD',        'series pair, entry edge untimed'),
    ('MNOR{bit}BP', PFET, 0,   120, 1,    PFET_L, 1, 'SELB{bit}',  'HOLDB',     'STACK{bit}', 'series pair, entry edge untimed'),
    ('MNOR{bit}AN', NFET, 0,   240, 0.84, 0.15,   1, 'SELB{bit}',  'CODE{bit}', 'VSS',        'matches the wake pull-down'),
    ('MNOR{bit}BN', NFET, 320, 240, 0.84, 0.15,   1, 'SELB{bit}',  'HOLDB',     'VSS',        'wake edge, SELB falls'),
    ('MSEL{bit}P',  PFET, 320, 0,   2,    PFET_L, 1, 'SEL{bit}',   'SELB{bit}', 'VDD',        'wake edge into TG gates'),
    ('MSEL{bit}N',  NFET, 320, 120, 0.84, 0.15,   1, 'SEL{bit}',   'SELB{bit}', 'VSS',        'TG gate load'),
]

# ---------------------------------------------------------------- tree
TREE = [
    # level  inputs  select bit  feeds
    ('LEAF', 16,     0,          'PAIR'),
    ('PAIR', 8,      1,          'QUAD'),
    ('QUAD', 4,      2,          'HALF'),
    ('HALF', 2,      3,          None),
]

# The last switch of every level is on the code-15 path from VDD.
SWITCHES = {
    # path      nfet W  nf  pfet W  nf  note
    'tap':     (0.42,   1,  0.42,   1,  'minimum, carries tap current only'),
    'code 15': (2,      1,  8,      4,  'code-15 path, four in series charge HS on wake'),
}


def ruled(title):
    return '%s\n%s' % (title, '-' * 40)


def leaf_input(k):
    if k == 0:
        return 'VSS'
    if k == 15:
        return 'VDD'
    return 'TAP%d' % k


def place(sheet, table, x0, y0, **fields):
    for name, model, dx, dy, width, length, fingers, drain, gate, source, note in table:
        nets = [net.format(**fields) for net in (drain, gate, source)] + [BODY[model]]
        sheet.mos(model, name.format(**fields), x0 + dx, y0 + dy, (width, length, fingers), nets, note)


def schematic():
    sheet = Schematic('critail_holdbias', 'hold-bias string and tap selection tree', -200, -1500)
    for column, (kind, net) in enumerate(PINS):
        sheet.pin(kind, -200 + 120 * column, -1350, net)

    # resistor string, one instance a unit from VSS up
    sheet.title(ruled('resistor string'), -200, -1200)
    unit_note = ('unit W %g L %g, %d units give 1.3 MOhm or more at res low and -40 C'
                 % (UNIT_W, UNIT_L, STRING_UNITS))
    taps = {units: 'TAP%d' % code for code, units in enumerate(TAP_UNITS) if units}
    nodes = ['VSS'] + [taps.get(u, 'S%d' % u) for u in range(1, STRING_UNITS)] + ['VDD']
    for i in range(STRING_UNITS):
        row, column = divmod(i, PER_ROW)
        x = -200 + 140 * column
        y = -1050 + 140 * row
        sheet.res('RU%d' % (i + 1), x, y, (UNIT_W, UNIT_L), (nodes[i + 1], nodes[i], 'VSS'))
        if column == 0:
            sheet.text('units %d to %d' % (i + 1, i + PER_ROW), x - 180, y - 10)
    rows = (STRING_UNITS + PER_ROW - 1) // PER_ROW
    y = -1050 + 140 * rows + 40
    sheet.text('%s; tap k at TAP_UNITS[k]/%d of VDD' % (unit_note, STRING_UNITS), -200, y - 10)

    # select forcing and drivers
    y += 250
    sheet.title(ruled('select forcing and drivers'), -200, y - 200)
    sheet.text('Every pfet in this cell is L %g, because pfet_01v8 at L 0.15 leaks about '
               '0.1 uA/um at ff_hot.' % PFET_L, -200, y - 110)
    place(sheet, HOLD_INVERTER, -200, y)
    for bit in range(4):
        place(sheet, SELECT_BIT, 300 + 800 * bit, y, bit=bit)

    # transmission-gate tree
    y += 500
    sheet.title(ruled('transmission-gate tree'), -200, y - 120)
    for level, (name, inputs, bit, feeds) in enumerate(TREE):
        ty = y + 200 * level
        for k in range(inputs):
            x = -200 + 400 * k
            source = leaf_input(k) if name == 'LEAF' else '%s%d' % (name, k)
            output = '%s%d' % (feeds, k // 2) if feeds else 'HS'
            select, select_bar = 'SEL%d' % bit, 'SELB%d' % bit
            if k % 2 == 0:
                select, select_bar = select_bar, select
            n_width, n_fingers, p_width, p_fingers, note = SWITCHES['code 15' if k == inputs - 1 else 'tap']
            sheet.mos(NFET, 'M%s%dN' % (name, k), x, ty, (n_width, 0.15, n_fingers),
                      (source, select, output, 'VSS'))
            sheet.mos(PFET, 'M%s%dP' % (name, k), x + 200, ty, (p_width, PFET_L, p_fingers),
                      (output, select_bar, source, 'VDD'))
            sheet.text(note, x - 20, ty + 50)
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

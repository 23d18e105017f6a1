#!/usr/bin/env python3
# ============================================================================
# critail_rowdrv.py    types out one row of WWL and RWL drivers
# ============================================================================

import sys

from schematic import NFET, PFET_HVT, Schematic

BODY = {NFET: 'VSS', PFET_HVT: 'VDD'}

PINS = [('ipin', -200, 'PA'), ('ipin', -100, 'PB'), ('ipin', 0, 'WEN'), ('ipin', 100, 'REN'),
        ('ipin', 200, 'HOLDB'), ('opin', 400, 'WWL'), ('opin', 500, 'RWL'),
        ('iopin', 600, 'VDD'), ('iopin', 700, 'VSS')]

# ---------------------------------------------------------------- devices
SELECT = [
    # name        model     y     W     nf  drain       gate        source      note
    ('MSP1',      PFET_HVT, -100, 0.65, 1, 'SELB',     'PA',       'VDD',      'drives one inverter only'),
    ('MSP2',      PFET_HVT, 0,    0.65, 1, 'SELB',     'PB',       'VDD',      'drives one inverter only'),
    ('MSN1',      NFET,     150,  0.65, 1, 'SELB',     'PA',       'SELSTACK', 'two-stack, light load'),
    ('MSN2',      NFET,     250,  0.65, 1, 'SELSTACK', 'PB',       'VSS',      'two-stack, light load'),
    ('MSELP',     PFET_HVT, 400,  1.3,  1, 'SEL',      'SELB',     'VDD',      'feeds both NAND3 gates'),
    ('MSELN',     NFET,     500,  0.65, 1, 'SEL',      'SELB',     'VSS',      'feeds both NAND3 gates'),
]

GATE = [
    ('M{line}P1', PFET_HVT, -100, 2,    1, '{line}B',  '{enable}', 'VDD',      'wide, it sets the wordline fall delay'),
    ('M{line}P2', PFET_HVT, 0,    1,    1, '{line}B',  'HOLDB',    'VDD',      'not timed, the enable pull-up acts first'),
    ('M{line}P3', PFET_HVT, 100,  1,    1, '{line}B',  'SEL',      'VDD',      'not timed, the enable pull-up acts first'),
    ('M{line}N1', NFET,     250,  1.5,  1, '{line}B',  '{enable}', '{stack}1', 'enable next to the output, it arrives last'),
    ('M{line}N2', NFET,     350,  1.5,  1, '{stack}1', 'HOLDB',    '{stack}2', 'three-stack, pulls the driver gate'),
    ('M{line}N3', NFET,     450,  1.5,  1, '{stack}2', 'SEL',      'VSS',      'three-stack, pulls the driver gate'),
]

DRIVER = [
    ('M{line}DP', PFET_HVT, 650,  4,    2, '{line}',   '{line}B',  'VDD',      'rise 160 ps at tt into 32 fF of wordline'),
    ('M{line}DN', NFET,     750,  1.5,  1, '{line}',   '{line}B',  'VSS',      'fall 100 ps at tt into 32 fF of wordline'),
]

LINES = [
    # kind      enable line   stack
    ('write', 'WEN', 'WWL', 'WSTACK'),
    ('read',  'REN', 'RWL', 'RSTACK'),
]


def place(sheet, table, x, **fields):
    for name, model, y, width, fingers, drain, gate, source, note in table:
        nets = [net.format(**fields) for net in (drain, gate, source)] + [BODY[model]]
        sheet.mos(model, name.format(**fields), x, y, (width, 0.15, fingers), nets, note)


def schematic():
    sheet = Schematic('critail_rowdrv', 'one row of WWL and RWL drivers', -200, -400)
    for kind, x, net in PINS:
        sheet.pin(kind, x, -300, net)
    sheet.text('Every pfet is HVT to keep the decoder leakage low while all wordlines are held off.',
               -200, -250, 0.25)

    sheet.title('row select', -200, -200)
    place(sheet, SELECT, -200)

    for column, (kind, enable, line, stack) in enumerate(LINES):
        x = 300 + 500 * column
        sheet.title('%s gate' % kind, x, -200)
        place(sheet, GATE, x, line=line, enable=enable, stack=stack)
        sheet.title('%s driver' % line, x, 550)
        place(sheet, DRIVER, x, line=line)
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

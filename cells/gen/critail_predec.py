#!/usr/bin/env python3
# ============================================================================
# critail_predec.py    types out the 2-to-4 row predecoder
# ============================================================================

import sys

from schematic import NFET, PFET_HVT, Schematic

BODY = {NFET: 'VSS', PFET_HVT: 'VDD'}

PINS = [('ipin', -200, 'A0'), ('ipin', -100, 'A1'),
        ('opin', 0, 'P0'), ('opin', 100, 'P1'), ('opin', 200, 'P2'), ('opin', 300, 'P3'),
        ('iopin', 400, 'VDD'), ('iopin', 500, 'VSS')]

# ---------------------------------------------------------------- devices
INVERTER = [
    # name         model     y     W     nf  drain      gate      source     note
    ('MA{bit}P',   PFET_HVT, -100, 1.3,  1, 'A{bit}B', 'A{bit}', 'VDD',     'drives two NAND2 inputs'),
    ('MA{bit}N',   NFET,     0,    0.65, 1, 'A{bit}B', 'A{bit}', 'VSS',     'drives two NAND2 inputs'),
]

CODE = [
    # name         model     y     W     nf  drain      gate      source     note
    ('MP{code}P1', PFET_HVT, 250,  0.65, 1, '{bar}',   '{low}',  'VDD',     'drives one inverter only'),
    ('MP{code}P2', PFET_HVT, 350,  0.65, 1, '{bar}',   '{high}', 'VDD',     'drives one inverter only'),
    ('MP{code}N1', NFET,     500,  1,    1, '{bar}',   '{low}',  'S{code}', 'two-stack, light load'),
    ('MP{code}N2', NFET,     600,  1,    1, 'S{code}', '{high}', 'VSS',     'two-stack, light load'),
    ('MP{code}DP', PFET_HVT, 750,  2,    1, 'P{code}', '{bar}',  'VDD',     '4 row selects and 40 um wire'),
    ('MP{code}DN', NFET,     850,  1,    1, 'P{code}', '{bar}',  'VSS',     '4 row selects and 40 um wire'),
]


def place(sheet, table, x, **fields):
    for name, model, y, width, fingers, drain, gate, source, note in table:
        nets = [net.format(**fields) for net in (drain, gate, source)] + [BODY[model]]
        sheet.mos(model, name.format(**fields), x, y, (width, 0.15, fingers), nets, note)


def schematic():
    sheet = Schematic('critail_predec', 'static 2-to-4 row predecoder', -200, -400)
    for kind, x, net in PINS:
        sheet.pin(kind, x, -300, net)
    sheet.text('Every pfet is HVT to keep the decoder leakage low in hold.', -200, -250, 0.25)

    sheet.title('address inverters', -200, -200)
    for bit in range(2):
        place(sheet, INVERTER, -200 + 400 * bit, bit=bit)

    for code in range(4):
        x = -200 + 400 * code
        sheet.title('code %d' % code, x, 150)
        place(sheet, CODE, x, code=code, bar='P%dB' % code,
              low='A0' if code & 1 else 'A0B', high='A1' if code & 2 else 'A1B')
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

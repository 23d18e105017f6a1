#!/usr/bin/env python3
# ============================================================================
# critail_bitcell.py    types out the shared-current 10T cell
# ============================================================================

import sys

from schematic import NFET, NFET_LVT, PFET, Schematic, by_place

PINS = [('ipin', 'WWL'), ('ipin', 'RWL'), ('iopin', 'WBL'), ('iopin', 'WBLB'), ('iopin', 'RBL'),
        ('iopin', 'VG'), ('iopin', 'VDDA'), ('iopin', 'VSS')]

# ---------------------------------------------------------------- devices
DEVICES = [
    # name model     x     y     W     L     nf  drain   gate   source  body    note
    ('M3', PFET,     -300, -250, 0.42, 0.5,  1, 'Q',    'QB',  'VDDA', 'VDDA',
     'pull-up for hold SNM at low cell supply; L 0.5 keeps its off leakage under 0.5% at fs_hot'),
    ('M4', PFET,     200,  -250, 0.42, 0.5,  1, 'QB',   'Q',   'VDDA', 'VDDA',
     'same as M3'),
    ('M1', NFET_LVT, -300, -50,  3,    0.15, 2, 'Q',    'QB',  'VG',   'VSS',
     'wide lvt pull-down: its leakage is the part that the tail gates, so it must outweigh '
     'the junction floor at fs_hot; drain shared by two fingers'),
    ('M2', NFET_LVT, 200,  -50,  3,    0.15, 2, 'QB',   'Q',   'VG',   'VSS',
     'same as M1'),
    ('M5', NFET,     -300, 150,  0.42, 0.15, 1, 'WBL',  'WWL', 'Q',    'VSS',
     'minimum write access, seven times weaker than M1 for the dummy read'),
    ('M6', NFET,     200,  150,  0.42, 0.15, 1, 'WBLB', 'WWL', 'QB',   'VSS',
     'same as M5'),
    ('M7', NFET,     700,  -250, 0.42, 0.5,  1, 'VDDA', 'RWL', 'A',    'VSS',
     'read pull-up of A, on only in a read; long so that M8 wins a read of a stored 1'),
    ('M8', NFET_LVT, 700,  -50,  3,    0.15, 2, 'A',    'QB',  'VG',   'VSS',
     'read foot on VG, wide lvt like M1'),
    ('M9', NFET_LVT, 700,  150,  0.42, 0.15, 1, 'RBL',  'RWL', 'A',    'VSS',
     'narrow read access: 16 columns share the tail, so each stack is kept to tens of uA'),
]


def schematic():
    sheet = Schematic('critail_bitcell', 'shared-current 10T cell, tail outside', -400, -560,
                      label_name=by_place, note_offset=(90, -20))
    for column, (kind, net) in enumerate(PINS):
        sheet.pin(kind, -400 + 100 * column, -420, net)
    for name, model, x, y, width, length, fingers, *nets, note in DEVICES:
        sheet.mos(model, name, x, y, (width, length, fingers), nets, note)
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

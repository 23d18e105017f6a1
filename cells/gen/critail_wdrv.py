#!/usr/bin/env python3
# ============================================================================
# critail_wdrv.py    types out the write driver of one column
# ============================================================================

import sys

from schematic import NFET, PFET, Schematic, by_terminal, place_groups

# ---------------------------------------------------------------- pins
PINS = [
    # kind    x      net
    ('ipin',  -700, 'DIN'),
    ('ipin',  -500, 'WDEN'),
    ('iopin', -200, 'WBL'),
    ('iopin', 0,    'WBLB'),
    ('iopin', 300,  'VDDA'),
    ('iopin', 500,  'VDD'),
    ('iopin', 700,  'VSS'),
]

# ---------------------------------------------------------------- devices
GROUPS = [
    #     name             model W     L     nf  drain            gate           source           body    note
    ('data inverter', [
        ('MN_din_b',       NFET, 0.42, 0.15, 1, 'din_b',         'DIN',         'VSS',           'VSS',  'minimum, DIN settles in the high half'),
        ('MP_din_b',       PFET, 0.84, 0.15, 1, 'din_b',         'DIN',         'VDD',           'VDD',  'twice the nfet for equal edges'),
    ]),
    ('WBL gate', [
        ('MN_wbl_enable',  NFET, 0.42, 0.15, 1, 'wbl_pull_n',    'WDEN',        'wbl_gate_mid',  'VSS',  'minimum, keeps the WDEN load light'),
        ('MN_wbl_data',    NFET, 0.42, 0.15, 1, 'wbl_gate_mid',  'DIN',         'VSS',           'VSS',  'minimum, one inverter load'),
        ('MP_wbl_enable',  PFET, 0.42, 0.15, 1, 'wbl_pull_n',    'WDEN',        'VDD',           'VDD',  'minimum, keeps the WDEN load light'),
        ('MP_wbl_data',    PFET, 0.42, 0.15, 1, 'wbl_pull_n',    'DIN',         'VDD',           'VDD',  'minimum, one inverter load'),
    ], [
        ('MN_wbl_pull',    NFET, 0.42, 0.15, 1, 'wbl_pull',      'wbl_pull_n',  'VSS',           'VSS',  'minimum, three small gates'),
        ('MP_wbl_pull',    PFET, 0.84, 0.15, 1, 'wbl_pull',      'wbl_pull_n',  'VDD',           'VDD',  'twice the nfet for equal edges'),
    ]),
    ('WBL output on VDDA', [
        ('MP_wbl',         PFET, 1,    0.15, 1, 'WBL',           'wbl_pull',    'VDDA',          'VDDA', 'restores WBL to vdda within the high half'),
        ('MN_wbl_top',     NFET, 0.42, 0.15, 1, 'WBL',           'wbl_pull',    'wbl_stack',     'VSS',  'narrow stack for hold leakage, WDEN to bitline under 0.5 ns'),
        ('MN_wbl_bottom',  NFET, 0.42, 0.15, 1, 'wbl_stack',     'wbl_pull',    'VSS',           'VSS',  'narrow stack for hold leakage, WDEN to bitline under 0.5 ns'),
    ]),
    ('WBLB gate', [
        ('MN_wblb_enable', NFET, 0.42, 0.15, 1, 'wblb_pull_n',   'WDEN',        'wblb_gate_mid', 'VSS',  'minimum, keeps the WDEN load light'),
        ('MN_wblb_data',   NFET, 0.42, 0.15, 1, 'wblb_gate_mid', 'din_b',       'VSS',           'VSS',  'minimum, one inverter load'),
        ('MP_wblb_enable', PFET, 0.42, 0.15, 1, 'wblb_pull_n',   'WDEN',        'VDD',           'VDD',  'minimum, keeps the WDEN load light'),
        ('MP_wblb_data',   PFET, 0.42, 0.15, 1, 'wblb_pull_n',   'din_b',       'VDD',           'VDD',  'minimum, one inverter load'),
    ], [
        ('MN_wblb_pull',   NFET, 0.42, 0.15, 1, 'wblb_pull',     'wblb_pull_n', 'VSS',           'VSS',  'minimum, three small gates'),
        ('MP_wblb_pull',   PFET, 0.84, 0.15, 1, 'wblb_pull',     'wblb_pull_n', 'VDD',           'VDD',  'twice the nfet for equal edges'),
    ]),
    ('WBLB output on VDDA', [
        ('MP_wblb',        PFET, 1,    0.15, 1, 'WBLB',          'wblb_pull',   'VDDA',          'VDDA', 'restores WBLB to vdda within the high half'),
        ('MN_wblb_top',    NFET, 0.42, 0.15, 1, 'WBLB',          'wblb_pull',   'wblb_stack',    'VSS',  'narrow stack for hold leakage, WDEN to bitline under 0.5 ns'),
        ('MN_wblb_bottom', NFET, 0.42, 0.15, 1, 'wblb_stack',    'wblb_pull',   'VSS',           'VSS',  'narrow stack for hold leakage, WDEN to bitline under 0.5 ns'),
    ]),
]

REMARKS = {
    'WBL output on VDDA': (1, 'Both stack devices take the gated data, not WDEN and DIN, so that two\n'
                              'devices are off in series in hold whatever the value of DIN.'),
}


def schematic():
    sheet = Schematic('critail_wdrv', 'write driver of one column', -700, -500,
                      label_name=by_terminal, note_offset=(200, -10))
    for kind, x, net in PINS:
        sheet.pin(kind, x, -300, net)
    place_groups(sheet, GROUPS, pitch=1000, step=200, remarks=REMARKS)
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

#!/usr/bin/env python3
# ============================================================================
# critail_sense.py    types out the sense amplifier and output latch
# ============================================================================

import sys

from schematic import NFET, PFET, Schematic, by_terminal, place_groups

# ---------------------------------------------------------------- pins
PINS = [
    # kind    x      net
    ('iopin', -700, 'RBL'),
    ('ipin',  -500, 'PCHB'),
    ('ipin',  -300, 'LE'),
    ('ipin',  -100, 'LEB'),
    ('opin',  200,  'DOUT'),
    ('iopin', 500,  'VDDA'),
    ('iopin', 700,  'VDD'),
    ('iopin', 900,  'VSS'),
]

# ---------------------------------------------------------------- devices
GROUPS = [
    #     name                 model W     L     nf  drain         gate         source        body    note
    ('precharge and skewed inverter', [
        ('MP_precharge',       PFET, 1,    0.15, 1, 'RBL',        'PCHB',      'VDDA',       'VDDA', 'restores RBL within 1.3 ns of PCHB, light PCHB load'),
        ('MP_sense',           PFET, 2,    0.15, 1, 'sense_out',  'RBL',       'VDD',        'VDD',  'strong side, wider adds RBL load for little trip gain'),
        ('MN_sense',           NFET, 0.42, 4,    1, 'sense_out',  'RBL',       'VSS',        'VSS',  'long L raises the trip point, still resets within the high half'),
    ]),
    ('latch input', [
        ('MP_in',              PFET, 0.84, 0.15, 1, 'in_p',       'sense_out', 'VDD',        'VDD',  'pfet pair twice the nfet pair'),
        ('MP_in_enable',       PFET, 0.84, 0.15, 1, 'dout_b',     'LEB',       'in_p',       'VDD',  'pfet pair twice the nfet pair'),
        ('MN_in_enable',       NFET, 0.42, 0.15, 1, 'dout_b',     'LE',        'in_n',       'VSS',  'minimum, keeps LE and SO loads light'),
        ('MN_in',              NFET, 0.42, 0.15, 1, 'in_n',       'sense_out', 'VSS',        'VSS',  'minimum, keeps LE and SO loads light'),
    ]),
    ('latch feedback', [
        ('MP_feedback',        PFET, 0.42, 0.15, 1, 'feedback_p', 'DOUT',      'VDD',        'VDD',  'minimum, holds one node'),
        ('MP_feedback_enable', PFET, 0.42, 0.15, 1, 'dout_b',     'LE',        'feedback_p', 'VDD',  'minimum, holds one node'),
        ('MN_feedback_enable', NFET, 0.42, 0.15, 1, 'dout_b',     'LEB',       'feedback_n', 'VSS',  'minimum, holds one node'),
        ('MN_feedback',        NFET, 0.42, 0.15, 1, 'feedback_n', 'DOUT',      'VSS',        'VSS',  'minimum, holds one node'),
    ]),
    ('output driver', [
        ('MN_out',             NFET, 0.65, 0.15, 1, 'DOUT',       'dout_b',    'VSS',        'VSS',  '10 fF pin load, edge under 0.2 ns'),
        ('MP_out',             PFET, 1.3,  0.15, 1, 'DOUT',       'dout_b',    'VDD',        'VDD',  'twice the nfet for equal edges'),
    ]),
]

REMARKS = {
    'precharge and skewed inverter': (1, 'The trip point stops near 0.6 vdd at tt because the pfet_01v8 threshold\n'
                                         'sets its ceiling, so a longer nfet gains little.'),
}


def schematic():
    sheet = Schematic('critail_sense', 'RBL precharge, skewed inverter and output latch', -700, -500,
                      label_name=by_terminal, note_offset=(200, -10))
    for kind, x, net in PINS:
        sheet.pin(kind, x, -300, net)
    place_groups(sheet, GROUPS, pitch=1000, step=250, remarks=REMARKS)
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

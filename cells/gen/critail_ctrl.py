#!/usr/bin/env python3
# ============================================================================
# critail_ctrl.py    types out the clock phase and enable generator
# ============================================================================

import sys

from schematic import NFET, PFET, Schematic, by_terminal, place_groups

# ---------------------------------------------------------------- pins
PINS = [
    # kind    x      net
    ('ipin',  -700, 'CLK'),
    ('ipin',  -500, 'WE'),
    ('ipin',  -300, 'RE'),
    ('ipin',  -100, 'HOLD'),
    ('opin',  200,  'PCHB'),
    ('opin',  400,  'WEN'),
    ('opin',  600,  'REN'),
    ('opin',  800,  'WDEN'),
    ('opin',  1000, 'LE'),
    ('opin',  1200, 'LEB'),
    ('opin',  1400, 'HOLDB'),
    ('iopin', 1700, 'VDD'),
    ('iopin', 1900, 'VSS'),
]

# ---------------------------------------------------------------- devices
GROUPS = [
    #     name           model W     L     nf  drain          gate           source       body   note
    ('clock input', [
        ('MN_clkb',      NFET, 0.65, 0.15, 1, 'clkb',        'CLK',         'VSS',       'VSS', 'two small gates, light pin load'),
        ('MP_clkb',      PFET, 1.3,  0.15, 1, 'clkb',        'CLK',         'VDD',       'VDD', 'twice the nfet for equal edges'),
        ('MN_clk_buf',   NFET, 0.42, 0.15, 1, 'clk_buf',     'clkb',        'VSS',       'VSS', 'minimum, one inverter load'),
        ('MP_clk_buf',   PFET, 0.84, 0.15, 1, 'clk_buf',     'clkb',        'VDD',       'VDD', 'minimum, one inverter load'),
        ('MN_clkb_late', NFET, 1,    0.15, 1, 'clkb_late',   'clk_buf',     'VSS',       'VSS', 'feeds three gates of the enables'),
        ('MP_clkb_late', PFET, 2,    0.15, 1, 'clkb_late',   'clk_buf',     'VDD',       'VDD', 'feeds three gates of the enables'),
    ]),
    ('delay chain', [
        ('MN_delay1',    NFET, 0.42, 0.5,  1, 'delay1',      'clkb',        'VSS',       'VSS', 'long L sets the precharge delay'),
        ('MP_delay1',    PFET, 0.42, 0.5,  1, 'delay1',      'clkb',        'VDD',       'VDD', 'long L sets the precharge delay'),
        ('MN_delay2',    NFET, 0.42, 0.5,  1, 'delay2',      'delay1',      'VSS',       'VSS', 'long L sets the precharge delay'),
        ('MP_delay2',    PFET, 0.42, 0.5,  1, 'delay2',      'delay1',      'VDD',       'VDD', 'long L sets the precharge delay'),
        ('MN_delay3',    NFET, 0.42, 0.5,  1, 'clk_delayed', 'delay2',      'VSS',       'VSS', 'long L sets the precharge delay'),
        ('MP_delay3',    PFET, 0.42, 0.5,  1, 'clk_delayed', 'delay2',      'VDD',       'VDD', 'long L sets the precharge delay'),
    ]),
    ('precharge pulse', [
        ('MN_pulse_a',   NFET, 1,    0.15, 1, 'pulse_n',     'CLK',         'pulse_mid', 'VSS', 'two-stack, one NAND load'),
        ('MN_pulse_b',   NFET, 1,    0.15, 1, 'pulse_mid',   'clk_delayed', 'VSS',       'VSS', 'two-stack, one NAND load'),
        ('MP_pulse_a',   PFET, 1,    0.15, 1, 'pulse_n',     'CLK',         'VDD',       'VDD', 'ends the precharge at the falling edge'),
        ('MP_pulse_b',   PFET, 1,    0.15, 1, 'pulse_n',     'clk_delayed', 'VDD',       'VDD', 'matches MP_pulse_a'),
        ('MN_holdb',     NFET, 0.42, 0.15, 1, 'holdb_local', 'HOLD',        'VSS',       'VSS', 'minimum, hold is static'),
        ('MP_holdb',     PFET, 0.84, 0.15, 1, 'holdb_local', 'HOLD',        'VDD',       'VDD', 'minimum, hold is static'),
    ]),
    ('precharge driver', [
        ('MN_pre_a',     NFET, 1,    0.15, 1, 'precharge',   'pulse_n',     'pre_mid',   'VSS', 'two-stack into the 6 um PCHB driver'),
        ('MN_pre_b',     NFET, 1,    0.15, 1, 'pre_mid',     'holdb_local', 'VSS',       'VSS', 'two-stack into the 6 um PCHB driver'),
        ('MP_pre_a',     PFET, 1,    0.15, 1, 'precharge',   'pulse_n',     'VDD',       'VDD', 'single device, starts the precharge'),
        ('MP_pre_b',     PFET, 1,    0.15, 1, 'precharge',   'holdb_local', 'VDD',       'VDD', 'hold path, not timed'),
        ('MN_pchb',      NFET, 2,    0.15, 1, 'PCHB',        'precharge',   'VSS',       'VSS', '16 precharge gates and 80 um, about 45 fF'),
        ('MP_pchb',      PFET, 4,    0.15, 2, 'PCHB',        'precharge',   'VDD',       'VDD', 'fast rise turns the precharge off before RWL'),
    ]),
    ('write enable', [
        ('MN_wen_a',     NFET, 2,    0.15, 1, 'wen_n',       'clkb_late',   'wen_mid1',  'VSS', 'three-stack into two 9 um drivers'),
        ('MN_wen_b',     NFET, 2,    0.15, 1, 'wen_mid1',    'WE',          'wen_mid2',  'VSS', 'three-stack into two 9 um drivers'),
        ('MN_wen_c',     NFET, 2,    0.15, 1, 'wen_mid2',    'holdb_local', 'VSS',       'VSS', 'three-stack into two 9 um drivers'),
        ('MP_wen_a',     PFET, 1.5,  0.15, 1, 'wen_n',       'clkb_late',   'VDD',       'VDD', 'ends the write at the rising edge'),
        ('MP_wen_b',     PFET, 1.5,  0.15, 1, 'wen_n',       'WE',          'VDD',       'VDD', 'matches MP_wen_a'),
        ('MP_wen_c',     PFET, 1.5,  0.15, 1, 'wen_n',       'holdb_local', 'VDD',       'VDD', 'matches MP_wen_a'),
    ]),
    ('write enable drivers', [
        ('MN_wen',       NFET, 3,    0.15, 2, 'WEN',         'wen_n',       'VSS',       'VSS', '16 row-driver inputs and 80 um, about 110 fF'),
        ('MP_wen',       PFET, 6,    0.15, 2, 'WEN',         'wen_n',       'VDD',       'VDD', '16 row-driver inputs and 80 um, about 110 fF'),
        ('MN_wden',      NFET, 3,    0.15, 2, 'WDEN',        'wen_n',       'VSS',       'VSS', '32 write-driver inputs and 80 um, about 60 fF'),
        ('MP_wden',      PFET, 6,    0.15, 2, 'WDEN',        'wen_n',       'VDD',       'VDD', 'matches MP_wen, so the bitlines track the wordline'),
        ('MN_holdb_out', NFET, 1.5,  0.15, 1, 'HOLDB',       'HOLD',        'VSS',       'VSS', '32 row-driver gates, untimed, settles within the high half'),
        ('MP_holdb_out', PFET, 3,    0.15, 2, 'HOLDB',       'HOLD',        'VDD',       'VDD', 'twice the nfet for equal edges'),
    ]),
    ('read enable', [
        ('MN_ren_a',     NFET, 2,    0.15, 1, 'ren_n',       'clkb_late',   'ren_mid1',  'VSS', 'three-stack into the 9 um REN driver'),
        ('MN_ren_b',     NFET, 2,    0.15, 1, 'ren_mid1',    'RE',          'ren_mid2',  'VSS', 'three-stack into the 9 um REN driver'),
        ('MN_ren_c',     NFET, 2,    0.15, 1, 'ren_mid2',    'holdb_local', 'VSS',       'VSS', 'three-stack into the 9 um REN driver'),
        ('MP_ren_a',     PFET, 1.5,  0.15, 1, 'ren_n',       'clkb_late',   'VDD',       'VDD', 'ends the read at the rising edge'),
        ('MP_ren_b',     PFET, 1.5,  0.15, 1, 'ren_n',       'RE',          'VDD',       'VDD', 'matches MP_ren_a'),
        ('MP_ren_c',     PFET, 1.5,  0.15, 1, 'ren_n',       'holdb_local', 'VDD',       'VDD', 'matches MP_ren_a'),
    ]),
    ('read enable driver and latch enable', [
        ('MN_ren',       NFET, 3,    0.15, 2, 'REN',         'ren_n',       'VSS',       'VSS', '16 row-driver inputs and 80 um, about 110 fF'),
        ('MP_ren',       PFET, 6,    0.15, 2, 'REN',         'ren_n',       'VDD',       'VDD', '16 row-driver inputs and 80 um, about 110 fF'),
        ('MN_le_a',      NFET, 1,    0.15, 1, 'le_n',        'clkb_late',   'le_mid',    'VSS', 'two-stack, two inverter loads'),
        ('MN_le_b',      NFET, 1,    0.15, 1, 'le_mid',      'RE',          'VSS',       'VSS', 'two-stack, two inverter loads'),
        ('MP_le_a',      PFET, 1,    0.15, 1, 'le_n',        'clkb_late',   'VDD',       'VDD', 'closes the latch at the rising edge'),
        ('MP_le_b',      PFET, 1,    0.15, 1, 'le_n',        'RE',          'VDD',       'VDD', 'matches MP_le_a'),
    ]),
    ('latch enable drivers', [
        ('MN_le',        NFET, 1,    0.15, 1, 'LE',          'le_n',        'VSS',       'VSS', '32 latch gates and 80 um, about 35 fF'),
        ('MP_le',        PFET, 2,    0.15, 1, 'LE',          'le_n',        'VDD',       'VDD', 'twice the nfet for equal edges'),
        ('MN_leb_pre',   NFET, 0.42, 0.15, 1, 'leb_pre',     'le_n',        'VSS',       'VSS', 'minimum, one inverter load'),
        ('MP_leb_pre',   PFET, 0.84, 0.15, 1, 'leb_pre',     'le_n',        'VDD',       'VDD', 'minimum, one inverter load'),
        ('MN_leb',       NFET, 1,    0.15, 1, 'LEB',         'leb_pre',     'VSS',       'VSS', '32 latch gates and 80 um, about 40 fF'),
        ('MP_leb',       PFET, 2,    0.15, 1, 'LEB',         'leb_pre',     'VDD',       'VDD', 'twice the nfet for equal edges'),
    ]),
]

REMARKS = {
    'clock input': (0, 'The enables take the clock two stages late, so that PCHB is\n'
                       'already high when a wordline rises after the falling edge.'),
}


def schematic():
    sheet = Schematic('critail_ctrl', 'clock phases and enables of the macro', -700, -500,
                      label_name=by_terminal, note_offset=(200, -10))
    for kind, x, net in PINS:
        sheet.pin(kind, x, -300, net)
    place_groups(sheet, GROUPS, pitch=700, step=200, remarks=REMARKS)
    return sheet


if __name__ == '__main__':
    schematic().write(*sys.argv[1:])

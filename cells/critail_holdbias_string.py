#!/usr/bin/env python3
# ============================================================================
# critail_holdbias_string.py    types out the hold-bias string and tap tree
# ============================================================================

import sys
from pathlib import Path

CELL = 'critail_holdbias_string'

# ---------------------------------------------------------------- resistor string
# Tap k sits TAP_UNITS[k] units above VSS, out of STRING_UNITS. Code 2 is
# the lowest code that a trim keeps, so it must be safe at every process's
# hot end: 26/200 leaves ff and sf at 105 C their hold SNM. Codes 0 and 1
# sit above every cold edge and find the hot edges of the fast process;
# above code 2 the ladder steps by 5 units (doc/notes/trim-window.rst).
UNIT_W       = 0.35
UNIT_L       = 8
STRING_UNITS = 200
TAP_UNITS    = [13, 19, 26, 31, 36, 41, 46, 51, 56, 61, 66, 71, 76, 81, 86]

# ---------------------------------------------------------------- tree
# Level i is switched by SELi and feeds level i + 1, the last one HS.
LEVELS = ['LEAF', 'PAIR', 'QUAD', 'HALF']
PFET_L = 0.25

# The last switch of every level is on the code-15 path from VDD.
SWITCHES = {
    # path      nfet W  nf  pfet W  nf  note
    'tap':     (0.42,   1,  0.42,   1,  'minimum, carries tap current only'),
    'code 15': (2,      1,  8,      4,  'code-15 path, four in series charge HS on wake'),
}

# ---------------------------------------------------------------- sheet
COLUMN_UNITS = 25
UNIT_PITCH   = 100
COLUMN_PITCH = 280
SWITCH_PITCH = 160
LEVEL_PITCH  = 520
TREE_X       = 2400
PIN_Y        = -660
BOTTOM_Y     = 2530

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
count = {'p': 0, 'l': 0}


def wire(*points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        lines.append('N %d %d %d %d {}' % (x1, y1, x2, y2))


def label(x, y, net, symbol='lab_pin', flip=0):
    count['l'] += 1
    lines.append('C {%s.sym} %d %d 0 %d {name=l%d lab=%s}' % (symbol, x, y, flip, count['l'], net))


def pin(kind, x, y, net, rotation=0):
    count['p'] += 1
    lines.append('C {%s.sym} %d %d %d 0 {name=p%d lab=%s}' % (kind, x, y, rotation, count['p'], net))


def text(body, x, y, size=0.2):
    lines.append('T {%s} %d %d 0 0 %g %g {}' % (body, x, y, size, size))


def mos(model, name, x, y, flip, width, fingers):
    length, body = (PFET_L, 'VDD') if model == 'pfet' else (0.15, 'VSS')
    lines.append('C {sky130_fd_pr/%s3_01v8.sym} %d %d 0 %d {name=%s W=%g L=%g nf=%d mult=1 body=%s %s '
                 'model=%s_01v8 spiceprefix=X}' % (model, x, y, flip, name, width, length, fingers, body,
                                                    JUNCTIONS, model))


# ---------------------------------------------------------------- title and pins
text('=' * 60 + '\n%s.sch    hold-bias resistor string and tap tree\n' % CELL
     + 'Typed out by cells/%s.py, edit the script, not this file.\n' % CELL + '=' * 60,
     -200, PIN_Y - 40, 0.3)
for bit in range(4):
    pin('ipin', TREE_X + LEVEL_PITCH * bit + 300, PIN_Y, 'SEL%d' % bit, 1)
for bit in range(4):
    pin('ipin', TREE_X + LEVEL_PITCH * bit - 60, PIN_Y, 'SELB%d' % bit, 1)
hs_x = TREE_X + LEVEL_PITCH * 3 + 600
pin('iopin', hs_x, BOTTOM_Y, 'VDD')
pin('iopin', -200, BOTTOM_Y, 'VSS', 2)

# ---------------------------------------------------------------- resistor string
# A zig-zag of columns, up from VSS in the even columns and down in the odd
# ones, with the body ties of a column on its left.
text('resistor string\n' + '-' * 40, -200, PIN_Y + 160, 0.3)
text('%d units of res_high_po, W %g L %g, give 1.3 MOhm or more at res low and -40 C.\n'
     'TAPk lies TAP_UNITS[k] units above VSS (%s), so every tap is a fixed ratio of VDD.\n'
     'Code 2, the lowest that a trim keeps, leaves the fast process its hold SNM at 105 C;\n'
     'codes 0 and 1 lie above every cold edge and find the hot edges of the fast process.'
     % (STRING_UNITS, UNIT_W, UNIT_L, ', '.join(map(str, TAP_UNITS))), -200, PIN_Y + 260)

taps = {units: 'TAP%d' % code for code, units in enumerate(TAP_UNITS) if units}
columns = STRING_UNITS // COLUMN_UNITS
for unit in range(1, STRING_UNITS + 1):
    column, row = divmod(unit - 1, COLUMN_UNITS)
    x = COLUMN_PITCH * column
    up = column % 2 == 0
    slot = COLUMN_UNITS - 1 - row if up else row
    y = UNIT_PITCH * slot
    lines.append('C {sky130_fd_pr/res_high_po.sym} %d %d %d %d {name=RU%d W=%g L=%g model=res_high_po '
                 'spiceprefix=X mult=1}' % (x, y, 0 if up else 2, 0 if up else 1, unit, UNIT_W, UNIT_L))
    if row:
        wire((x - 20, y), (x - 20, y + UNIT_PITCH if up else y - UNIT_PITCH))
    if slot == COLUMN_UNITS - 1 and column:
        label(x - 20, y, 'VSS')
    if unit == STRING_UNITS:
        continue

    # node above this unit, a tap where it is one
    net = taps.get(unit, 'S%d' % unit)
    end = y - 30 if up else y + 30
    step = -1 if up else 1
    if row < COLUMN_UNITS - 1:
        middle = end + 20 * step
        wire((x, end), (x, middle), (x, middle + 20 * step))
        if unit in taps:
            wire((x, middle), (x + 60, middle))
            label(x + 60, middle, net, flip=1)
        else:
            label(x, middle, net, flip=1)
    else:
        turn = end + 40 * step
        middle = x + COLUMN_PITCH // 2
        wire((x, end), (x, turn), (middle, turn), (x + COLUMN_PITCH, turn), (x + COLUMN_PITCH, end))
        if unit in taps:
            wire((middle, turn), (middle, turn + 40 * step))
            label(middle, turn + 40 * step, net, flip=1)
        else:
            label(middle, turn, net, 'lab_wire')

# string ends
last = COLUMN_PITCH * (columns - 1)
bottom = UNIT_PITCH * (COLUMN_UNITS - 1)
wire((0, bottom + 30), (0, BOTTOM_Y))
wire((-20, bottom), (-20, BOTTOM_Y))
wire((-200, BOTTOM_Y), (-20, BOTTOM_Y), (0, BOTTOM_Y))
wire((last, bottom + 30), (last, BOTTOM_Y), (TREE_X - 140, BOTTOM_Y), (hs_x, BOTTOM_Y))

# ---------------------------------------------------------------- transmission-gate tree
# Every gate takes its input on top and gives its output below. The pfet and
# nfet swap sides on the odd inputs, so that SELB always runs down the left
# of a level and SEL down its right.
text('transmission-gate tree\n' + '-' * 20, TREE_X - 20, PIN_Y + 160, 0.3)
text('Switches off the code-15 path:\n%s.\n'
     'Every pfet is L %g, because pfet_01v8\nat L 0.15 leaks about 0.1 uA/um at ff_hot.'
     % (SWITCHES['tap'][4], PFET_L), TREE_X - 20, PIN_Y + 260)

outputs = {}
for level, name in enumerate(LEVELS):
    x = TREE_X + LEVEL_PITCH * level
    taps_on_bus = [PIN_Y]
    for k in range(16 >> level):
        if level:
            upper, lower = outputs[2 * k], outputs[2 * k + 1]
            y = (upper[1] + lower[1]) // 2 + 50
        else:
            y = SWITCH_PITCH * k
        path = 'code 15' if k == (15 >> level) else 'tap'
        n_width, n_fingers, p_width, p_fingers, note = SWITCHES[path]
        if k % 2 == 0:
            mos('nfet', 'M%s%dN' % (name, k), x, y, 0, n_width, n_fingers)
            mos('pfet', 'M%s%dP' % (name, k), x + 240, y, 1, p_width, p_fingers)
        else:
            mos('pfet', 'M%s%dP' % (name, k), x, y, 0, p_width, p_fingers)
            mos('nfet', 'M%s%dN' % (name, k), x + 240, y, 1, n_width, n_fingers)
        wire((x + 20, y - 30), (x + 20, y - 50), (x + 220, y - 50), (x + 220, y - 30))
        wire((x + 20, y + 30), (x + 20, y + 50), (x + 220, y + 50), (x + 220, y + 30))
        wire((x - 20, y), (x - 60, y))
        wire((x + 260, y), (x + 300, y))
        taps_on_bus.append(y)
        if path == 'code 15':
            text(note, x + 20, y + 70)

        # input
        if level == 0:
            net = 'VDD' if k == 15 else taps.get(TAP_UNITS[k], 'VSS')
            if net == 'VDD':
                wire((x + 20, y - 50), (x - 140, y - 50), (x - 140, BOTTOM_Y))
            else:
                wire((x + 20, y - 50), (x - 140, y - 50))
                label(x - 140, y - 50, net)
        else:
            join = x - 120
            wire(upper, (join, upper[1]), (join, y - 50), (join, lower[1]), lower)
            wire((join, y - 50), (x + 20, y - 50))
            label(join - 10, upper[1], '%s%d' % (name, k), 'lab_wire')
        outputs[k] = (x + 220, y + 50)

    for bus_x in (x - 60, x + 300):
        wire(*[(bus_x, y) for y in taps_on_bus])

# HS
join = hs_x - 200
middle = (outputs[0][1] + outputs[1][1]) // 2
wire(outputs[0], (join, outputs[0][1]), (join, middle), (join, outputs[1][1]), outputs[1])
wire((join, middle), (hs_x, middle))
pin('opin', hs_x, middle, 'HS')

if __name__ == '__main__':
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix('.sch')
    target.write_text('\n'.join(lines) + '\n')

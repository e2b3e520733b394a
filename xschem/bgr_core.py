#!/usr/bin/env python3
# Bandgap core schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, chain, mim, nfet, pfet, pnp, wire_load  # noqa: E402

# Resistor units, all 1 um wide
UNIT_WIDTH = 1
UNIT_LENGTH = 20
TOP_UNITS = 83
PTAT_UNITS = 8
DIVIDER_TOP_UNITS = 22
DIVIDER_UNIT_LENGTH = 200
DIVIDER_BOTTOM_UNITS = 74
NULLING_UNITS = 3

PAIR_WIDTH = 100
LOAD_WIDTH = 4
LOAD_STACK = 3
TAIL_FINGERS = 80

PORTS = [
    ('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'en'), ('iopin', 'ib_core'),
    ('opin', 'out'), ('iopin', 'fb'), ('opin', 'vbg'),
]

# name, drain, gate, source, body, W, L, reason
ENABLE = [
    pfet('MENP', 'enb', 'en', 'VDD', 'VDD', 1, 0.15, 'logic inverter, no static current'),
    nfet('MENN', 'enb', 'en', 'VSS', 'VSS', 0.5, 0.15, 'logic inverter'),
]

# Keep the gate line of the tail mirror small, because the 5 nA reference recharges
# it after every wake and its time constant adds directly to the settling time.
BIAS = [
    pfet('MB0', 'ib_core', 'ib_core', 'VDD', 'VDD', 1, 1, 'always-on diode for the 5 nA ib_core sink'),
    pfet('MBT', 'tail_m', 'ib_core', 'VDD', 'VDD', TAIL_FINGERS, 1,
         'x%d of ib_core, %.1f uA tail, fingers as wide as MB0' % (TAIL_FINGERS, TAIL_FINGERS / 200),
         fingers=TAIL_FINGERS),
    pfet('MST', 'tail', 'enb', 'tail_m', 'VDD', 2, 0.5, 'en switch in the tail branch, small drop'),
    pfet('MBA', 'aux_m', 'ib_core', 'VDD', 'VDD', 20, 1, 'x20 of ib_core, 0.1 uA', fingers=20),
    pfet('MSA', 'nbias', 'enb', 'aux_m', 'VDD', 2, 0.5, 'en switch in the load bias branch'),
    nfet('MNB0', 'nbias', 'nbias', 'VSS', 'VSS', 2, 2, 'local diode, recharged at 0.1 uA each wake'),
    nfet('MNB1', 'pbias', 'nbias', 'VSS', 'VSS', 5, 2, 'x2.5, 0.25 uA into the load diode', fingers=2),
    pfet('MPL0', 'pbias', 'pbias', 'VDD', 'VDD', 4, 2, 'load diode at 0.25 uA'),
    pfet('MPOFF', 'pbias', 'en', 'VDD', 'VDD', 0.42, 1, 'holds M6 off in sleep, no subthreshold leak into out'),
]

# The input pair is low-threshold, because a standard pfet needs about 1.1 V of gate
# drive at 0.1 uA and leaves no room for the tail above a 0.72 V input at 1.7 V and 0 C.
# Its well is tied to VDD, because on the tail the well and gate-bulk capacitance of
# the large pair held the tail back for microseconds at wake.
PAIR = [
    pfet('M1', 'd1', 'vb', 'tail', 'VDD', PAIR_WIDTH, 20,
         '%d um2, %.2f mV pair sigma with the lvt coefficient'
         % (PAIR_WIDTH * 20, 10.89 * 2 ** 0.5 / (PAIR_WIDTH * 20) ** 0.5),
         flavour='_lvt'),
    pfet('M2', 'x', 'va', 'tail', 'VDD', PAIR_WIDTH, 20, '%d um2, matched to M1' % (PAIR_WIDTH * 20),
         flavour='_lvt'),
]

SECOND_STAGE = [
    nfet('M5', 'out', 'x', 'VSS', 'VSS', 16, 2, 'about 1 uA, small gate so that x slews fast', fingers=8),
    pfet('M6', 'out', 'pbias', 'VDD', 'VDD', 64, 2,
         'x16 of load diode, 4 uA, margin for bias mismatch over 2.3 uA of load', fingers=16),
    mim('CC', 'out', 'xc', 16, 16, 'Miller cap, 0.5 pF'),
] + chain('RZ', 'xc', 'x', NULLING_UNITS, UNIT_WIDTH, UNIT_LENGTH, 'nulling resistor, near 1/gm of M5') + [
    nfet('MXOFF', 'x', 'enb', 'VSS', 'VSS', 0.42, 1, 'holds the second stage off in sleep'),
]

# sense stays high while the out current, M6 minus M5, exceeds eight times the MSR
# current, and falls when the branches starve. The kick then pulls the second-stage
# gate low, because an injection into the first stage leaks through the input pair
# when both inputs sit at 0 V. The kick is gated by out being low, so that a slew
# after an overshoot, which also starves out of current, never fires it.
START = [
    pfet('MSC', 'sense', 'pbias', 'VDD', 'VDD', 8, 2, '1/8 copy of M6', fingers=2),
    nfet('MSN', 'sense', 'x', 'VSS', 'VSS', 2, 2,
         '1/8 copy of M5, same finger width so that the copy holds at every corner'),
    nfet('MSR', 'sense', 'nbias', 'VSS', 'VSS', 2, 4, 'half of MNB0, trips below about 0.4 uA of out current'),
    pfet('MSOFF', 'sense', 'en', 'VDD', 'VDD', 0.42, 1, 'holds the start-up off in sleep'),
    pfet('MKP', 'kick', 'sense', 'VDD', 'VDD', 0.42, 1, 'inverter, off while sense is high'),
    nfet('MKN', 'kick', 'sense', 'VSS', 'VSS', 0.42, 1, 'inverter'),
    nfet('MKICK', 'x', 'kick', 'kick_s', 'VSS', 0.42, 1, 'overrides the 0.2 uA of M2, M6 then lifts out'),
    nfet('MKG', 'kick_s', 'low', 'VSS', 'VSS', 0.42, 1, 'series gate of the kick'),
    pfet('MLP', 'low', 'out', 'VDD', 'VDD', 0.42, 6, 'out inverter, weak pull-up for a trip near 0.6 V'),
    nfet('MLN', 'low', 'out', 'VSS', 'VSS', 1, 1, 'out inverter'),
]

WIRE_LOADS = [
    wire_load('CWX', 'x', '20f'),
    wire_load('CWD', 'd1', '20f'),
    wire_load('CWO', 'out', '50f'),
    wire_load('CWS', 'sense', '10f'),
]

PNP = [pnp('Q1', 'va', 'VSS', 'VSS', 'single pnp, 1 uA')] + [
    pnp('Q%d' % number, 've8', 'VSS', 'VSS', 'array of eight' if number == 2 else 'array member')
    for number in range(2, 10)
]


def load_stack(side, drain):
    nets = [drain] + ['m%s_%d' % (side, index) for index in range(1, LOAD_STACK)] + ['VSS']
    reasons = ['stack of %d, %d um2, strong inversion at 0.2 uA' % (LOAD_STACK, LOAD_WIDTH * 20 * LOAD_STACK)]
    reasons += ['stack member, L=20 is the longest model bin'] * (LOAD_STACK - 1)
    return [nfet('M%s%s' % (side, 'abcdef'[index]), nets[index], 'd1', nets[index + 1], 'VSS',
                 LOAD_WIDTH, 20, reason)
            for index, reason in enumerate(reasons)]


def main():
    sheet = Sheet('Bandgap core', 'bgr_core')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the enable inverter and the bias mirrors
    sheet.group('enable inverter', ENABLE)
    sheet.group('bias mirrors', BIAS)

    # place the amplifier
    sheet.group('first stage, lvt input pair and stacked mirror load',
                PAIR + load_stack('3', 'd1') + load_stack('4', 'x'))
    sheet.group('second stage and compensation', SECOND_STAGE)
    sheet.group('start-up comparator and kick', START)
    sheet.group('wire loads', WIRE_LOADS)

    # chain the resistor branches and place the pnp pair
    sheet.group('Rtop, both branches', chain('RTA', 'fb', 'va', TOP_UNITS, UNIT_WIDTH, UNIT_LENGTH,
                                             'Rtop, %d units, zero-TC ratio' % TOP_UNITS)
                + chain('RTB', 'fb', 'vb', TOP_UNITS, UNIT_WIDTH, UNIT_LENGTH,
                        'Rtop, %d units, zero-TC ratio' % TOP_UNITS),
                columns=12, pitch=200, row_height=160)
    sheet.group('Rptat', chain('RP', 'vb', 've8', PTAT_UNITS, UNIT_WIDTH, UNIT_LENGTH,
                               'Rptat, %d units, 1 uA at tt 27 C' % PTAT_UNITS),
                columns=12, pitch=200, row_height=160)
    sheet.group('pnp pair, 1 to 8', PNP, columns=9, pitch=200)

    # chain the output divider
    sheet.group('output divider', chain('RDT', 'out', 'vbg', DIVIDER_TOP_UNITS, UNIT_WIDTH, UNIT_LENGTH,
                                        'divider top, 1.200 V at tt 27 C')
                + chain('RDB', 'vbg', 'div_s', DIVIDER_BOTTOM_UNITS, UNIT_WIDTH, DIVIDER_UNIT_LENGTH,
                        'divider bottom, about 4.8 MOhm')
                + [nfet('MDIV', 'div_s', 'en', 'VSS', 'VSS', 1, 0.5, 'en switch at the divider foot')],
                columns=12, pitch=200, row_height=160)

    sheet.write()


if __name__ == '__main__':
    main()

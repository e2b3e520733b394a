#!/usr/bin/env python3
# Bandgap core schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, mim, nfet, pfet, pnp, resistor  # noqa: E402

# Resistor units, all 1 um wide
UNIT_WIDTH = 1
UNIT_LENGTH = 20
TOP_UNITS = 91
PTAT_UNITS = 8
DIVIDER_TOP_UNITS = 21
DIVIDER_UNIT_LENGTH = 200
DIVIDER_BOTTOM_UNITS = 74
NULLING_UNITS = 3

# Layout plan. The layout script draws these arrays row by row, in this order,
# and every dummy named here is in the schematic with its terminals as drawn.
# Main resistor array: RTA, RTB, RP and RZ units interleaved, one dummy unit at
# each end of every row (both ends and body on VSS).
RESISTOR_ROWS = 3
RESISTOR_ROW_UNITS = 64
# Divider array: one row of RDB units and one row of RDT units, each row with a
# dummy of its own unit at both ends.
DIVIDER_BOTTOM_ROWS = 1
DIVIDER_TOP_ROWS = 1

# Input pair: M1 and M2 each as PAIR_SPLIT equal instances, ABBA over BAAB in two
# rows, a dummy of the same size at both ends of each row (all terminals on VDD).
PAIR_WIDTH = 100
PAIR_LENGTH = 20
PAIR_SPLIT = 4
# Mirror load: each side as LOAD_SPLIT equal instances, each a series stack of
# LOAD_STACK devices, drawn one stack to a row in four rows, M3 in the outer rows
# and M4 in the inner ones, with a dummy device at each row end (every terminal on
# VSS). The load keeps its gate area but runs at twice the W/L of a 1/20 unit, so
# d1 sits about 0.1 V lower. With 1/20 units M1 was left 0.18 V of drain-source
# voltage at ff and 70 C, and the offset that this added when hot grew with each
# sample's tail current.
LOAD_WIDTH = 1.5
LOAD_LENGTH = 15
LOAD_STACK = 4
LOAD_SPLIT = 2

# Trim ladder between Rtop and Rptat of the PTAT branch: 63 segments, one group of
# 8 (the last of 7) for each length, wide and short so that a segment is about
# 150 ohm. The segments are graded, longest at the top, because a step of the tap
# moves the ratio by the segment over Rptat plus the ladder below the tap, and
# equal segments gave steps that grew 1.36 times across the range.
TRIM_BITS = 6
LADDER_SEGMENTS = 2 ** TRIM_BITS - 1
LADDER_WIDTH = 5.73
LADDER_GROUP = 8
LADDER_LENGTHS = [1.66, 1.54, 1.43, 1.32, 1.22, 1.12, 1.03, 0.95]
RTB_UNITS = 90

# Tap mux switches, a transmission gate at each branch of the binary tree
SWITCH_N = (1, 0.15)
SWITCH_P = (1, 0.15)

PORTS = [
    ('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'en'), ('iopin', 'ib_core'),
    ('opin', 'out'), ('iopin', 'fb'), ('opin', 'vbg'),
] + [('ipin', 'trim%d' % bit) for bit in range(TRIM_BITS)]

# name, drain, gate, source, body, W, L, reason
ENABLE = [
    pfet('MENP', 'enb', 'en', 'VDD', 'VDD', 1, 0.15, 'logic inverter, no static current'),
    nfet('MENN', 'enb', 'en', 'VSS', 'VSS', 0.5, 0.15, 'logic inverter'),
]

# Ratios are set by repeated single-finger units, never by nf or total width, because
# the kit's models are binned by total width and a multi-finger device extracts as
# separate fingers.
BIAS_P = (1.5, 1.5)
BIAS_N = (2, 2)
OUTPUT_P = (2, 1.5)
OUTPUT_N = (2, 2)


def units(kind, prefix, count, drain, gate, source, body, size, reason):
    make = pfet if kind == 'p' else nfet
    if count == 1:
        return [make(prefix, drain, gate, source, body, size[0], size[1], reason)]
    return [make('%s_%d' % (prefix, index + 1), drain, gate, source, body, size[0], size[1],
                 reason if index == 0 else 'unit of %s' % prefix)
            for index in range(count)]


# Keep the gate line of the tail mirror small and its reference strong, because the
# tail's switch kicks the line at every wake and the diode alone recharges it; the
# recovery time constant adds directly to the settling time. With 5 nA and 26 tail
# units it took about 5 us (core_wake 30 us in signoff sim at ss on the extracted
# core); with 26 nA and 5 units it takes well under 1 us.
# The diode is a series stack of units, so that each mirror unit carries BIAS_STACK
# times ib_core and the line holds few units, while the diode's own mismatch falls
# with its larger gate area.
IB_CORE_UA = 0.026
BIAS_STACK = 4
TAIL_UNITS = 5
AUX_UNITS = 1


def bias_diode():
    nets = ['VDD'] + ['mb0_%d' % index for index in range(1, BIAS_STACK)] + ['ib_core']
    return [pfet('MB0%s' % 'ABCDEFGHIJ'[index], nets[index + 1], 'ib_core', nets[index], 'VDD',
                 BIAS_P[0], BIAS_P[1],
                 'always-on diode for the 26 nA ib_core sink, stack of %d units' % BIAS_STACK
                 if index == 0 else 'diode stack member')
            for index in range(BIAS_STACK)]


# pbias sets the most that M6 can source. M6 carries the load plus the M5 current,
# and the copy of M5 through MAB1 to MAB3 takes current away from the load diode, so
# the M5 current stays a fraction of the surplus and the two output devices act push-pull.
OUTPUT_UNITS = 32
LOAD_DIODE_UNITS = 2
PUSH_UNITS = 3
SINK_UNITS = 8

BIAS = bias_diode() + units('p', 'MBT', TAIL_UNITS, 'tail_m', 'ib_core', 'VDD', 'VDD', BIAS_P,
                            'x%d units, about %.2f uA tail' % (TAIL_UNITS, TAIL_UNITS * BIAS_STACK * IB_CORE_UA)) + [
    pfet('MST', 'tail', 'enb', 'tail_m', 'VDD', 2, 0.5, 'en switch in the tail branch, small drop'),
] + units('p', 'MBA', AUX_UNITS, 'aux_m', 'ib_core', 'VDD', 'VDD', BIAS_P,
          'x%d units, about %.2f uA' % (AUX_UNITS, AUX_UNITS * BIAS_STACK * IB_CORE_UA)) + [
    pfet('MSA', 'nbias', 'enb', 'aux_m', 'VDD', 2, 0.5, 'en switch in the load bias branch'),
] + units('n', 'MNB0', 2, 'nbias', 'nbias', 'VSS', 'VSS', BIAS_N, 'local diode, recharged each wake') \
  + units('n', 'MNB1', 7, 'pbias', 'nbias', 'VSS', 'VSS', BIAS_N, 'x3.5 into the load diode') \
  + units('p', 'MPL0', LOAD_DIODE_UNITS, 'pbias', 'pbias', 'VDD', 'VDD', OUTPUT_P, 'load diode of M6') + [
    pfet('MPOFF', 'pbias', 'en', 'VDD', 'VDD', 0.42, 1, 'holds M6 off in sleep, no subthreshold leak into out'),
]

# The input pair is low-threshold, because a standard pfet needs about 1.1 V of gate
# drive at 0.1 uA and leaves no room for the tail above a 0.72 V input at 1.7 V and 0 C.
# Its well is tied to VDD, because on the tail the well and gate-bulk capacitance of
# the large pair held the tail back for microseconds at wake.
PAIR_UNIT = PAIR_WIDTH / PAIR_SPLIT
PAIR_ROWS = [
    ['MPD1', 'M1A', 'M2A', 'M2B', 'M1B', 'MPD2'],
    ['MPD3', 'M2C', 'M1C', 'M1D', 'M2D', 'MPD4'],
]


def pair_device(name):
    if name.startswith('MPD'):
        return pfet(name, 'VDD', 'VDD', 'VDD', 'VDD', PAIR_UNIT, PAIR_LENGTH, 'pair dummy, all on VDD',
                    flavour='_lvt')
    drain, gate = ('d1', 'vb') if name.startswith('M1') else ('x', 'va')
    if name in ('M1A', 'M2A'):
        reason = '%s of %d, %g um2 a side, %.2f mV pair sigma with the lvt coefficient' % (
            name[:2], PAIR_SPLIT, PAIR_WIDTH * PAIR_LENGTH,
            10.89 * 2 ** 0.5 / (PAIR_WIDTH * PAIR_LENGTH) ** 0.5)
    else:
        reason = 'instance of %s' % name[:2]
    return pfet(name, drain, gate, 'tail', 'VDD', PAIR_UNIT, PAIR_LENGTH, reason, flavour='_lvt')


# Mirror load: instance names of the stacks and end dummies, rows as drawn.
LOAD_ROWS = [
    ['MLD1', 'M3A', 'MLD2'],
    ['MLD3', 'M4A', 'MLD4'],
    ['MLD5', 'M4B', 'MLD6'],
    ['MLD7', 'M3B', 'MLD8'],
]


def load_stack(name):
    """One instance of the mirror load, a series stack of LOAD_STACK devices, or
    an end dummy of one device."""
    if name.startswith('MLD'):
        return [nfet(name, 'VSS', 'VSS', 'VSS', 'VSS', LOAD_WIDTH, LOAD_LENGTH,
                     'load dummy, every terminal on VSS' if name == 'MLD1' else 'load dummy')]
    drain = 'd1' if name.startswith('M3') else 'x'
    nets = [drain] + ['%s_%d' % (name.lower(), index) for index in range(1, LOAD_STACK)] + ['VSS']
    reasons = ['stack of %d, %g um2 a side, strong inversion at 0.2 uA'
               % (LOAD_STACK, LOAD_WIDTH * LOAD_LENGTH * LOAD_STACK * LOAD_SPLIT)]
    reasons += ['stack member'] * (LOAD_STACK - 1)
    return [nfet('%s%d' % (name, index + 1), nets[index], 'd1', nets[index + 1], 'VSS',
                 LOAD_WIDTH, LOAD_LENGTH, reason)
            for index, reason in enumerate(reasons)]


SECOND_STAGE = units('n', 'M5', SINK_UNITS, 'out', 'x', 'VSS', 'VSS', OUTPUT_N,
                     'sinks the surplus of M6, small gate so that x slews fast') \
    + units('p', 'M6', OUTPUT_UNITS, 'out', 'pbias', 'VDD', 'VDD', OUTPUT_P,
            'x%g of the load diode' % (OUTPUT_UNITS / LOAD_DIODE_UNITS)) + [
    nfet('MAB1', 'ab', 'x', 'VSS', 'VSS', OUTPUT_N[0], OUTPUT_N[1], '1/%d copy of M5' % SINK_UNITS),
    pfet('MAB2', 'ab', 'ab', 'VDD', 'VDD', OUTPUT_P[0], OUTPUT_P[1], 'diode of the M5 copy'),
] + units('p', 'MAB3', PUSH_UNITS, 'pbias', 'ab', 'VDD', 'VDD', OUTPUT_P,
          'x%d into pbias, pushes M6 back as M5 rises' % PUSH_UNITS) + [
    mim('CC', 'out', 'xc', 20, 20, 'Miller cap, about 0.8 pF'),
    nfet('MXOFF', 'x', 'enb', 'VSS', 'VSS', 0.42, 1, 'holds the second stage off in sleep'),
]

# sense stays high while the out current, M6 minus M5, exceeds eight times the MSR
# current, and falls when the branches starve. The kick then pulls the second-stage
# gate low, because an injection into the first stage leaks through the input pair
# when both inputs sit at 0 V. The kick is gated by out being low, so that a slew
# after an overshoot, which also starves out of current, never fires it.
# The out inverter trips between 0.66 V (ss) and 0.77 V (ff). With a trip near 0.6 V
# a partial kick held out at the trip, where the pnps barely conduct and the loop has
# almost no drive, for up to 9 us in some mismatch samples.
# In sleep d1, the gate of the mirror load, leaks down to about 0.33 V, and at wake
# M1 alone charged its gate area of about 2.7 pF back to 0.8 V in some 5 us, with
# the mirror too weak to hold x down; out sagged after the kick and the wake took
# 26 us in the slowest sample at ss. While en is high and out is below the trip, a
# follower from VDD lifts d1 to within a threshold of the inverter's high level,
# and the diode-connected load brings it back from above.
# The lift is not gated by the kick. In the slow samples at ss M6 lifted out past
# the trip before sense fell, so the kick never fired, d1 was still 0.08 V low, x
# rose to 0.55 V and M5 pulled out back to 0.58 V, where it crept up for 10 us.
# The 1.5/15 load settles d1 near 0.75 V and returns slowly from above, so the lift
# is kept weak. Lifted to 0.86 V, d1 held x low for 3 us after out passed the trip,
# and out overshot to 1.5 V while vb still lagged va.
START = units('p', 'MSC', OUTPUT_UNITS // 8, 'sense', 'pbias', 'VDD', 'VDD', OUTPUT_P, '1/8 copy of M6') + [
    nfet('MSN', 'sense', 'x', 'VSS', 'VSS', OUTPUT_N[0], OUTPUT_N[1], '1/%d copy of M5' % SINK_UNITS),
    nfet('MSR', 'sense', 'nbias', 'VSS', 'VSS', BIAS_N[0], BIAS_N[1], 'half of MNB0, trips below about 0.4 uA of out current'),
    pfet('MSOFF', 'sense', 'en', 'VDD', 'VDD', 0.42, 1, 'holds the start-up off in sleep'),
    pfet('MKP', 'kick', 'sense', 'VDD', 'VDD', 0.42, 1, 'inverter, off while sense is high'),
    nfet('MKN', 'kick', 'sense', 'VSS', 'VSS', 0.42, 1, 'inverter'),
    nfet('MKICK', 'x', 'kick', 'kick_s', 'VSS', 0.42, 1, 'overrides the 0.2 uA of M2, M6 then lifts out'),
    nfet('MKG', 'kick_s', 'low', 'VSS', 'VSS', 0.42, 1, 'series gate of the kick'),
    nfet('MDPL', 'VDD', 'low', 'd1_up', 'VSS', 0.42, 1, 'lifts d1 while out is low, to about 0.88 V at ss; off once out passes the trip'),
    nfet('MDPK', 'd1_up', 'en', 'd1', 'VSS', 0.42, 8, 'opens the lift in sleep; long, so that it leaves d1 near 0.8 V at ss and not 0.86 V'),
    pfet('MLP', 'low', 'out', 'VDD', 'VDD', 0.42, 1, 'out inverter, pull-up for a trip of 0.66 V to 0.77 V'),
    nfet('MLN', 'low', 'out', 'low_s', 'VSS', 0.42, 2, 'out inverter, weak pull-down for the same trip'),
    nfet('MLEN', 'low_s', 'en', 'VSS', 'VSS', 2, 0.5, 'opens the out inverter in sleep, where out floats near 0.45 V'),
]

# pnp array, 5 x 5 as drawn: Q1 in the middle, Q2 to Q9 around it, a ring of
# 16 dummies with emitter, base and collector on VSS.
PNP_ROWS = [
    ['QD1', 'QD2', 'QD3', 'QD4', 'QD5'],
    ['QD6', 'Q2', 'Q3', 'Q4', 'QD7'],
    ['QD8', 'Q5', 'Q1', 'Q6', 'QD9'],
    ['QD10', 'Q7', 'Q8', 'Q9', 'QD11'],
    ['QD12', 'QD13', 'QD14', 'QD15', 'QD16'],
]


def pnp_device(name):
    if name.startswith('QD'):
        return pnp(name, 'VSS', 'VSS', 'VSS', 'dummy, all on VSS')
    if name == 'Q1':
        return pnp(name, 'va', 'VSS', 'VSS', 'single pnp, 1 uA, centre of the array')
    return pnp(name, 've8', 'VSS', 'VSS', 'member of the array of eight')


# Resistor chains: name prefix, first net, last net, units, unit length, reason of the first unit
CHAINS = {
    'RTA': ('fb', 'va', TOP_UNITS, UNIT_LENGTH, 'Rtop to the single pnp, %d units, zero-TC ratio' % TOP_UNITS),
    'RTB': ('fb', 'tap0', RTB_UNITS, UNIT_LENGTH,
            'Rtop to the PTAT branch, %d units, with the ladder above the tap the zero-TC ratio' % RTB_UNITS),
    'RP': ('tap%d' % LADDER_SEGMENTS, 've8', PTAT_UNITS, UNIT_LENGTH,
           'Rptat, %d units, 0.93 uA at tt 27 C with the ladder below the tap' % PTAT_UNITS),
    'RZ': ('xc', 'x', NULLING_UNITS, UNIT_LENGTH, 'nulling resistor, near 1/gm of M5'),
    'RDT': ('out', 'vbg', DIVIDER_TOP_UNITS, UNIT_LENGTH, 'divider top, 1.200 V at tt 27 C'),
    'RDB': ('vbg', 'div_s', DIVIDER_BOTTOM_UNITS, DIVIDER_UNIT_LENGTH, 'divider bottom, about 4.8 MOhm'),
}


def chain_unit(name):
    """The resistor unit NAME: chain member PREFIX + position, or a dummy."""
    prefix = name.rstrip('0123456789')
    if prefix in ('RXD', 'RDD', 'RTD'):
        length = DIVIDER_UNIT_LENGTH if prefix == 'RDD' else UNIT_LENGTH
        return resistor(name, 'VSS', 'VSS', 'VSS', UNIT_WIDTH, length, 'dummy unit, ends and body on VSS')
    start, end, units, length, reason = CHAINS[prefix]
    index = int(name[len(prefix):])
    nets = [start] + ['%s_%d' % (prefix.lower(), k) for k in range(1, units)] + [end]
    return resistor(name, nets[index - 1], nets[index], 'VSS', UNIT_WIDTH, length,
                    reason if index == 1 else 'unit')


def resistor_rows():
    """Main array: RP in the middle of the middle row, RZ at the start of the first
    row, RTA and RTB alternating in the rest, each row wrapped in two dummies."""
    rows, columns = RESISTOR_ROWS, RESISTOR_ROW_UNITS
    assert rows * columns == TOP_UNITS + RTB_UNITS + PTAT_UNITS + NULLING_UNITS, 'main array does not fill'
    slots = [[None] * columns for _ in range(rows)]
    middle, first = rows // 2, (columns - PTAT_UNITS) // 2
    for k in range(PTAT_UNITS):
        slots[middle][first + k] = 'RP%d' % (k + 1)
    for k in range(NULLING_UNITS):
        slots[0][k] = 'RZ%d' % (k + 1)
    count = {'RTA': 0, 'RTB': 0}
    turn = 0
    for row in slots:
        for column, slot in enumerate(row):
            if slot is None:
                prefix = ('RTA', 'RTB')[turn % 2]
                count[prefix] += 1
                row[column] = '%s%d' % (prefix, count[prefix])
                turn += 1
    assert count == {'RTA': TOP_UNITS, 'RTB': RTB_UNITS}
    dummies = iter(range(1, 2 * rows + 1))
    return [['RXD%d' % next(dummies)] + row + ['RXD%d' % next(dummies)] for row in slots]


def divider_rows():
    """Divider array: rows of RDB units, then rows of RDT units, each with its end dummies."""
    rows = []
    dummies = {'RDD': iter(range(1, 100)), 'RTD': iter(range(1, 100))}
    for prefix, dummy, units, count in (('RDB', 'RDD', DIVIDER_BOTTOM_UNITS, DIVIDER_BOTTOM_ROWS),
                                        ('RDT', 'RTD', DIVIDER_TOP_UNITS, DIVIDER_TOP_ROWS)):
        assert units % count == 0, '%s rows do not fill' % prefix
        per_row = units // count
        for row in range(count):
            body = ['%s%d' % (prefix, row * per_row + k + 1) for k in range(per_row)]
            rows.append(['%s%d' % (dummy, next(dummies[dummy]))] + body
                        + ['%s%d' % (dummy, next(dummies[dummy]))])
    return rows


def ladder_rows():
    """Ladder: one row for each length group, tap0 end first, with a dummy of the
    row's own length at both ends."""
    rows = []
    for group, length in enumerate(LADDER_LENGTHS):
        first = group * LADDER_GROUP + 1
        last = min(first + LADDER_GROUP - 1, LADDER_SEGMENTS)
        row = [resistor('RLD%d' % (2 * group + 1), 'VSS', 'VSS', 'VSS', LADDER_WIDTH, length,
                        'dummy segment, ends and body on VSS')]
        for index in range(first, last + 1):
            row.append(resistor('RL%d' % index, 'tap%d' % (index - 1), 'tap%d' % index, 'VSS',
                                LADDER_WIDTH, length,
                                'segment of %g um, about 0.13 %% of VREF a step' % length
                                if index == first else 'segment'))
        row.append(resistor('RLD%d' % (2 * group + 2), 'VSS', 'VSS', 'VSS', LADDER_WIDTH, length,
                            'dummy segment'))
        rows.append(row)
    return rows


def select_lines(level):
    """Gate nets that pass the odd input of a level, then the even input. The last
    level reads trim5 inverted, so that code 0 selects tap 32."""
    bit = level - 1
    if bit == TRIM_BITS - 1:
        return 'trimb%d' % bit, 'trim%d' % bit
    return 'trim%d' % bit, 'trimb%d' % bit


def mux_net(level, index):
    if level == 0:
        return 'tap%d' % index
    if level == TRIM_BITS:
        return 'vb'
    return 'mux%d_%d' % (level, index)


def tap_mux():
    """Binary tree of transmission gates from the 64 taps to vb, one level for each bit."""
    parts = []
    for bit in range(TRIM_BITS):
        parts += [
            pfet('MTIP%d' % bit, 'trimb%d' % bit, 'trim%d' % bit, 'VDD', 'VDD', 1, 0.15,
                 'trim bit inverter, static' if bit == 0 else 'trim bit inverter'),
            nfet('MTIN%d' % bit, 'trimb%d' % bit, 'trim%d' % bit, 'VSS', 'VSS', 0.5, 0.15,
                 'trim bit inverter'),
        ]
    for level in range(1, TRIM_BITS + 1):
        odd, even = select_lines(level)
        for index in range(2 ** (TRIM_BITS - level)):
            output = mux_net(level, index)
            for side, source, gate_n, gate_p in (('A', mux_net(level - 1, 2 * index), even, odd),
                                                 ('B', mux_net(level - 1, 2 * index + 1), odd, even)):
                name = '%d_%d%s' % (level, index, side)
                first = index == 0 and side == 'A'
                parts += [
                    nfet('MTN' + name, output, gate_n, source, 'VSS', SWITCH_N[0], SWITCH_N[1],
                         'tap switch, carries no current, so its on-resistance adds no error'
                         if first else 'tap switch'),
                    pfet('MTP' + name, output, gate_p, source, 'VDD', SWITCH_P[0], SWITCH_P[1],
                         'keeps the switch on when the supply sags toward the gate threshold'
                         if first else 'tap switch'),
                ]
    return parts


def main():
    sheet = Sheet('Bandgap core', 'bgr_core')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the enable inverter and the bias mirrors
    sheet.group('enable inverter', ENABLE)
    sheet.group('bias mirrors', BIAS)

    # place the input pair and the mirror load, row by row as drawn
    sheet.group('lvt input pair, ABBA over BAAB, dummies at the row ends',
                [pair_device(name) for row in PAIR_ROWS for name in row], columns=len(PAIR_ROWS[0]))
    sheet.group('mirror load, %d-device stacks in four rows, M3 outside and M4 inside, dummies at the row ends'
                % LOAD_STACK,
                [device for row in LOAD_ROWS for name in row for device in load_stack(name)],
                columns=LOAD_STACK + 2, pitch=200)
    sheet.group('second stage and compensation', SECOND_STAGE)
    sheet.group('start-up comparator and kick', START)

    # place the pnp array as drawn
    sheet.group('pnp array, 1 to 8 with a ring of dummies',
                [pnp_device(name) for row in PNP_ROWS for name in row], columns=5, pitch=200)

    # place the resistor arrays as drawn
    sheet.group('resistor array: Rtop of both branches, Rptat and the nulling resistor, %d rows of %d units'
                % (RESISTOR_ROWS, RESISTOR_ROW_UNITS),
                [chain_unit(name) for row in resistor_rows() for name in row],
                columns=RESISTOR_ROW_UNITS + 2, pitch=120, row_height=160)
    # place the trim ladder and its tap mux
    sheet.group('trim ladder between Rtop and Rptat, graded segments, one row for each length',
                [part for row in ladder_rows() for part in row],
                columns=LADDER_GROUP + 2, pitch=160, row_height=160)
    sheet.group('tap mux, trim0 to trim5, trim5 inverted', tap_mux(), columns=8, pitch=300)

    sheet.group('output divider array',
                [chain_unit(name) for row in divider_rows() for name in row] +
                [nfet('MDIV', 'div_s', 'en', 'VSS', 'VSS', 1, 0.5, 'en switch at the divider foot')],
                columns=max(len(row) for row in divider_rows()), pitch=120, row_height=160)

    sheet.write()


if __name__ == '__main__':
    main()

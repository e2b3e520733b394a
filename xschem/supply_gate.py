#!/usr/bin/env python3
# Supply gate schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, chain, mim, nfet, pfet, wire_load  # noqa: E402

PORTS = [
    ('iopin', 'VDD'), ('iopin', 'VSS'),
    ('ipin', 'ib_core'), ('ipin', 'en'), ('ipin', 'trg'), ('ipin', 'vbg'), ('ipin', 'vref'),
    ('opin', 'trg_held'), ('opin', 'latched'),
]

# Divider of VDD onto both comparators, 5 units over 20, so the gate opens below
# vbg / 0.8 or VREF / 0.8, about 1.51 V to 1.57 V on the nominal circuit with the
# comparators' offsets, and above 1.45 V, the lowest supply at which the core holds
# its output in every mismatch sample.
DIVIDER_TOP_UNITS = 5
DIVIDER_BOTTOM_UNITS = 20
UNIT_WIDTH = 0.69
UNIT_LENGTH = 600

# name, drain, gate, source, body, W, L, reason
BIAS = [
    pfet('MBC', 'bias_p', 'ib_core', 'VDD', 'VDD', 0.42, 4,
         'copy of the core bias diode, a stack of four 1.5/1.5 units, about 20 nA awake'),
    nfet('MBS', 'bias_p', 'en', 'bias_n', 'VSS', 0.42, 1, 'switches the copy in its output branch'),
    nfet('MBD', 'bias_n', 'bias_n', 'VSS', 'VSS', 1, 4, 'NMOS bias diode, decays to off in sleep'),
    nfet('MBT', 'tail', 'bias_n', 'VSS', 'VSS', 1, 4, 'tail of the comparator on vbg'),
    nfet('MBO', 'bad_a', 'bias_n', 'VSS', 'VSS', 1, 4, 'second stage sink'),
    nfet('MBTV', 'tail_v', 'bias_n', 'VSS', 'VSS', 1, 4, 'tail of the comparator on VREF'),
    nfet('MBOV', 'bad_v', 'bias_n', 'VSS', 'VSS', 1, 4, 'second stage sink'),
]

DIVIDER = (
    chain('RDT', 'VDD', 'divided', DIVIDER_TOP_UNITS, UNIT_WIDTH, UNIT_LENGTH, 'top of the VDD divider')
    + chain('RDB', 'divided', 'divided_low', DIVIDER_BOTTOM_UNITS, UNIT_WIDTH, UNIT_LENGTH,
            'bottom of the VDD divider')
    + [nfet('MDS', 'divided_low', 'en', 'VSS', 'VSS', 1, 2, 'L=2 against leakage in sleep, when the divider is at VDD')]
)

# Hold the reference at the rise of trg. The sample pulls vbg down and the core
# can overshoot as it recovers, so vbg must not set the trip while trg is high.
REFERENCE = [
    pfet('MRBP', 'trg_b', 'trg', 'VDD', 'VDD', 0.42, 0.5, 'L=0.5 against leakage'),
    nfet('MRBN', 'trg_b', 'trg', 'VSS', 'VSS', 0.42, 0.5, 'L=0.5 against leakage'),
    pfet('MHP', 'reference', 'trg', 'vbg', 'VDD', 0.42, 0.5, 'tracks vbg while trg is low, passes 1.2 V'),
    nfet('MHN', 'reference', 'trg_b', 'vbg', 'VSS', 0.42, 0.5, 'passes vbg while the core wakes from 0 V'),
    mim('CH', 'reference', 'VSS', 22, 22, 'about 1 pF, so the tail coupling through MI2 moves the trip by a few mV in a dip'),
]


def comparator(names, reference, tail, mirror, compared, bad):
    pair_a, pair_b, load_a, load_b, park, stage, stage_park = names
    return [
        nfet(pair_a, mirror, 'divided', tail, 'VSS', 2, 2, 'input pair, NMOS for headroom at 1.4 V'),
        nfet(pair_b, compared, reference, tail, 'VSS', 2, 2, 'input pair, small gate against kickback'),
        pfet(load_a, mirror, mirror, 'VDD', 'VDD', 1, 4, 'mirror load'),
        pfet(load_b, compared, mirror, 'VDD', 'VDD', 1, 4, 'mirror load'),
        pfet(park, compared, 'en', 'VDD', 'VDD', 0.42, 1, 'parks the output at VDD in sleep'),
        pfet(stage, bad, compared, 'VDD', 'VDD', 1, 1, 'second stage, high while the supply is low'),
        nfet(stage_park, bad, 'en_b', 'VSS', 'VSS', 0.42, 1, 'parks the second stage low in sleep'),
    ]


COMPARATOR = comparator(('MI1', 'MI2', 'ML1', 'ML2', 'MCP', 'MO', 'MOP'), 'reference', 'tail', 'mirror', 'cmp', 'bad_a')

# The second comparator takes the held VREF, the last sample, because vbg is no
# reference while a dip has pushed the core out of regulation (it relaxes at 0 C)
COMPARATOR_VREF = comparator(('MJ1', 'MJ2', 'MK1', 'MK2', 'MCPV', 'MOV', 'MOPV'), 'vref', 'tail_v', 'mirror_v',
                             'cmp_v', 'bad_v')

# Ignore VREF in the refresh after one that the gate blocked, so that a VREF held
# high costs one repeat and never keeps the samples out. The flag survives sleep
# and clears once a sample has been let through.
RETRY = [
    pfet('MFP1', 'retry_x', 'trg_held', 'VDD', 'VDD', 0.42, 0.5, 'NOR latch, cleared by a sample'),
    pfet('MFP2', 'retry', 'retry_b', 'retry_x', 'VDD', 0.42, 0.5, ''),
    nfet('MFN1', 'retry', 'trg_held', 'VSS', 'VSS', 0.42, 0.5, ''),
    nfet('MFN2', 'retry', 'retry_b', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MFP3', 'retry_y', 'latched', 'VDD', 'VDD', 0.42, 0.5, 'set by a block'),
    pfet('MFP4', 'retry_b', 'retry', 'retry_y', 'VDD', 0.42, 0.5, ''),
    nfet('MFN3', 'retry_b', 'latched', 'VSS', 'VSS', 0.42, 0.5, ''),
    nfet('MFN4', 'retry_b', 'retry', 'VSS', 'VSS', 0.42, 0.5, ''),
]

# Freeze the VREF comparison, with the flag, at the rise of trg. VREF moves with
# the sample, and the sample itself clears the flag.
CAPTURE = [
    pfet('MVKP1', 'ok_v_raw', 'bad_v', 'VDD', 'VDD', 0.42, 1, 'NAND of bad_v and retry_b, L=1 for the slow bad_v'),
    pfet('MVKP2', 'ok_v_raw', 'retry_b', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MVKN1', 'ok_v_raw', 'bad_v', 'ok_v_mid', 'VSS', 0.42, 1, ''),
    nfet('MVKN2', 'ok_v_mid', 'retry_b', 'VSS', 'VSS', 0.42, 0.5, ''),
    nfet('MCIN', 'ok_v_d', 'trg_b', 'ok_v_raw', 'VSS', 0.42, 0.5, 'open while trg is low'),
    pfet('MCIP', 'ok_v_d', 'trg', 'ok_v_raw', 'VDD', 0.42, 0.5, ''),
    pfet('MCAP', 'ok_v_n', 'ok_v_d', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MCAN', 'ok_v_n', 'ok_v_d', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MCBP', 'ok_v', 'ok_v_n', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MCBN', 'ok_v', 'ok_v_n', 'VSS', 'VSS', 0.42, 0.5, ''),
    nfet('MCFN', 'ok_v_d', 'trg', 'ok_v', 'VSS', 0.42, 0.5, 'holds while trg is high'),
    pfet('MCFP', 'ok_v_d', 'trg_b', 'ok_v', 'VDD', 0.42, 0.5, ''),
]

# bad is high while either comparison reads a low supply
LOGIC = [
    pfet('MEP', 'en_b', 'en', 'VDD', 'VDD', 0.42, 0.5, 'L=0.5 against leakage'),
    nfet('MEN', 'en_b', 'en', 'VSS', 'VSS', 0.42, 0.5, 'L=0.5 against leakage'),
    pfet('MKP', 'ok_a', 'bad_a', 'VDD', 'VDD', 0.42, 1, 'L=1, its input moves slowly'),
    nfet('MKN', 'ok_a', 'bad_a', 'VSS', 'VSS', 0.42, 1, 'L=1, its input moves slowly'),
    pfet('MQP1', 'bad', 'ok_a', 'VDD', 'VDD', 0.42, 0.5, 'NAND of both comparisons'),
    pfet('MQP2', 'bad', 'ok_v', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MQN1', 'bad', 'ok_a', 'bad_y', 'VSS', 0.42, 0.5, ''),
    nfet('MQN2', 'bad_y', 'ok_v', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MOKP', 'ok', 'bad', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MOKN', 'ok', 'bad', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MSP1', 'set_b', 'trg', 'VDD', 'VDD', 0.42, 0.5, 'set when the supply is low during trg'),
    pfet('MSP2', 'set_b', 'bad', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MSN1', 'set_b', 'trg', 'set_mid', 'VSS', 0.42, 0.5, ''),
    nfet('MSN2', 'set_mid', 'bad', 'VSS', 'VSS', 0.42, 0.5, ''),
]

# Keep the switch open for the rest of the refresh once the supply has been
# low during trg, because the core may still be recovering when it returns.
LATCH = [
    pfet('MLP1', 'blocked', 'set_b', 'VDD', 'VDD', 0.42, 0.5, 'NAND latch, cleared while en is low'),
    pfet('MLP2', 'blocked', 'allow', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MLN1', 'blocked', 'set_b', 'latch_a', 'VSS', 0.42, 0.5, ''),
    nfet('MLN2', 'latch_a', 'allow', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MLP3', 'allow', 'en', 'VDD', 'VDD', 0.42, 0.5, ''),
    pfet('MLP4', 'allow', 'blocked', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MLN3', 'allow', 'en', 'latch_b', 'VSS', 0.42, 0.5, ''),
    nfet('MLN4', 'latch_b', 'blocked', 'VSS', 'VSS', 0.42, 0.5, ''),
]

OUTPUT = [
    pfet('MGP1', 'gate_b', 'trg', 'VDD', 'VDD', 0.42, 0.5, 'NAND of trg, ok and allow'),
    pfet('MGP2', 'gate_b', 'ok', 'VDD', 'VDD', 0.42, 0.5, ''),
    pfet('MGP3', 'gate_b', 'allow', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MGN1', 'gate_b', 'trg', 'gate_a', 'VSS', 0.42, 0.5, ''),
    nfet('MGN2', 'gate_a', 'ok', 'gate_c', 'VSS', 0.42, 0.5, ''),
    nfet('MGN3', 'gate_c', 'allow', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MTP', 'trg_held', 'gate_b', 'VDD', 'VDD', 1, 0.5, 'drives the hold switch and its inverter'),
    nfet('MTN', 'trg_held', 'gate_b', 'VSS', 'VSS', 0.42, 0.5, ''),
    pfet('MRP', 'latched', 'allow', 'VDD', 'VDD', 0.42, 0.5, 'reports the latch to the sequencer, low while en is low'),
    nfet('MRN', 'latched', 'allow', 'VSS', 'VSS', 0.42, 0.5, ''),
    wire_load('CWC', 'cmp', '2f'),
    wire_load('CWV', 'cmp_v', '2f'),
    wire_load('CWD', 'divided', '2f'),
]


def main():
    sheet = Sheet('Supply gate', 'supply_gate')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the device groups
    sheet.group('bias, switched by en', BIAS)
    sheet.group('VDD divider', DIVIDER)
    sheet.group('reference held during trg', REFERENCE)
    sheet.group('comparator against the held reference', COMPARATOR)
    sheet.group('comparator against VREF', COMPARATOR_VREF)
    sheet.group('repeat flag', RETRY)
    sheet.group('VREF comparison captured at trg', CAPTURE)
    sheet.group('supply state and set', LOGIC)
    sheet.group('block latch', LATCH)
    sheet.group('gated trg', OUTPUT)

    sheet.write()


if __name__ == '__main__':
    main()

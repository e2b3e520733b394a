#!/usr/bin/env python3
# Supply gate schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, chain, mim, nfet, pfet, wire_load  # noqa: E402

PORTS = [
    ('iopin', 'VDD'), ('iopin', 'VSS'),
    ('ipin', 'ib_core'), ('ipin', 'en'), ('ipin', 'trg'), ('ipin', 'vbg'),
    ('opin', 'trg_held'), ('opin', 'latched'),
]

# Divider of VDD onto the comparator, 5 units over 20, so the gate opens below
# vbg / 0.8, 1.51 V to 1.56 V on the nominal circuit with the comparator's offset,
# about 50 mV above 1.45 V, the lowest supply at which the core holds its output in
# every mismatch sample.
DIVIDER_TOP_UNITS = 5
DIVIDER_BOTTOM_UNITS = 20
UNIT_WIDTH = 0.69
UNIT_LENGTH = 600

# name, drain, gate, source, body, W, L, reason
BIAS = [
    pfet('MBC', 'bias_p', 'ib_core', 'VDD', 'VDD', 0.8, 1,
         'copy of the core bias diode, W/L 0.8: the bias that W/L 4 gave at 5.2 nA of ib_core'),
    nfet('MBS', 'bias_p', 'en', 'bias_n', 'VSS', 0.42, 1, 'switches the copy in its output branch'),
    nfet('MBD', 'bias_n', 'bias_n', 'VSS', 'VSS', 1, 4, 'NMOS bias diode, decays to off in sleep'),
    nfet('MBT', 'tail', 'bias_n', 'VSS', 'VSS', 1, 4, 'comparator tail'),
    nfet('MBO', 'bad_a', 'bias_n', 'VSS', 'VSS', 1, 4, 'second stage sink'),
]

DIVIDER = (
    chain('RDT', 'VDD', 'divided', DIVIDER_TOP_UNITS, UNIT_WIDTH, UNIT_LENGTH, 'top of the VDD divider')
    + chain('RDB', 'divided', 'divided_low', DIVIDER_BOTTOM_UNITS, UNIT_WIDTH, UNIT_LENGTH,
            'bottom of the VDD divider')
    + [nfet('MDS', 'divided_low', 'en', 'VSS', 'VSS', 1, 2, 'L=2 against leakage in sleep, when the divider is at VDD')]
)

# Hold the comparator's reference at the rise of trg. The sample pulls vbg down
# and the core can overshoot as it recovers, so vbg itself must not set the trip
# while trg is high. The held VREF must not set it either, since a high one would
# keep every later sample out.
REFERENCE = [
    pfet('MRBP', 'trg_b', 'trg', 'VDD', 'VDD', 0.42, 0.5, 'L=0.5 against leakage'),
    nfet('MRBN', 'trg_b', 'trg', 'VSS', 'VSS', 0.42, 0.5, 'L=0.5 against leakage'),
    pfet('MHP', 'reference', 'trg', 'vbg', 'VDD', 0.42, 0.5, 'tracks vbg while trg is low, passes 1.2 V'),
    nfet('MHN', 'reference', 'trg_b', 'vbg', 'VSS', 0.42, 0.5, 'passes vbg while the core wakes from 0 V'),
    mim('CH', 'reference', 'VSS', 22, 22, 'about 1 pF, so the tail coupling through MI2 moves the trip by a few mV in a dip'),
]

COMPARATOR = [
    nfet('MI1', 'mirror', 'divided', 'tail', 'VSS', 2, 2, 'input pair, NMOS for headroom at 1.4 V'),
    nfet('MI2', 'cmp', 'reference', 'tail', 'VSS', 2, 2, 'input pair, small gate against kickback onto the reference'),
    pfet('ML1', 'mirror', 'mirror', 'VDD', 'VDD', 1, 4, 'mirror load'),
    pfet('ML2', 'cmp', 'mirror', 'VDD', 'VDD', 1, 4, 'mirror load'),
    pfet('MCP', 'cmp', 'en', 'VDD', 'VDD', 0.42, 1, 'parks cmp at VDD in sleep'),
    pfet('MO', 'bad_a', 'cmp', 'VDD', 'VDD', 1, 1, 'second stage, high while the supply is low'),
    nfet('MOP', 'bad_a', 'en_b', 'VSS', 'VSS', 0.42, 1, 'parks bad_a low in sleep'),
]

LOGIC = [
    pfet('MEP', 'en_b', 'en', 'VDD', 'VDD', 0.42, 0.5, 'L=0.5 against leakage'),
    nfet('MEN', 'en_b', 'en', 'VSS', 'VSS', 0.42, 0.5, 'L=0.5 against leakage'),
    pfet('MKP', 'ok', 'bad_a', 'VDD', 'VDD', 0.42, 1, 'L=1, its input moves slowly'),
    nfet('MKN', 'ok', 'bad_a', 'VSS', 'VSS', 0.42, 1, 'L=1, its input moves slowly'),
    pfet('MQP', 'bad', 'ok', 'VDD', 'VDD', 0.42, 0.5, ''),
    nfet('MQN', 'bad', 'ok', 'VSS', 'VSS', 0.42, 0.5, ''),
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
    sheet.group('supply state and set', LOGIC)
    sheet.group('block latch', LATCH)
    sheet.group('gated trg', OUTPUT)

    sheet.write()


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
# PTAT reference schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, mim, nfet, pfet  # noqa: E402

RESISTOR_UNITS = 7
RESISTOR_WIDTH = 0.42
RESISTOR_LENGTH = 16
GATE_DIODE_UNITS = 14
GATE_DIODE_LENGTH = 16.5
FLOOR_UNITS = 9
MIRROR_WIDTH = 4
MIRROR_LENGTH = 16

PORTS = [
    ('iopin', 'VDD'), ('iopin', 'VSS'),
    ('opin', 'ib_osc'), ('opin', 'ib_fast'), ('opin', 'ib_core'), ('opin', 'ib_por'),
]

# name, drain, gate, source, body, W, L, reason
CORE = [
    pfet('MP2', 'n2', 'n2', 'VDD', 'VDD', MIRROR_WIDTH, MIRROR_LENGTH,
         'long L for mirror accuracy at 5 nA, 64 um2 against the spread of ib_core'),
    pfet('MP1', 'n1', 'n2', 'VDD', 'VDD', MIRROR_WIDTH, MIRROR_LENGTH, '1:1 with MP2'),
    nfet('MN1', 'n1', 'n1', 'VSS', 'VSS', 2, 8, 'unit of every output ratio, weak inversion'),
    nfet('MN2', 'n2', 'n1', 's2', 'VSS', 8, 8, 'K = 4, about 46 mV across the resistor', fingers=4),
]


def gate_diode():
    nets = ['ng'] + ['d%d' % index for index in range(1, GATE_DIODE_UNITS)] + ['VSS']
    reasons = ['%d units of W/L 0.42/%g in series, about twice the length of the resistor, '
               'which sets the current near 5 nA' % (GATE_DIODE_UNITS, GATE_DIODE_LENGTH)]
    reasons += ['as MD1'] * (GATE_DIODE_UNITS - 1)
    units = [pfet('MP3', 'ng', 'n2', 'VDD', 'VDD', MIRROR_WIDTH, MIRROR_LENGTH, '1:1 with MP1, feeds the gate diode')]
    for index, reason in enumerate(reasons):
        units.append(nfet('MD%d' % (index + 1), nets[index], 'ng', nets[index + 1], 'VSS',
                          RESISTOR_WIDTH, GATE_DIODE_LENGTH, reason))
    return units


START = [
    nfet('MK', 'sense', 'n1', 'VSS', 'VSS', 0.42, 8, 'pulls sense low once the core runs, then carries nothing'),
    pfet('MKP', 'sense', 'VDD', 'VDD', 'VDD', 1, 1, 'off, its leakage keeps sense high while the core is dead'),
    nfet('MS', 'n2', 'sense', 'n1', 'VSS', 0.42, 1, 'injects from the PMOS gate line into the NMOS gate line'),
    mim('CK', 'sense', 'VDD', 6, 6, 'couples sense to VDD during the supply ramp'),
    mim('CN1', 'n1', 'VSS', 22, 22, 'about 1 pF, damps the kick of the ib_fast switch on n1'),
]

OUTPUTS = [
    nfet('MFAST', 'ib_fast', 'n1', 'VSS', 'VSS', 8, 2,
         'L=2 keeps the drain coupling small when fast switches, about 57 nA'),
    nfet('MCORE', 'ib_core', 'n1', 'VSS', 'VSS', 10, 8,
         '5 fingers of MN1, 26 nA, so the core bias line recovers within about 1 us of each wake',
         fingers=5),
    nfet('MPOR', 'ib_por', 'n1', 'VSS', 'VSS', 0.42, 8, 'W/L 0.42/8, about 1 nA'),
]


def floor_output():
    nets = ['ib_osc'] + ['o%d' % index for index in range(1, FLOOR_UNITS)] + ['VSS']
    reasons = ['%d units of MN1 in series, so ib_osc keeps its temperature behaviour' % FLOOR_UNITS]
    reasons += ['as MOSC1'] * (FLOOR_UNITS - 1)
    return [nfet('MOSC%d' % (index + 1), nets[index], 'n1', nets[index + 1], 'VSS', 2, 8, reason)
            for index, reason in enumerate(reasons)]


def resistor_string():
    nets = ['s2'] + ['r%d' % index for index in range(1, RESISTOR_UNITS)] + ['VSS']
    reasons = ['W/L 0.42/16, the ss model fails its parameter check near L=20 at this width']
    reasons += ['as MR1'] * (RESISTOR_UNITS - 1)
    units = []
    for index, reason in enumerate(reasons):
        units.append(nfet('MR%d' % (index + 1), nets[index], 'ng', nets[index + 1], 'VSS',
                          RESISTOR_WIDTH, RESISTOR_LENGTH, reason))
    return units


def main():
    sheet = Sheet('PTAT reference', 'ptat_ref')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the beta multiplier
    sheet.group('beta multiplier', CORE)

    # chain the resistor from s2 to VSS and its gate diode, a self-cascode pair
    # whose current scales with mobility times the square of kT/q, so it rises with temperature
    sheet.group('MOS resistor, %d units in series with the gate at ng' % RESISTOR_UNITS,
                resistor_string(), columns=10, pitch=200, row_height=160)
    sheet.group('gate diode of the resistor', gate_diode(), columns=10, pitch=200, row_height=160)

    # place the start-up, the decoupling and the outputs
    sheet.group('injection start-up and decoupling', START)
    sheet.group('outputs, NMOS sinks into each consumer diode', OUTPUTS)
    sheet.group('floor output into the oscillator', floor_output(), columns=8, pitch=200, row_height=160)

    sheet.write()


if __name__ == '__main__':
    main()

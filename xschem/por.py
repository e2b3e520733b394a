#!/usr/bin/env python3
# Power-on reset schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, mim, nfet, pfet, wire_load  # noqa: E402

PORTS = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'ib_por'), ('opin', 'rst_n')]

# name, drain, gate, source, body, W, L, reason
BIAS = [
    pfet('MDP', 'ib_por', 'ib_por', 'VDD', 'VDD', 1, 8, 'W/L 1/8, same diode as the other bias consumers'),
    pfet('MCB', 'nbias', 'ib_por', 'VDD', 'VDD', 1, 16, 'half copy by length, feeds the NMOS bias line'),
    nfet('MNB', 'nbias', 'nbias', 'VSS', 'VSS', 1, 8, 'NMOS bias diode'),
]

TRIP = [
    pfet('MPS', 'sense', 'sense', 'VDD', 'VDD', 0.42, 16, 'W/L 0.42/16 for a large Vsg at 1 nA, sets the supply trip'),
    nfet('MNK', 'sense', 'nbias', 'VSS', 'VSS', 4, 8, '4x the bias line, sets Vsg of MPS and so the trip'),
    nfet('MND', 'trip', 'sense', 'VSS', 'VSS', 0.42, 16, 'W/L 0.42/16, trips when sense reaches about 0.45 V'),
    pfet('MPU', 'trip', 'ib_por', 'VDD', 'VDD', 1, 8, '1:1 copy, pull-up of the trip node'),
    pfet('MPH', 'hyst', 'ib_por', 'VDD', 'VDD', 2, 8, '2x copy, extra pull-up while reset for hysteresis'),
    pfet('MPHS', 'trip', 'ok', 'hyst', 'VDD', 0.42, 1, 'switch of the hysteresis current'),
    pfet('MOKP', 'ok', 'trip', 'VDD', 'VDD', 0.42, 1, 'L=1 to limit crossing current at the trip'),
    nfet('MOKN', 'ok', 'trip', 'VSS', 'VSS', 0.42, 1, 'L=1 to limit crossing current at the trip'),
]

DELAY = [
    pfet('MPD', 'delay', 'ib_por', 'VDD', 'VDD', 1, 8, '1:1 copy of ib_por charges the delay capacitor'),
    nfet('MRD', 'delay', 'trip', 'VSS', 'VSS', 0.42, 1, 'empties the delay capacitor on every supply trip'),
    pfet('MDS', 'trip', 'ib_por', 'delay', 'VDD', 1, 20,
         'W/L 1/20, 0.4 nA at rest; when VDD falls under the delay node and ib_por collapses, it drives trip high'),
    mim('CD', 'delay', 'VSS', 13, 13, '13 x 13 um, about 0.35 pF, 0.3 ms at 1 nA to the comparator threshold'),
    wire_load('CWD', 'delay', '2f'),
    nfet('MNC', 'wait', 'delay', 'tail', 'VSS', 1, 1, 'delay comparator input'),
    nfet('MNS', 'tail', 'tail', 'VSS', 'VSS', 0.42, 1,
         'diode under MNC, lifts the threshold to about 0.9 V, so the delay node sits high enough for MDS once done'),
    pfet('MPE', 'wait', 'ib_por', 'VDD', 'VDD', 1, 16, 'half copy by length, starved pull-up of the comparator'),
    mim('CE', 'wait', 'VDD', 5, 5, 'holds wait at VDD during the supply ramp before the bias is up'),
    nfet('MNF', 'wait', 'done', 'latch', 'VSS', 0.42, 1, 'feedback switch of the delay comparator'),
    nfet('MNF2', 'latch', 'nbias', 'VSS', 'VSS', 0.42, 16,
         'W/L 0.42/16, feedback sink weaker than the pull-up, so no latch'),
    pfet('MPW', 'wait', 'ok', 'VDD', 'VDD', 0.42, 1, 'forces wait high while the supply is below the trip'),
    pfet('MDOP', 'done', 'wait', 'VDD', 'VDD', 0.42, 1, 'L=1 to limit crossing current'),
    nfet('MDON', 'done', 'wait', 'tail', 'VSS', 0.42, 1, 'source on tail, which is the low level of wait, so it shuts off'),
]

OUTPUT = [
    pfet('MAP1', 'rst_b', 'ok', 'VDD', 'VDD', 0.42, 0.5, 'NAND of ok and done, L=0.5 against leakage, its inputs move slowly'),
    pfet('MAP2', 'rst_b', 'done', 'VDD', 'VDD', 0.42, 0.5, 'NAND of ok and done, L=0.5 against leakage, its inputs move slowly'),
    nfet('MAN1', 'rst_b', 'ok', 'and_mid', 'VSS', 0.42, 0.5, 'NAND of ok and done, L=0.5 against leakage, its inputs move slowly'),
    nfet('MAN2', 'and_mid', 'done', 'VSS', 'VSS', 0.42, 0.5, 'NAND of ok and done, L=0.5 against leakage, its inputs move slowly'),
    pfet('MOP', 'rst_n', 'rst_b', 'VDD', 'VDD', 0.84, 0.15, 'twice the NMOS width for equal edges into two reset pins and their wire'),
    nfet('MON', 'rst_n', 'rst_b', 'VSS', 'VSS', 0.42, 0.15, 'minimum length, fast edge into two reset pins and their wire'),
]


def main():
    sheet = Sheet('Power-on reset', 'por')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the device groups
    sheet.group('bias', BIAS)
    sheet.group('supply trip with hysteresis', TRIP)
    sheet.group('delay and Schmitt trigger', DELAY)
    sheet.group('output', OUTPUT)

    sheet.write()


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
# Leakage replica schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, nfet, pfet, wire_load  # noqa: E402

PORTS = [('iopin', 'VDD'), ('iopin', 'VSS'), ('opin', 'ileak')]

# name, drain, gate, source, body, W, L, reason
REPLICA = [
    nfet('MR', 'rep', 'VSS', 'VSS', 'VSS', 25.2, 4,
         '60 fingers of the hold NMOS (W=0.42 L=4), gate and source low as in hold with vbg at 0 V. '
         '60 rather than 50 keeps k above 500 with mismatch at ff 70 C', fingers=60),
    wire_load('CW1', 'rep', '5f'),
]

COPY = [
    pfet('MPR', 'rep', 'rep', 'VDD', 'VDD', 4, 4, 'diode in weak inversion, W=4 for a mismatch near 2 mV'),
    pfet('MPC', 'copy', 'rep', 'VDD', 'VDD', 4, 4, 'same size as MPR for a 1:1 copy'),
    wire_load('CW2', 'copy', '5f'),
]

OUTPUT = [
    nfet('MNC', 'copy', 'copy', 'VSS', 'VSS', 2, 4, 'diode, L=4 keeps DIBL small against MNO'),
    nfet('MNO', 'ileak', 'copy', 'VSS', 'VSS', 20, 4, '10 x MNC, so ileak is 600 x the off-current of the hold NMOS'),
]


def main():
    sheet = Sheet('Leakage replica', 'leak_replica')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the device groups
    sheet.group('off replica', REPLICA)
    sheet.group('replica current copy', COPY)
    sheet.group('output mirror, gain 10', OUTPUT)
    sheet.write()


if __name__ == '__main__':
    main()

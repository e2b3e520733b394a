#!/usr/bin/env python3
# Relaxation oscillator schematic

import sys

sys.dont_write_bytecode = True

from sheet import Sheet, mim, nfet, pfet, wire_load  # noqa: E402

PORTS = [
    ('iopin', 'VDD'), ('iopin', 'VSS'),
    ('ipin', 'ib_osc'), ('ipin', 'ib_fast'), ('ipin', 'ileak'), ('ipin', 'fast'),
    ('opin', 'clk'),
]

# name, drain, gate, source, body, W, L, reason
DECODE = [
    pfet('MFI_P', 'fastb', 'fast', 'VDD', 'VDD', 0.42, 0.5, 'L=0.5, fast changes only once per refresh'),
    nfet('MFI_N', 'fastb', 'fast', 'VSS', 'VSS', 0.42, 0.5, 'L=0.5, fast changes only once per refresh'),
    pfet('MDO', 'ib_osc', 'ib_osc', 'VDD', 'VDD', 1, 8, 'W/L 1/8, leaves the PTAT sink about 0.8 V at 1.7 V'),
    pfet('MDL', 'ileak', 'ileak', 'VDD', 'VDD', 1, 8, 'same as the ib_osc diode, so ileak adds 1:1'),
    pfet('MDF', 'gate_fast', 'gate_fast', 'VDD', 'VDD', 1, 2,
         'W/L 1/2, small gate so the branch settles in 0.5 us at each wake'),
    nfet('MSF', 'gate_fast', 'fast', 'ib_fast', 'VSS', 1, 0.5,
         'NMOS switch, its source sits near 0.9 V where a PMOS would be off'),
    pfet('MUF', 'gate_fast', 'fast', 'VDD', 'VDD', 0.42, 0.5,
         'parks the fast gate line at VDD, so the copies leak only'),
]

RAMP = [
    pfet('MCO', 'slow', 'ib_osc', 'VDD', 'VDD', 1, 8, '1:1 copy of ib_osc onto the ramp'),
    pfet('MCL', 'slow', 'ileak', 'VDD', 'VDD', 1, 8, '1:1 copy of ileak onto the ramp'),
    pfet('MSTP', 'ramp', 'fast', 'slow', 'VDD', 0.42, 1, 'passes the upper part of the ramp'),
    nfet('MSTN', 'slow', 'fastb', 'ramp', 'VSS', 0.42, 1, 'passes the lower part of the ramp'),
    nfet('MSTD', 'slow', 'fast', 'VSS', 'VSS', 0.42, 2, 'L=2 to keep its leakage off the ramp while fast is low'),
    pfet('MCF', 'ramp', 'gate_fast', 'VDD', 'VDD', 1, 2, '1:1 copy of ib_fast, same size as its diode'),
    mim('COSC', 'ramp', 'VSS', 16.6, 16.6, '16.6 x 16.6 um, about 0.55 pF, 1 ms sleep tick at 0.5 nA'),
    wire_load('CWR', 'ramp', '5f'),
    nfet('MRST', 'ramp', 'clk', 'VSS', 'VSS', 1, 0.5, 'empties 0.55 pF within the shortest pulse of about 0.3 us'),
]

# Steer the ib_osc and ileak copies off the comparator bias while fast is high,
# because 90 nA of ileak otherwise shortened the awake tick by 6 %.
BIAS = [
    pfet('MBO', 'bias_slow', 'ib_osc', 'VDD', 'VDD', 1, 8, 'comparator bias follows the charge current'),
    pfet('MBL', 'bias_slow', 'ileak', 'VDD', 'VDD', 1, 8, 'comparator bias follows the charge current'),
    pfet('MBS', 'bias', 'fast', 'bias_slow', 'VDD', 0.42, 0.5, 'switches the copies in their output branch'),
    pfet('MBF', 'bias', 'gate_fast', 'VDD', 'VDD', 1, 2, 'comparator bias follows the charge current'),
    nfet('MBN', 'bias', 'bias', 'VSS', 'VSS', 0.5, 2, 'bias diode, W/L 1/4, small gate for fast settling at a wake'),
]

TRIGGER = [
    pfet('M1P', 'x1', 'ramp', 'VDD', 'VDD', 1, 1, 'trip near VDD - Vsg, which rises with VDD at the fast corner'),
    nfet('M1N', 'x1', 'bias', 'VSS', 'VSS', 0.5, 1, '2x the bias, the only standing current of the comparator'),
    nfet('M1F', 'x1', 'bias', 'f1', 'VSS', 5, 0.5,
         '40x the bias while clk is high, so the loop cannot settle with clk half on'),
    nfet('M1S', 'f1', 'clk', 'VSS', 'VSS', 0.42, 0.5, 'taken from clk, after all the gain of the chain'),
    wire_load('CW1', 'x1', '1f'),
    pfet('M2P', 'x2', 'x1', 'VDD', 'VDD', 0.42, 0.5, 'minimum size, its rise is not starved'),
    nfet('M2N', 'x2', 'x1', 't2', 'VSS', 0.42, 0.5, 'minimum size'),
    nfet('M2S', 't2', 'bias', 'VSS', 'VSS', 0.5, 1, '2x the bias, limits crossing current and sets the pulse width'),
    mim('CP2', 'x2', 'VSS', 5, 5, 'about 50 fF, stretches the awake clk pulse to about 0.1 us so every flop sees a whole pulse'),
    pfet('M3P', 'x3', 'x2', 'VDD', 'VDD', 0.42, 0.5, 'minimum size'),
    nfet('M3N', 'x3', 'x2', 't3', 'VSS', 0.42, 0.5, 'minimum size'),
    nfet('M3S', 't3', 'bias', 'VSS', 'VSS', 50, 0.5, '400x the bias, so x3 falls fast and clk rises in 4 ns',
         fingers=10),
]

SQUARE = [
    pfet('M5P1', 'p5', 'x3', 'VDD', 'VDD', 0.42, 2, 'L=2 limits the crossing current while x3 falls slowly'),
    pfet('M5P2', 'sq', 'x3', 'p5', 'VDD', 0.42, 0.5, 'Schmitt trigger, PMOS stack'),
    nfet('M5N2', 'sq', 'x3', 'n5', 'VSS', 0.42, 0.5, 'Schmitt trigger, NMOS stack'),
    nfet('M5N1', 'n5', 'x3', 'VSS', 'VSS', 0.42, 2, 'L=2 limits the crossing current while x3 rises slowly'),
    nfet('M5NF', 'VDD', 'sq', 'n5', 'VSS', 0.42, 0.5, 'holds n5 up until the NMOS stack wins, then lets go'),
    pfet('M5PF', 'VSS', 'sq', 'p5', 'VDD', 0.42, 0.5, 'holds p5 down until the PMOS stack wins, then lets go'),
    pfet('M6P', 'sqb', 'sq', 'VDD', 'VDD', 0.84, 0.35, 'buffer between the Schmitt trigger and the clock driver'),
    nfet('M6N', 'sqb', 'sq', 'VSS', 'VSS', 0.42, 0.35, 'buffer between the Schmitt trigger and the clock driver'),
]

DRIVER = [
    pfet('M4P', 'clk', 'sqb', 'VDD', 'VDD', 2, 0.35,
         'full strength, L=0.35 because at L=0.15 it leaks 28 nA at ff 70 C while clk is low'),
    nfet('M4N', 'clk', 'sqb', 'VSS', 'VSS', 0.5, 0.15, 'minimum length, off only during the short clk pulse'),
]


def main():
    sheet = Sheet('Relaxation oscillator', 'relax_osc')

    # place ports in subcircuit order
    sheet.ports(PORTS)

    # place the device groups
    sheet.group('fast decode and input diodes', DECODE)
    sheet.group('ramp charge and steering', RAMP)
    sheet.group('comparator bias', BIAS)
    sheet.group('current-starved Schmitt trigger', TRIGGER)
    sheet.group('regenerative squaring stage', SQUARE)
    sheet.group('clock driver', DRIVER)

    sheet.write()


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
# Powered-up state of the core

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
MODELS = os.path.join(PDK, 'libs.tech', 'combined')
OUTPUT = os.path.join(ROOT, 'benches', 'core_state.inc')
CORE_OUTPUT = os.path.join(ROOT, 'benches', 'core_alone_state.inc')
CELLS = ['ptat_ref', 'bgr_core', 'hold_switch']

# name, process, supply, resistor and capacitor corner, as in the locked corners
CORNERS = [
    ('tt', 'tt', 1.8, 'res_typical__cap_typical', 'res_nom', 'cap_nom'),
    ('ss', 'ss', 1.7, 'res_high__cap_high', 'res_high', 'cap_high'),
    ('ff', 'ff', 1.9, 'res_low__cap_low', 'res_low', 'cap_low'),
]
TEMPERATURES = [0, 27, 70]

# The supply ramps in 10 us, and the bias reference starts within 0.5 ms at
# every corner, so the state is read at 2 ms and checked against 1.5 ms.
RAMP = 10e-6
CHECK_TIME = 1.5e-3
STOP_TIME = 2e-3
SETTLED = 5e-3

# kick_s lies between two off devices and drifts with their leakage for
# milliseconds, and kick still crept by 7.6 mV from 1.5 ms to 2 ms at tt and
# 70 C, so both are left out of the settling check. low takes the gate leakage
# of MKG from kick_s through the weak pull-down of the out inverter, and still
# fell by 6.5 mV from 1.5 ms to 2 ms at tt and 0 C, so it is left out too. A
# nodeset only starts Newton's method.
FLOATING = {'xdut.kick_s', 'xdut.kick', 'xdut.low'}

# Nets of the core's own ports that the core-alone decks name
CORE_PORTS = {'ib_core', 'out', 'vbg'}

# Driven nodes, resistor-chain taps and the resistors' own body nodes get no nodeset.
# Neither do the trim inverters' outputs, because the decks that set another code
# failed to converge from the levels of code 0. The ladder taps and the mux nodes
# keep theirs, since every tap lies within a few millivolts of tap 32.
SKIP = re.compile(r'^(vdd_source|en_source|trg_source|vdd|en|trg|0)$|\.r\d+$|\.r[a-z]+_\d+$|\.xr[a-z]+\d+\.'
                  r'|\.trimb\d+$')


def header(process, supply, rescap, res, cap, temperature):
    lines = ['* powered-up state at %s, %g V, %g C' % (process, supply, temperature)]
    lines += ['.param MC_MM_SWITCH=0', '.param MC_PR_SWITCH=0', '.param corner_factor=1',
              '.param process_mc_factor=1', '.param mismatch_factor=1']
    continuous = ['parameters_fet_%s' % process, 'parameters_%s' % res, 'parameters_%s' % cap,
                  'models_global', 'models_fet', 'models_bjt', 'models_diodes',
                  'models_resistors', 'models_capacitors']
    lines += ['.include %s/continuous/%s.spice' % (MODELS, name) for name in continuous]
    lines += ['.include %s/corners/%s.spice' % (MODELS, process),
              '.include %s/corners/%s/specialized_cells.spice' % (MODELS, process),
              '.include %s/rescap/%s.spice' % (MODELS, rescap),
              '.include %s/rescap/%s__lin.spice' % (MODELS, rescap),
              '.temp %g' % temperature, '.param vdd=%g' % supply, '.options savecurrents=0']
    lines += ['.include %s' % os.path.join(ROOT, 'build', 'xschem', cell + '.spice') for cell in CELLS]
    return lines


def circuit():
    """The circuit of core_dc, with the supply and en ramped from zero."""
    lines = []
    with open(os.path.join(ROOT, 'benches', 'core_dc.sp')) as deck:
        body = deck.read().splitlines()[1:]
    for line in body:
        if line.startswith('* Start from') or line.startswith('.control'):
            break
        if line.startswith('Vsupply') or line.startswith('Venable') or line.startswith('Vtrigger'):
            name, plus, minus = line.split()[:3]
            line = '%s %s %s pwl(0 0 %g {vdd})' % (name, plus, minus, RAMP)
        lines.append(line)
    return lines


def run(corner, temperature, folder):
    name, process, supply, rescap, res, cap = corner
    deck = os.path.join(folder, 'state_%s_%d.sp' % (name, temperature))
    early = os.path.join(folder, 'early_%s_%d.txt' % (name, temperature))
    final = os.path.join(folder, 'final_%s_%d.txt' % (name, temperature))
    control = ['.control', 'set num_threads=1', 'stop when time = %g' % CHECK_TIME,
               'tran 0.1u %g 0 1u' % STOP_TIME, 'wrnodev %s' % early, 'resume',
               'wrnodev %s' % final, '.endc', '.end']
    with open(deck, 'w') as handle:
        handle.write('\n'.join(header(process, supply, rescap, res, cap, temperature)
                               + circuit() + control) + '\n')
    result = subprocess.run(['ngspice', '-b', deck], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or 'Transient op started' in result.stdout + result.stderr:
        sys.exit('core_state: the power-up run at %s %d C failed\n%s' % (name, temperature, result.stdout[-2000:]))
    state, before = read(final), read(early)
    moved, node = max((abs(state[node] - before[node]), node) for node in state if node not in FLOATING)
    if moved > SETTLED:
        sys.exit('core_state: %s %d C, %s still moves by %.2g V after %g s' % (name, temperature, node, moved, CHECK_TIME))
    if not 1.15 < state['vbg'] < 1.25:
        sys.exit('core_state: %s %d C reached vbg = %.4f V, not a powered-up core' % (name, temperature, state['vbg']))
    print('core_state: %s %3d C vbg %.4f V, settled within %.2g V (%s)' % (name, temperature, state['vbg'], moved, node))
    return state


def read(path):
    state = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r'\.ic v\((\S+)\)\s*=\s*(\S+)', line)
            if match:
                state[match.group(1).lower()] = float(match.group(2))
    if not state:
        sys.exit('core_state: no node voltages in %s' % path)
    return state


def expression(states, node):
    """Nodeset of NODE: its value at 0 C per corner, rising linearly to 27 C and
    on to 70 C. A node that follows the supply from ss to ff is written from vdd."""
    ss, ff = states[('ss', 0)][node], states[('ff', 0)][node]
    from_supply = abs((ff - ss) - 0.2) < abs(ff - ss)
    terms = {}
    for corner in ('tt', 'ss', 'ff'):
        supply = {'tt': 1.8, 'ss': 1.7, 'ff': 1.9}[corner]
        values = [states[(corner, temperature)][node] for temperature in TEMPERATURES]
        if from_supply:
            values = [supply - value for value in values]
        base, low, high = values[0], values[1] - values[0], values[2] - values[1]
        text = '%.4f + %.4f * state_low + %.4f * state_high' % (base, low, high)
        terms[corner] = 'vdd - (%s)' % text if from_supply else text
    return '{state_ss ? %s : state_ff ? %s : %s}' % (terms['ss'], terms['ff'], terms['tt'])


def main():
    jobs = int(sys.argv[sys.argv.index('--jobs') + 1]) if '--jobs' in sys.argv else 2
    for cell in CELLS:
        if not os.path.exists(os.path.join(ROOT, 'build', 'xschem', cell + '.spice')):
            sys.exit('core_state: build/xschem/%s.spice is missing, run make all' % cell)

    # run every corner and temperature from power-up
    cases = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    with tempfile.TemporaryDirectory(prefix='core_state_') as folder:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(lambda case: run(case[0], case[1], folder), cases))
    states = {(corner[0], temperature): state for (corner, temperature), state in zip(cases, results)}

    # write one nodeset for each node, and the core's own nodes for the core alone
    nodes = sorted(node for node in states[('tt', 27)] if not SKIP.search(node))
    core_nodes = [node for node in nodes if node.startswith('xdut.') or node in CORE_PORTS]
    write(OUTPUT, 'the core, the bias reference and the hold node', states, nodes)
    write(CORE_OUTPUT, 'the core alone', states, core_nodes)


def write(path, what, states, nodes):
    lines = ['* Powered-up state of %s' % what,
             '* Generated by benches/core_state.py from transient power-up runs of the',
             '* nominal circuit at each corner and at 0, 27 and 70 C. Do not edit.',
             '* The decks set state_temp to the run temperature.',
             '.param state_temp=27',
             '.param state_ss={vdd < 1.75} state_ff={vdd > 1.85}',
             '.param state_low={min(state_temp, 27) / 27} state_high={max(state_temp - 27, 0) / 43}']
    lines += ['.nodeset v(%s)=%s' % (node, expression(states, node)) for node in nodes]
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    print('core_state: wrote %d nodesets to %s' % (len(nodes), os.path.relpath(path, ROOT)))

if __name__ == '__main__':
    main()

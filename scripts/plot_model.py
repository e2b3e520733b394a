#!/usr/bin/env python3
# Model curves for the datasheet
#
# Reads the Icarus folders that the model bench leaves in a sign-off run,
# build/signoff/giasr/spec/model/{tt,ss,ff}/icarus (model.args, the corner's
# fitted values, and records.vvp), and runs the model's long record again at
# each temperature from 0 C to 70 C at the corner's supply.

import argparse
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plot

CORNERS = (('tt', 1.8, '#204080'), ('ss', 1.7, '#c04020'), ('ff', 1.9, '#208040'))
TEMPERATURES = range(0, 71, 10)
PERIODS = 20
SIZE = (6.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


def record(folder, supply, temperature):
    arguments_file = os.path.join(folder, 'model.args')
    program = os.path.join(folder, 'records.vvp')
    for path in (arguments_file, program):
        if not os.path.isfile(path):
            raise PlotError(f'{path}: missing')
    with open(arguments_file) as handle:
        arguments = handle.read().split()
    arguments += [f'+corner_vdd={supply:g}', f'+corner_temp={temperature:g}', '+agree_delay_s=1e-3',
                  f'+periods={PERIODS}']
    run = subprocess.run(['vvp', '-n', program] + arguments, cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r'^(\w+) = (\S+)$', line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if run.returncode != 0 or 'iavg_na' not in figures or 'period_ms' not in figures:
        raise PlotError(f'the model run in {folder} at {temperature} C failed: {run.stdout[-300:]}{run.stderr[-300:]}')
    return figures['period_ms'], figures['iavg_na']


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('spec', help='build/signoff/giasr/spec of a sign-off run')
    parser.add_argument('run', help='name of that run, printed under each plot')
    parser.add_argument('--out', default='doc/plots')
    arguments = parser.parse_args()

    curves = {}
    try:
        for corner, supply, _ in CORNERS:
            folder = os.path.join(arguments.spec, 'model', corner, 'icarus')
            points = []
            for temperature in TEMPERATURES:
                period, current = record(folder, supply, temperature)
                print(f'{corner} {temperature} C: period {period:.3f} ms, average current {current:.1f} nA', flush=True)
                points.append((temperature, period, current))
            curves[corner] = points
    except PlotError as error:
        print(f'plot failed: {error}', file=sys.stderr)
        return 1

    caption = f'Source: the behavioural model fitted in {arguments.run}, {PERIODS} refresh periods at each point'
    for index, (name, label, title) in enumerate((
            ('refresh_period_temperature.png', 'refresh period (ms)', 'Refresh period against temperature, model'),
            ('average_current_temperature.png', 'average supply current (nA)',
             'Average supply current against temperature, model'))):
        figure, axes = plot.subplots(figsize=SIZE)
        for corner, supply, colour in CORNERS:
            points = curves[corner]
            axes.plot([point[0] for point in points], [point[1 + index] for point in points], marker='o',
                      color=colour, label=f'{corner}, {supply:g} V')
        axes.set_xlabel('temperature (C)')
        axes.set_ylabel(label)
        axes.set_title(title)
        axes.legend()
        axes.grid(True, color='#dddddd')
        figure.text(0.01, 0.01, caption, fontsize=7, color='#555555')
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = os.path.join(arguments.out, name)
        figure.savefig(path, dpi=DPI)
        plot.close(figure)
        print(f'wrote {path}')
    return 0


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
# Datasheet curves from a sign-off run
#
# Reads what `signoff run signoff/giasr.toml` leaves under build/signoff/giasr/spec:
# the waveforms tempco/tt/tempco.txt, refresh_period/tt/refresh_period.txt and
# startup/{tt,ss,ff}/startup.txt, and the model bench's Icarus folders
# model/{tt,ss,ff}/icarus (model.args, the corner's fitted values, and records.vvp),
# whose long record it runs again at each temperature from 0 C to 70 C at the
# corner's supply, and the trim benches' results trim_steps/{tt,ss,ff}/trim_steps.txt
# and the run log of each mismatch sample under trim/. Pass that folder, and the
# run's name for the captions.

import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plot

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_table  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100

CORNERS = (('tt', 1.8, '#204080'), ('ss', 1.7, '#c04020'), ('ff', 1.9, '#208040'))
TEMPERATURES = range(0, 71, 10)
PERIODS = 20


def waveform(folder, bench, corner, file):
    path = os.path.join(folder, bench, corner, file)
    print(f'reading {path}')
    return read_table(path)


def finish(figure, axes, caption, path):
    axes.grid(True, color='#dddddd')
    figure.text(0.01, 0.01, caption, fontsize=7, color='#555555')
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    print(f'wrote {path}')


def vref_temperature(folder, caption, path):
    table = waveform(folder, 'tempco', 'tt', 'tempco.txt')
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(column(table, 'temp-sweep'), [value * 1e3 for value in column(table, 'v(vref)')], color='#204080')
    axes.set_xlabel('temperature (C)')
    axes.set_ylabel('VREF (mV)')
    axes.set_title('VREF against temperature, tt, 1.8 V, extracted core')
    finish(figure, axes, caption, path)


def held_vref(folder, caption, path):
    table = waveform(folder, 'refresh_period', 'tt', 'refresh_period.txt')
    time = column(table, 'time')
    vref = column(table, 'v(vref)')
    en = column(table, 'v(xdut.en)')

    # show the last whole period, from the second en rise to the end of the run
    rises = [index for index in range(1, len(en)) if en[index - 1] < 0.9 <= en[index]]
    if len(rises) < 3:
        raise MeasureError(f'{len(rises)} en rises in the run; a whole period needs three')
    start = rises[1]
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot([(moment - time[start]) * 1e3 for moment in time[start:]],
              [value * 1e3 for value in vref[start:]], color='#204080', label='VREF')
    axes.set_xlabel('time from en rise (ms)')
    axes.set_ylabel('VREF (mV)')
    axes.set_title('Held VREF through a refresh period, tt, 1.8 V, 27 C')
    finish(figure, axes, caption, path)


def startup(folder, caption, path):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, _, colour in CORNERS:
        table = waveform(folder, 'startup', corner, 'startup.txt')
        axes.plot([moment * 1e3 for moment in column(table, 'time')], column(table, 'v(vref)'),
                  color=colour, label=corner)
    axes.set_xlabel('time from the start of the supply ramp (ms)')
    axes.set_ylabel('VREF (V)')
    axes.set_title('Start-up after a 100 us supply ramp')
    axes.legend(loc='lower right')
    finish(figure, axes, caption, path)


def vref_code(folder, caption, path):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, _, colour in CORNERS:
        # trim_steps runs at the trim point, so its folder carries 27 C and 1.8 V
        table = waveform(folder, 'trim_steps', f'{corner}_temp_27_vdd_1.8', 'trim_steps.txt')
        axes.plot(column(table, 'code'), column(table, 'vref_v'), marker='.', color=colour, label=corner)
    axes.set_xlabel('trim code')
    axes.set_ylabel('VREF (V)')
    axes.set_title('VREF against trim code, 27 C, 1.8 V, extracted core')
    axes.legend(loc='lower right')
    finish(figure, axes, caption, path)


def trimmed_readings(log):
    readings = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r'^trimmed: (\S+) C, (\S+) V gives (\S+) V$', line.strip())
            if match:
                readings[(float(match.group(1)), float(match.group(2)))] = float(match.group(3))
    if len(readings) != 9:
        raise MeasureError(f'{log}: {len(readings)} trimmed readings, not 9')
    return readings


def trimmed_vref(folder, caption, path):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, _, colour in CORNERS:
        logs = sorted(glob.glob(os.path.join(folder, 'trim', f'{corner}_*sample_*', 'run.log')))
        if len(logs) != 30:
            raise MeasureError(f'{len(logs)} trim samples at {corner}, not 30')
        print(f'reading {len(logs)} trim samples at {corner}')
        for index, log in enumerate(logs):
            readings = trimmed_readings(log)
            temperatures = sorted({key[0] for key in readings})
            axes.plot(temperatures, [(readings[(temperature, 1.8)] - 1.2) * 1e3 for temperature in temperatures],
                      color=colour, alpha=0.5, linewidth=0.8, label=corner if index == 0 else None)
    for limit in (-6, 6):
        axes.axhline(limit, color='#888888', linestyle='--', linewidth=0.8)
    axes.set_xlabel('temperature (C)')
    axes.set_ylabel('VREF - 1.200 V (mV)')
    axes.set_title('Trimmed VREF at 1.8 V, 30 mismatch samples, extracted core')
    axes.legend(loc='lower left')
    finish(figure, axes, caption, path)


def record(folder, supply, temperature):
    arguments_file = os.path.join(folder, 'model.args')
    program = os.path.join(folder, 'records.vvp')
    for path in (arguments_file, program):
        if not os.path.isfile(path):
            raise MeasureError(f'{path}: missing')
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
        raise MeasureError(f'the model run in {folder} at {temperature} C failed: {run.stdout[-300:]}{run.stderr[-300:]}')
    return figures['period_ms'], figures['iavg_na']


def model_curves(folder, run, out):
    curves = {}
    for corner, supply, _ in CORNERS:
        icarus = os.path.join(folder, 'model', corner, 'icarus')
        points = []
        for temperature in TEMPERATURES:
            period, current = record(icarus, supply, temperature)
            print(f'{corner} {temperature} C: period {period:.3f} ms, average current {current:.1f} nA', flush=True)
            points.append((temperature, period, current))
        curves[corner] = points

    caption = f'Source: the behavioural model fitted in {run}, {PERIODS} refresh periods at each point'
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
        finish(figure, axes, caption, os.path.join(out, name))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('spec', help='build/signoff/giasr/spec of a sign-off run')
    parser.add_argument('run', help='name of that run, printed under each plot')
    parser.add_argument('--out', default='doc/plots')
    arguments = parser.parse_args()

    caption = f'Source: {arguments.run}'
    try:
        vref_temperature(arguments.spec, caption, os.path.join(arguments.out, 'vref_temperature.png'))
        held_vref(arguments.spec, caption, os.path.join(arguments.out, 'held_vref_period.png'))
        startup(arguments.spec, caption, os.path.join(arguments.out, 'startup.png'))
        vref_code(arguments.spec, caption, os.path.join(arguments.out, 'vref_trim_code.png'))
        trimmed_vref(arguments.spec, caption, os.path.join(arguments.out, 'trimmed_vref_temperature.png'))
        model_curves(arguments.spec, arguments.run, arguments.out)
    except (MeasureError, KeyError) as error:
        print(f'plot failed: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())

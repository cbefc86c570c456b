#!/usr/bin/env python3
"""amita_cal through the kit's OpenROAD flow, then timing at the slow and fast corners."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / 'flow'
PLATFORM = 'ihp-sg13g2'
DESIGN = 'amita_cal'
LIBERTY = {
    'slow': 'sg13g2_stdcell_slow_1p08V_125C.lib',
    'fast': 'sg13g2_stdcell_fast_1p32V_m40C.lib',
}

# flow metrics that count violations, by the stage log that holds them
COUNTS = {
    '5_2_route.json': ['detailedroute__route__drc_errors',
                       'detailedroute__antenna__violating__nets'],
    '5_3_fillcell.json': ['design__violations'],
    '6_report.json': ['finish__timing__drv__max_slew',
                      'finish__timing__drv__max_cap',
                      'finish__timing__drv__max_fanout',
                      'finish__timing__drv__setup_violation_count',
                      'finish__timing__drv__hold_violation_count',
                      'finish__flow__errors__count'],
}


def fail(message):
    print(f'error: {message}', file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, 'w') as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        fail(f'{command[0]} exited with {status}, see {log}')
    return log.read_text()


def flow_counts(logs):
    total = 0
    for name, keys in COUNTS.items():
        path = logs / name
        if not path.is_file():
            fail(f'no {path}')
        metrics = json.loads(path.read_text())
        for key in keys:
            if key not in metrics:
                fail(f'{path} has no {key}')
            print(f'{key}: {metrics[key]}', file=sys.stderr)
            total += int(metrics[key])
    return total


def klayout_counts(reports):
    """Violations of the kit's deck, and apart from them its chip-level density rules."""
    path = reports / '6_drc.lyrdb'
    if not path.is_file():
        fail(f'no {path}')
    text = path.read_text()
    deck = re.findall(r'<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>', text, re.S)
    if not deck:
        fail(f'{path} lists no rules')
    density = {name for name, description in deck if re.search(r'density|coverage', description, re.I)}
    rules = 0
    density_items = 0
    for item in re.findall(r'<item>.*?</item>', text, re.S):
        category = re.search(r'<category>(.*?)</category>', item, re.S)
        if not category:
            fail(f'an item without a rule in {path}')
        if category.group(1).strip("'") in density:
            density_items += 1
        else:
            rules += 1
    return rules, density_items


def synthesis(reports):
    path = reports / 'synth_stat.txt'
    if not path.is_file():
        fail(f'no {path}')
    text = path.read_text()
    cells = re.search(r'^\s*(\d+)\s+\S+\s+cells$', text, re.M)
    area = re.search(r'Chip area for module .*?: ([0-9.]+)', text)
    if not cells or not area:
        fail(f'no cell count or area in {path}')
    return int(cells.group(1)), float(area.group(1))


def timing(results, corner, work):
    env = dict(os.environ,
               STA_ODB=str(results / '6_final.odb'),
               STA_SPEF=str(results / '6_final.spef'),
               STA_SDC=str(FLOW / 'constraint.sdc'),
               STA_LIB=str(Path(os.environ['FLOW_HOME']) / 'platforms' / PLATFORM / 'lib' / LIBERTY[corner]))
    for key in ('STA_ODB', 'STA_SPEF'):
        if not Path(env[key]).is_file():
            fail(f'no {env[key]}')
    text = run(['openroad', '-exit', '-no_init', '-no_splash', str(FLOW / 'sta.tcl')],
               work / f'sta_{corner}.log', env)
    figures = {}
    for name in ('slack_setup', 'slack_hold', 'drv'):
        found = re.findall(rf'^{name} = (\S+)$', text, re.M)
        if len(found) != 1:
            fail(f'no single {name} in {work}/sta_{corner}.log')
        figures[name] = float(found[0])
    return figures


def main():
    if 'FLOW_HOME' not in os.environ:
        fail('FLOW_HOME is not set')
    work = Path(os.environ.get('SIGNOFF_DIR') or ROOT / 'build' / 'flow').resolve()
    for folder in ('results', 'logs', 'reports', 'objects'):
        subprocess.run(['rm', '-rf', str(work / folder)], check=True)
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, PROJECT_ROOT=str(ROOT))
    make = ['make', '-C', os.environ['FLOW_HOME'], f'DESIGN_CONFIG={FLOW / "config.mk"}',
            f'WORK_HOME={work}', 'NUM_CORES=2']
    run(make + ['finish'], work / 'finish.log', env)
    run(make + ['drc'], work / 'drc.log', env)

    stage = Path(PLATFORM) / DESIGN / 'base'
    results = work / 'results' / stage
    reports = work / 'reports' / stage
    logs = work / 'logs' / stage

    cells, area = synthesis(reports)
    violations = flow_counts(logs)
    rules, density_items = klayout_counts(reports)
    print(f'klayout rules: {rules}, density items: {density_items}', file=sys.stderr)
    violations += rules
    corners = {corner: timing(results, corner, work) for corner in LIBERTY}
    for corner, figures in corners.items():
        print(f'{corner} drv: {figures["drv"]:.0f}', file=sys.stderr)
        violations += int(figures['drv'])

    print(f'synth_cells = {cells}')
    print(f'synth_area_um2 = {area:.1f}')
    for corner, figures in corners.items():
        print(f'slack_setup_{corner} = {figures["slack_setup"]:.3f}')
        print(f'slack_hold_{corner} = {figures["slack_hold"]:.3f}')
    for corner, figures in corners.items():
        print(f'slack_{corner} = {min(figures["slack_setup"], figures["slack_hold"]):.3f}')
    print(f'violations = {violations}')
    print(f'density_items = {density_items}')


if __name__ == '__main__':
    main()

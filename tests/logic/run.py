#!/usr/bin/env python3
"""Compile amita_cal afresh and run its testbench (bench) or reset test (reset) in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / 'rtl' / 'amita_cal.sv'

# top module, sources beside this script, parameter sets, and the figures summed over them
TESTS = {
    'bench': ('cal_bench', ['slope_model.sv', 'cal_bench.sv'],
              [{'SETTLE': 1, 'WARM': 3, 'N': 2}, {'SETTLE': 2, 'WARM': 0, 'N': 3}, {'SETTLE': 1, 'WARM': 1, 'N': 2}],
              ['cases', 'failures']),
    'reset': ('reset_bench', ['reset_bench.sv'],
              [{'SETTLE': 1, 'WARM': 3, 'N': 2}],
              ['samples', 'high', 'unknown']),
}


def fail(message):
    print(f'error: {message}', file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in TESTS:
        fail(f'usage: {sys.argv[0]} {"|".join(TESTS)}')
    name = sys.argv[1]
    top, sources, parameter_sets, figures = TESTS[name]
    work = Path(os.environ.get('SIGNOFF_DIR') or ROOT / 'build' / 'logic' / name)
    work.mkdir(parents=True, exist_ok=True)

    files = [RTL] + [HERE / source for source in sources]
    for path in files:
        if not path.is_file():
            fail(f'no {path}')

    totals = dict.fromkeys(figures, 0)
    for index, parameters in enumerate(parameter_sets):
        label = '_'.join(f'{key}{value}' for key, value in parameters.items())
        binary = work / f'{name}_{label}.vvp'
        log = work / f'{name}_{label}.log'
        binary.unlink(missing_ok=True)
        compile_command = ['iverilog', '-g2012', '-Wall', '-o', str(binary), '-s', top]
        compile_command += [f'-P{top}.{key}={value}' for key, value in parameters.items()]
        compile_command += [str(path) for path in files]
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
        (work / f'{name}_{label}.compile.log').write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode or not binary.is_file():
            fail(f'iverilog failed for {label}:\n{compiled.stderr}')

        simulated = subprocess.run(['vvp', '-n', str(binary)], capture_output=True, text=True)
        log.write_text(simulated.stdout + simulated.stderr)
        if simulated.returncode:
            fail(f'vvp exited with {simulated.returncode} for {label}, see {log}')
        if re.search(r'^error:', simulated.stdout, re.M):
            fail(f'the {label} run reported an error, see {log}')
        for figure in figures:
            found = re.findall(rf'^{figure} = (\d+)$', simulated.stdout, re.M)
            if len(found) != 1:
                fail(f'no single "{figure} = N" line in {log}')
            totals[figure] += int(found[0])
        print(' '.join(f'{figure} {totals[figure]}' for figure in figures) + f' after {label}',
              file=sys.stderr)

    for figure in figures:
        print(f'{figure} = {totals[figure]}')


if __name__ == '__main__':
    main()

# ============================================================================
# post_script.py  runs a measurement script and reads its figures
# ============================================================================

import subprocess
import sys


def run_script(script, *arguments):
    """Return code, {name: value} of its "name = number" lines, and stderr."""
    command = [sys.executable, str(script)] + [str(argument) for argument in arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr

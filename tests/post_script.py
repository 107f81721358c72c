"""Bench post-script runner for the tests"""

import os
import subprocess
import sys


def run_post(script, folder, vdd=None, arguments=(), **settings):
    """Run a post script on a run folder as signoff does; return the result and its printed figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **settings)
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    result = subprocess.run([sys.executable, str(script), *arguments], env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures

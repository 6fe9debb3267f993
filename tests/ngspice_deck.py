# ngspice on a small deck in a test's folder, and the figures that it prints

import os
import re
import subprocess

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_ngspice(folder, lines, timeout):
    """Write lines as deck.sp in folder, run ngspice on one thread; return the printed figures and stderr."""
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stderr

"""ngspice runs of the model's block decks."""

import os
import re
import resource
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name, timeout=900):
    """Writes and runs one deck in batch mode, returns its standard output.

    A run that ngspice reports as failed, or that prints an error, raises SimulationError, so
    the bench can never take figures from a broken run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log.write_text(output + f"\nmodel bench: {seconds:.2f} CPU seconds\n")
    failed = [line for line in output.splitlines()
              if re.search(r"simulation\(s\) aborted|^Error|error:|Timestep too small|doAnalyses|no such vector",
                           line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}): {'; '.join(failed[:3])}")
    return output


def values(output, prefix):
    """Every 'prefix_name = number' line printed by a deck's echo, as a dict of floats."""
    found = {}
    for match in re.finditer(rf"^{prefix}(\w+)\s*=\s*({NUMBER})\s*$", output, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def table(path, columns):
    """A wrdata file written with wr_singlescale, as a list of rows: the scale, then one value
    for each vector."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        numbers = [float(field) for field in fields]
        if len(numbers) != columns + 1:
            raise SimulationError(f"{path}: {len(numbers)} fields where {columns + 1} were expected")
        rows.append(numbers)
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows

"""ngspice in batch mode for the command benches, failing on any error in its log."""

import re
import subprocess

# ngspice reports most failures in its log and still exits 0
FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|simulation\(s\) aborted|"
                     r"failed|no such (vector|file)|cannot open", re.I)


class SimulationError(Exception):
    pass


def run_deck(folder, name, text, timeout=1800):
    """Write name.sp in folder, run it, and return the lines of name.log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as output:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, timeout=timeout)
    lines = log.read_text().splitlines()
    failures = [line for line in lines if FAILURE.search(line)]
    if completed.returncode != 0 or failures:
        shown = "; ".join(failures[:3]) or f"exit status {completed.returncode}"
        raise SimulationError(f"{name}.sp failed: {shown} (see {log})")
    return lines


def figures(lines, log):
    """The 'figure NAME VALUE' lines of a log."""
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == "figure":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise SimulationError(f"{log}: unparsed figure line {line!r}") from None
    return values

"""Runs a plain ngspice deck in batch mode for the short tests of the decks' own measurements."""

import re
import subprocess


def run_deck(tmp_path, deck, timeout):
    """writes the deck to tmp_path, runs it, and returns the run with the 'name = number' lines it
    printed as {name: value}"""
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures

"""Refuse netlists that hold behavioural elements where transistors are required."""

import re
from pathlib import Path

# element letters that stand for ideal controlled sources, behavioural sources or XSPICE models
BEHAVIOURAL = {"B": "behavioural source", "E": "voltage-controlled voltage source",
               "F": "current-controlled current source", "G": "voltage-controlled current source",
               "H": "current-controlled voltage source", "A": "XSPICE model"}


class BehaviouralElement(Exception):
    pass


def find_behavioural(text, source="netlist"):
    """Return a list of (source, line number, line, kind) for every behavioural element card."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        card = line.strip()
        if not card or card[0] in "*+.;$":
            continue
        letter = card[0].upper()
        if letter in BEHAVIOURAL:
            found.append((source, number, card, BEHAVIOURAL[letter]))
        elif re.search(r"\b(xspice|d_cosim|d_osc|d_dlatch|d_dff)\b", card, re.I):
            found.append((source, number, card, "XSPICE model"))
    return found


def check_files(paths):
    """Raise BehaviouralElement if any file holds a behavioural element, FileNotFoundError if one is missing."""
    found = []
    for path in paths:
        path = Path(path)
        found += find_behavioural(path.read_text(), str(path))
    if found:
        lines = [f"{source}:{number}: {kind}: {card}" for source, number, card, kind in found]
        raise BehaviouralElement("behavioural elements in the transistor lane:\n" + "\n".join(lines))
    return len(paths)

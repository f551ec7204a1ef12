"""Transistor count of a flattened ngspice netlist."""

import re
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


def _cards(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _model(card):
    words = [word for word in card.split() if "=" not in word]
    return words[-1].lower()


def mos_count(*paths):
    """MOS devices reached from the top level of the given files, with subcircuits expanded."""
    subcircuits, top, inside = {}, [], None
    for path in paths:
        text = Path(path).read_text()
        for card in _cards(text):
            word = card.split()[0].lower()
            if word == ".subckt":
                inside = card.split()[1].lower()
                subcircuits[inside] = []
            elif word == ".ends":
                inside = None
            elif word in (".control",):
                break
            elif word[0] == "x":
                (subcircuits[inside] if inside else top).append(_model(card))

    def count(models, depth=0):
        if depth > 20:
            raise ValueError("subcircuits nest more than 20 deep")
        total = 0
        for model in models:
            if MOS.fullmatch(model):
                total += 1
            elif model in subcircuits:
                total += count(subcircuits[model], depth + 1)
            elif not model.startswith("sky130_fd_pr__"):
                raise ValueError(f"instance of {model}, which no file defines")
        return total

    if not top:
        raise ValueError("no top-level instance")
    return count(top)

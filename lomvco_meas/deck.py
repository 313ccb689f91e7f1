# ============================================================================
#  deck.py  decks assembled by command benches
# ============================================================================

import re
from pathlib import Path

from .checks import MeasurementError

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)


def subckt_names(text):
    return {match.group(1).lower() for match in map(_SUBCKT.match, text.splitlines()) if match}


def inline(path, root, skip):
    """Text of a deck with its .include lines expanded, paths taken from root.

    Subcircuits named in skip (the cells that the sign-off netlist already holds) are
    left out, so the deck never defines a cell twice. Raises on a missing file or an
    unclosed subcircuit.
    """
    path = Path(root) / path
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error

    kept = []
    dropping = None
    for line in lines:
        if dropping:
            if _ENDS.match(line):
                dropping = None
            continue
        subckt = _SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in skip:
            dropping = subckt.group(1)
            continue
        include = _INCLUDE.match(line)
        if include:
            kept.append(f"* {line.strip()}")
            kept.extend(inline(include.group(1).strip("'\""), root, skip).splitlines())
            continue
        kept.append(line)
    if dropping:
        raise MeasurementError(f"{path}: subcircuit {dropping} has no .ends")
    return "\n".join(kept) + "\n"


def subckt_block(text, name):
    """Lines of one subcircuit, .subckt to .ends; raises when it is missing or unclosed."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        match = _SUBCKT.match(line)
        if match and match.group(1).lower() == name.lower():
            break
    else:
        raise MeasurementError(f"subcircuit {name} is not defined")
    for end in range(start + 1, len(lines)):
        if _ENDS.match(lines[end]):
            return lines[start:end + 1]
    raise MeasurementError(f"subcircuit {name} has no .ends")


def nqs_card(parameters, card, module):
    """A model library with one card moved to an NQS module and its switch on.

    The card keeps every parameter and gains swnqs = 5 (five collocation points).
    Raises when the card is missing or already sets swnqs.
    """
    lines = parameters.splitlines()
    header = re.compile(rf"^\s*\.model\s+{re.escape(card)}\s+(\S+)(.*)$", re.I)
    for index, line in enumerate(lines):
        match = header.match(line)
        if match:
            break
    else:
        raise MeasurementError(f"model card {card} is not in the library")
    end = index + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        if re.search(r"\bswnqs\b", lines[end], re.I):
            raise MeasurementError(f"model card {card} already sets swnqs")
        end += 1
    lines[index] = f".model {card} {module}{match.group(2)}"
    lines.insert(end, "+ swnqs = 5.0")
    return "\n".join(lines) + "\n"


def rename_instances(netlist, subckt, model, replacement):
    """The netlist with every instance of model inside one subcircuit moved to replacement.

    Raises when the subcircuit is missing or holds no instance of model.
    """
    lines = netlist.splitlines()
    inside = found = False
    changed = 0
    for index, line in enumerate(lines):
        match = _SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == subckt.lower()
            found |= inside
            continue
        if inside and _ENDS.match(line):
            inside = False
            continue
        fields = line.split()
        if inside and fields and not fields[0].startswith(("*", "+", ".")) and model in fields:
            fields[fields.index(model)] = replacement
            lines[index] = " ".join(fields)
            changed += 1
    if not found:
        raise MeasurementError(f"subcircuit {subckt} is not in the netlist")
    if not changed:
        raise MeasurementError(f"subcircuit {subckt} holds no {model} instance")
    return "\n".join(lines) + "\n"

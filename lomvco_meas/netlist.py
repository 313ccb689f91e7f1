# ============================================================================
#  netlist.py  MOS devices from an ngspice expanded listing
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from .checks import MeasurementError

# '   521 : n.xdut.xtail.xm1.nsg13_lv_pmos d g s b xdut.xtail.xm1:sg13g2_lv_pmos_psp w= ...'
DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    pmos: bool

    def touches(self, nets):
        return bool({self.drain, self.gate, self.source} & nets)


def load_listing(path):
    """MOS devices of an ngspice 'listing e' dump, in listing order.

    Only OSDI MOS instances (name n..., a model card with lv_nmos or lv_pmos in it) are
    kept. Raises on a missing file or a listing that holds no MOS device.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error

    devices = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model = match.groups()
        model = model.lower()
        if "_pmos" in model:
            devices.append(Mos(name, drain, gate, source, bulk, True))
        elif "_nmos" in model:
            devices.append(Mos(name, drain, gate, source, bulk, False))
    if not devices:
        raise MeasurementError(f"{path}: no MOS device in the listing")
    return devices


def tail_devices(devices, supply, tap, scope):
    """The tail feeding the tap net, chosen by connection.

    The output units are the PMOS devices under scope with source on supply and drain on
    tap. The tail is those units and every MOS under scope with a drain, gate or source
    on one of their gate nets (mirror reference, enable and segment switches, start-up).
    Raises when no output unit is found, so a renamed net cannot read as a silent tail.
    """
    inside = [device for device in devices if device.name.startswith(scope)]
    outputs = [device for device in inside
               if device.pmos and device.source == supply and device.drain == tap]
    if not outputs:
        raise MeasurementError(f"no PMOS under {scope!r} from {supply!r} to {tap!r}")

    gates = {device.gate for device in outputs}
    chosen = {device.name for device in outputs}
    chosen |= {device.name for device in inside if device.touches(gates)}
    return sorted(chosen)


# ----------------------------------------------------------------------------
#  Extracted netlists
# ----------------------------------------------------------------------------

_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
_AREAS = ("ad", "as", "pd", "ps")


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MeasurementError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge_fingers(text):
    """An extracted netlist with the parallel fingers of each MOS device merged.

    Magic writes every finger as its own instance. Instances of one model with the same
    gate, bulk, length and source-drain pair (either way round) become one instance with
    w, ad, as, pd and ps summed and ng the count of fingers, which is how the schematic
    gives them. Instances with as = 0 (the kit computes their areas) are kept apart.
    Every other line is kept as written. Raises on a MOS line with a missing size, a
    continuation line inside a MOS instance, or a netlist without MOS devices.
    """
    lines = text.splitlines()
    groups = {}
    kept = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in _MOS_MODELS:
            kept.append(line)
            continue
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            raise MeasurementError(f"line {number + 1}: MOS instance continues on the next line")
        name, drain, gate, source, bulk, model = fields[:6]
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for key in ("w", "l", *_AREAS):
            if key not in parameters:
                raise MeasurementError(f"line {number + 1}: {name} has no {key}")
        sizes = {key: _value(parameters[key]) for key in ("w", *_AREAS)}
        if drain > source:
            drain, source = source, drain
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        extra = " ".join(f"{key}={value}" for key, value in parameters.items()
                         if key not in ("w", "l", "ng", *_AREAS))
        key = (model, drain, gate, source, bulk, parameters["l"], extra, sizes["as"] == 0.0)
        if key not in groups:
            groups[key] = {"name": name, "ng": 0, **{size: 0.0 for size in sizes}}
            kept.append(key)
        group = groups[key]
        group["ng"] += int(parameters.get("ng", "1"))
        for size, value in sizes.items():
            group[size] += value
    if not groups:
        raise MeasurementError("the netlist holds no MOS instance")

    out = []
    for item in kept:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, length, extra, _ = item
            group = groups[item]
            areas = " ".join(f"{size}={group[size]:.6g}" for size in _AREAS)
            out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={group['w']:.6g} l={length} ng={group['ng']} {areas} {extra}".rstrip())
        else:
            out.append(item)
    return "\n".join(out) + "\n"


def rename_nets(text, pattern, replacement):
    """A netlist with every node name that matches pattern (whole name) renamed.

    Only node fields are touched: the fields between an instance's name and its first
    parameter or model, and the two nodes of R and C lines. Returns the text and the
    count of renamed nodes.
    """
    rule = re.compile(rf"^(?:{pattern})$")
    changed = 0
    out = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+" or "=" in fields[0]:
            out.append(line)
            continue
        kind = fields[0][0].lower()
        if kind in "rc":
            last = 3
        elif kind == "x":
            last = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
        else:
            out.append(line)
            continue
        for index in range(1, last):
            renamed = rule.sub(replacement, fields[index])
            if renamed != fields[index]:
                fields[index] = renamed
                changed += 1
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", changed

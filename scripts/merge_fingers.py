# ----------------------------------------------------------------------------
# merge_fingers.py    joins the extracted MOS fingers of one device
# ----------------------------------------------------------------------------
# python3 scripts/merge_fingers.py build/extracted/ota_core.spice OUT.spice
#
# Magic extracts every finger as a device of its own, which made the whole
# circuit's transients about 2.5 times slower than on the schematic. Fingers
# with the same model, gate, bulk, length and finger width and the same pair
# of source and drain nets are joined into one device with ng fingers and the
# summed width, areas and perimeters, which the kit's model takes as given.
# Every other line, the capacitors included, is copied unchanged.
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED     = ("ad", "as", "pd", "ps")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER     = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, nodes, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional or positional[-1] not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise MergeError(f"a MOS device needs four nets: {line.strip()!r}")
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            parameters[key.lower()] = text
    for key in ("w", "l", *SUMMED):
        if key not in parameters:
            raise MergeError(f"{fields[0]} has no {key}")
    return fields[0], positional[:4], positional[4], parameters


def group_key(nodes, model, parameters):
    drain, gate, source, bulk = (node.lower() for node in nodes)
    fingers = int(parameters.get("ng", "1"))
    width   = value(parameters["w"]) / fingers
    return (model, gate, bulk, frozenset((drain, source)),
            round(value(parameters["l"]) * 1e9), round(width * 1e9))


def merge(text):
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, nodes, model, parameters = device
        key = group_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model,
                           "l": parameters["l"], "w": 0.0, "ng": 0,
                           "other": {k: v for k, v in parameters.items()
                                     if k not in ("w", "l", "ng", "m", *SUMMED)},
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        if parameters.get("m", "1") not in ("1", "1.0"):
            raise MergeError(f"{name} carries m={parameters['m']}")
        swapped = nodes[0].lower() != group["nodes"][0].lower()
        group["w"]  += value(parameters["w"])
        group["ng"] += int(parameters.get("ng", "1"))
        group["ad"] += value(parameters["as" if swapped else "ad"])
        group["as"] += value(parameters["ad" if swapped else "as"])
        group["pd"] += value(parameters["ps" if swapped else "pd"])
        group["ps"] += value(parameters["pd" if swapped else "ps"])
    lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            other = " ".join(f"{k}={v}" for k, v in group["other"].items())
            lines.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']}"
                         f" w={group['w']:.6g} l={group['l']} ng={group['ng']}"
                         f" ad={group['ad']:.6g} as={group['as']:.6g}"
                         f" pd={group['pd']:.6g} ps={group['ps']:.6g} {other}".rstrip())
        else:
            lines.append(item)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"{source}: file missing", file=sys.stderr)
        return 1
    try:
        merged = merge(source.read_text())
    except MergeError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

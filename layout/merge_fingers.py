# -----------------------------------------------------------------------------
# merge_fingers.py : merge Magic's gate fingers into schematic instances
# -----------------------------------------------------------------------------

import re
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RES_MODELS = ("sky130_fd_pr__res_high_po",)
TOLERANCE = 0.01
CAP_VALUE = re.compile(r"[0-9.]+(e[-+]?[0-9]+)?(f|p|n)?")
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with '+' continuations joined, numbered from 1."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def spice_number(text):
    """A SPICE number with an optional scale suffix (Magic writes 1.78552k)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(number, line):
    """Name, nets, model and lower-case parameters of an X line."""
    tokens = line.split()
    models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise MergeError(f"line {number}: no single device model in '{line}'")
    at = models[0]
    model = tokens[at]
    nets = [net.lower() for net in tokens[1:at]]
    params = {}
    for token in tokens[at + 1:]:
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise MergeError(f"line {number}: '{token}' is no parameter")
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise MergeError(f"line {number}: '{token}' has no number") from None
    expected = 4 if model in MOS_MODELS else 3 if model in RES_MODELS else None
    if expected is None:
        raise MergeError(f"line {number}: model {model} is not used by the array")
    if len(nets) != expected:
        raise MergeError(f"line {number}: {model} needs {expected} nets, has {len(nets)}")
    needed = ("w", "l")
    for key in needed:
        if key not in params:
            raise MergeError(f"line {number}: {model} without {key}")
    return tokens[0], nets, model, params


def device_key(nets, model, params):
    """Terminals that parallel fingers share, source and drain unordered."""
    if model in MOS_MODELS:
        drain, gate, source, bulk = nets
        return (model, gate, frozenset((drain, source)), bulk, round(params["l"], 3))
    a, b, body = nets
    return (model, frozenset((a, b)), body, round(params["l"], 3))


def read_schematic(text):
    """Schematic instances by key: name, nets, W and nf."""
    instances = {}
    inside = False
    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*") or line[0] not in "Xx":
            continue
        name, nets, model, params = parse_device(number, line.split("$")[0])
        key = device_key(nets, model, params)
        if key in instances:
            raise MergeError(f"line {number}: {name} is parallel to {instances[key]['name']}")
        instances[key] = {"name": name, "nets": nets, "w": params["w"],
                          "nf": int(params.get("nf", 1))}
    if not instances:
        raise MergeError("the schematic holds no devices")
    return instances


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

def merge(extracted, schematic):
    """Magic's netlist with parallel fingers as one instance each."""
    instances = read_schematic(schematic)
    header, groups, order, capacitors = [], {}, [], []
    ends = False
    for number, line in logical_lines(extracted):
        if not line or line.startswith("*"):
            if not groups:
                header.append(line)
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            header.append(line)
        elif lowered.startswith(".ends"):
            ends = True
        elif line[0] in "Xx":
            name, nets, model, params = parse_device(number, line)
            key = device_key(nets, model, params)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((nets, params))
        elif line[0] in "Cc":
            fields = line.split()
            if len(fields) != 4:
                raise MergeError(f"line {number}: capacitor '{line}' is not name, two nets, value")
            if not CAP_VALUE.fullmatch(fields[3].lower()):
                raise MergeError(f"line {number}: capacitor value '{fields[3]}'")
            capacitors.append(line)
        else:
            raise MergeError(f"line {number}: '{line}' is neither device nor capacitor")
    if not ends or not any(h.lower().startswith(".subckt") for h in header):
        raise MergeError("the extracted netlist has no complete .subckt")

    out = [line for line in header if not line.lower().startswith(".subckt")]
    out.append("* parallel fingers merged by layout/merge_fingers.py, every capacitor kept")
    out += [line for line in header if line.lower().startswith(".subckt")]

    dummies = 0
    seen = set()
    for key in order:
        fingers = groups[key]
        model = key[0]
        if key in instances:
            instance = instances[key]
            name, nets = instance["name"], instance["nets"]
            seen.add(key)
        else:
            terminals = set(fingers[0][0][:3] if model in MOS_MODELS else fingers[0][0][:2])
            if len(terminals) != 1:
                raise MergeError(f"{model} on {sorted(terminals)} is not in the schematic")
            dummies += 1
            name, nets = f"Xdummy{dummies}", fingers[0][0]
            instance = None
        width = sum(params["w"] for _, params in fingers)
        length = fingers[0][1]["l"]
        if model in RES_MODELS:
            if instance and abs(width - instance["w"]) > TOLERANCE * instance["w"]:
                raise MergeError(f"{name}: drawn w {width:g} against {instance['w']:g}")
            out.append(f"{name} {' '.join(nets)} {model} w={width:g} l={length:g}")
            continue
        if instance:
            if abs(width - instance["w"]) > TOLERANCE * instance["w"]:
                raise MergeError(f"{name}: drawn W {width:g} against {instance['w']:g}")
            if len(fingers) != instance["nf"]:
                raise MergeError(f"{name}: {len(fingers)} fingers against nf={instance['nf']}")
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_nets, params in fingers:
            swapped = finger_nets[0] != nets[0]
            for side, other in (("d", "s"), ("s", "d")):
                source_side = other if swapped else side
                area["a" + side] += params.get("a" + source_side, 0.0)
                area["p" + side] += params.get("p" + source_side, 0.0)
        out.append(f"{name} {' '.join(nets)} {model} w={width:g} l={length:g} nf={len(fingers)} "
                   f"ad={area['ad']:g} as={area['as']:g} pd={area['pd']:g} ps={area['ps']:g}")

    missing = [instances[key]["name"] for key in instances if key not in seen]
    if missing:
        raise MergeError(f"not in the layout: {', '.join(sorted(missing))}")
    return "\n".join(out + capacitors + [".ends"]) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            extracted = handle.read()
        with open(argv[2]) as handle:
            schematic = handle.read()
        text = merge(extracted, schematic)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write(text)
    devices = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    print(f"wrote {argv[3]}: {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Magic's netlist of the drawn core made ready for the filter's testbenches.

Magic writes one MOS instance a gate finger, so the drawn core carries about three times the
schematic's instances and the system testbench slows by as much. Fingers in parallel (same model,
length, finger width, gate, bulk and the same pair of source and drain nets) become one instance
of one finger with m the count, and as, ad, ps and pd the fingers' means. m copies of one finger
keep the fingers' total junction area and perimeter, where ng would hand the device model one
finger's gate-edge perimeter for the whole device.

Magic also writes the body of each poly resistor (the region between its two contacts) as a net
of its own that carries only wiring capacitance, and the extraction ties that net to ground
through 1e15 ohm. Such a net makes the operating point's matrix singular until gmin stepping
props it up. Each body's capacitance is folded onto its resistor's two ends, half on each, which
is the lumped pi model of the segment.

    python3 layout/extracted_netlist.py build/extracted/integrator_iq.spice build/extracted/integrator_iq.merged.spice
"""

import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
SIZE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuits(lines):
    """Lines outside any subcircuit, and the body of each subcircuit, in order."""
    parts, inside = [], None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if inside is not None:
                raise NetlistError(f"line {number}: a subcircuit inside another")
            inside = []
            parts.append(("head", [line]))
        elif first == ".ends":
            if inside is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            parts.append(("body", inside))
            parts.append(("head", [line]))
            inside = None
        elif inside is not None:
            inside.append((number, line))
        else:
            parts.append(("head", [line]))
    if inside is not None:
        raise NetlistError("the last subcircuit has no .ends")
    return parts


def process(lines):
    """The netlist with its resistor bodies folded and its fingers merged, and the counts of
    fingers read, MOS instances written and bodies folded."""
    out = []
    fingers = instances = bodies = 0
    for kind, part in subcircuits(lines):
        if kind == "head":
            out.extend(part)
            continue
        folded, count = fold(part)
        merged, read, written = merge(folded)
        out.extend(merged)
        bodies += count
        fingers += read
        instances += written
    return out, fingers, instances, bodies


# resistor bodies

def fold(numbered):
    """Numbered lines of one subcircuit with every floating resistor body folded onto the
    resistor's ends, and the count of bodies folded."""
    resistors, floating, couplings = {}, {}, defaultdict(dict)
    device_nets = set()
    for number, line in numbered:
        words = line.split()
        if not words:
            continue
        letter = words[0][0].upper()
        if letter == "X" and len(words) > 4 and words[4] in RESISTOR_MODELS:
            resistors[words[0]] = (words[1], words[2])
        if words[0].lower().startswith("rfloat"):
            if len(words) != 4 or words[2] != "0":
                raise NetlistError(f"line {number}: cannot read {line!r}")
            floating[words[1]] = number
        elif letter == "C":
            if len(words) != 4:
                raise NetlistError(f"line {number}: cannot read {line!r}")
            a, b = words[1:3]
            couplings[a][b] = couplings[a].get(b, 0.0) + value(words[3])
            couplings[b][a] = couplings[b].get(a, 0.0) + value(words[3])
        elif letter in "XMR":
            device_nets.update(word for word in words[1:] if "=" not in word)
    if not floating:
        return [line for _, line in numbered], 0

    for net, number in floating.items():
        if net in device_nets:
            raise NetlistError(f"line {number}: {net} is tied off as floating but a device is on it")

    owner = assign(floating, resistors, couplings)

    # split every capacitor on a body, half to each end of its resistor
    ends = {net: resistors[name] for net, name in owner.items()}
    added = defaultdict(float)
    kept = []
    for number, line in numbered:
        words = line.split()
        if words and words[0].lower().startswith("rfloat"):
            continue
        if not words or words[0][0].upper() != "C" or not (words[1] in ends or words[2] in ends):
            kept.append(line)
            continue
        farads = value(words[3])
        sides = [ends.get(net, (net,)) for net in words[1:3]]
        share = farads / (len(sides[0]) * len(sides[1]))
        for a in sides[0]:
            for b in sides[1]:
                if a != b:
                    added[tuple(sorted((a, b)))] += share

    kept.extend(f"Cbody{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(added.items())))
    return kept, len(owner)


def assign(floating, resistors, couplings):
    """{body net: resistor} for every floating net.

    A body couples to both of its resistor's ends. A body can also couple to both ends of its
    neighbour in a chain of segments where the far end of the neighbour is a wide net that runs
    past it, so a body that has one candidate left claims it and takes it from the others, until
    every body has one. A body left with none, or with several, stops the step.
    """
    candidates = {}
    for net in floating:
        near = couplings.get(net, {})
        candidates[net] = {name for name, (a, b) in resistors.items() if a in near and b in near and net not in (a, b)}
    owner = {}
    while candidates:
        settled = [net for net, names in candidates.items() if len(names) == 1]
        if not settled:
            break
        for net in settled:
            name = candidates.pop(net).pop()
            if name in owner.values():
                taken = next(other for other, owned in owner.items() if owned == name)
                raise NetlistError(f"{net} and {taken} both fold onto {name}")
            owner[net] = name
            for names in candidates.values():
                names.discard(name)
    for net, names in sorted(candidates.items()):
        if names:
            raise NetlistError(f"floating net {net} couples to the ends of {', '.join(sorted(names))} alike")
        raise NetlistError(f"floating net {net} is the body of no resistor")
    return owner


# parallel fingers

def merge(lines):
    """Lines of one subcircuit with its parallel fingers merged, the count of fingers read and the
    count of MOS instances written."""
    out = []
    groups = {}
    order = []
    fingers = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS_MODELS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{words[0]}: cannot read {word!r}")
            key, text = word.split("=", 1)
            params[key.lower()] = text
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in params:
                raise NetlistError(f"{words[0]}: {key} missing")
        unknown = sorted(set(params) - {"w", "l", "as", "ad", "ps", "pd", "ng", "m", "pre_layout"})
        if unknown:
            raise NetlistError(f"{words[0]}: {', '.join(unknown)} would be lost in the merge")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"{words[0]}: an instance with ng or m is no single finger")
        fingers += 1
        flipped = source < drain
        ends = (source, drain) if flipped else (drain, source)
        key = (model, params["l"], params["w"], gate, bulk, ends, params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": words[0], "n": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
        group = groups[key]
        group["n"] += 1
        # as and ps belong to the source; a finger written the other way round gives them to the drain
        src, drn = ("ad", "as") if flipped else ("as", "ad")
        group["as"] += value(params[src])
        group["ad"] += value(params[drn])
        src, drn = ("pd", "ps") if flipped else ("ps", "pd")
        group["ps"] += value(params[src])
        group["pd"] += value(params[drn])
    out.extend(flush(groups, order))
    return out, fingers, len(order)


def flush(groups, order):
    lines = []
    for key in order:
        model, length, width, gate, bulk, (drain, source), pre_layout = key
        g = groups[key]
        n = g["n"]
        line = (f"{g['name']} {drain} {gate} {source} {bulk} {model} w={width} l={length} m={n}"
                f" as={g['as'] / n * 1e12:.6g}p ad={g['ad'] / n * 1e12:.6g}p"
                f" ps={g['ps'] / n * 1e6:.6g}u pd={g['pd'] / n * 1e6:.6g}u")
        if pre_layout is not None:
            line += f" pre_layout={pre_layout}"
        lines.append(line)
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = source.read().splitlines()
        written, fingers, instances, bodies = process(lines)
    except (OSError, NetlistError) as error:
        print(f"extracted_netlist: {error}", file=sys.stderr)
        return 1
    summary = f"{fingers} fingers in {instances} MOS instances, {bodies} resistor bodies folded onto their ends"
    header = [f"* generated by layout/extracted_netlist.py from {argv[1]}: {summary}"]
    with open(argv[2], "w") as target:
        target.write("\n".join(header + written) + "\n")
    print(f"extracted_netlist: {summary}, written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

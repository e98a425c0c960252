#------------------------------------------------------------------------------
# fingers.py  extracted netlist with one fingered device a group
#------------------------------------------------------------------------------
"""Join the fingers that Magic extracts one by one into fingered devices.

Magic writes every finger of a drawn transistor as a device of its own, so
the trim array comes out as about 2,000 devices against the schematic's
groups. Fingers with the same model, gate, bulk, source-drain pair, length
and finger width become one device with ng fingers, as the schematic draws
each group, and keep their summed junctions. Dummies, with all four
terminals on one net, carry no current and are left out. The serial
segments of the rsil resistor become one device of the same resistance,
and the resistor bodies, which Magic writes as floating nets, are dropped.
The wiring capacitance is otherwise copied unchanged.

Usage: python3 -m tsens.fingers EXTRACTED.spice OUTPUT.spice
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_pmos", "sg13_lv_nmos")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def join(lines):
    """Return the netlist's lines with parallel fingers joined."""
    groups = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS:
            name, drain, gate, source, bulk, model = words[:6]
            if drain == gate == source == bulk:
                continue
            params = dict(word.split("=", 1) for word in words[6:])
            if drain > source:
                drain, source = source, drain
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            fingers = int(params.get("ng", "1"))
            width = number(params["w"])
            key = (model, drain, gate, source, bulk, params["l"], round(width / fingers * 1e9))
            if key not in groups:
                groups[key] = {"name": name, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0,
                               "ps": 0.0, "rest": {k: v for k, v in params.items()
                                                   if k not in ("w", "ng", "ad", "as", "pd", "ps", "l")}}
                out.append(key)
            group = groups[key]
            group["w"] += width
            group["ng"] += fingers
            for junction in ("ad", "as", "pd", "ps"):
                group[junction] += number(params.get(junction, "0"))
        else:
            out.append(line)

    text = []
    for item in out:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, length, _ = item
            group = groups[item]
            rest = " ".join(f"{k}={v}" for k, v in group["rest"].items())
            text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                        f"w={group['w'] * 1e6:.4f}u l={length} ng={group['ng']} "
                        f"ad={group['ad']:.5g} as={group['as']:.5g} pd={group['pd']:.5g} "
                        f"ps={group['ps']:.5g} {rest}".rstrip())
        else:
            text.append(item)
    return text


# rsil: a joint of two segments adds two contact heads of rzspec/w, which a
# single device of the same resistance takes as rzspec * 2 * (w + 10 nm) /
# (w * 7 ohm) of extra length
RSIL_HEADS = 4.5e-6
RSIL_SHEET = 7.0


def chains(lines, ports):
    """Join serial rsil segments into one device of the same resistance.

    A node is inside a chain when it joins exactly two rsil ends and nothing
    else but wiring capacitors. Its capacitors move to the chain's ends, half
    to each, and those between nodes of one chain are dropped.
    """
    resistors, ends = {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 4 and words[0][0] in "Xx" and words[4] == "rsil":
            resistors[index] = words
            for node in words[1:3]:
                ends[node] = ends.get(node, 0) + 1
    touched = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and (len(words) < 5 or words[4] != "rsil"):
            touched.update(word for word in words[1:] if "=" not in word)
    inner = {node for node, count in ends.items() if count == 2 and node not in touched and node not in ports}
    if not inner:
        return lines

    neighbours = {}
    for index, words in resistors.items():
        a, b = words[1], words[2]
        neighbours.setdefault(a, []).append((index, b))
        neighbours.setdefault(b, []).append((index, a))
    chain_of, joined, dropped = {}, [], set()
    for start in sorted(n for n in ends if n not in inner):
        for index, node in neighbours.get(start, []):
            if index in dropped:
                continue
            path = [index]
            while node in inner:
                chain_of[node] = len(joined)
                index, node = next((i, n) for i, n in neighbours[node] if i not in path)
                path.append(index)
            if len(path) == 1:
                continue
            dropped.update(path)
            words = resistors[path[0]]
            params = dict(word.split("=", 1) for word in words[5:])
            width = number(params["w"])
            length = sum(number(dict(w.split("=", 1) for w in resistors[i][5:])["l"]) for i in path)
            length += (len(path) - 1) * 2 * RSIL_HEADS * (width + 10e-9) / (width * RSIL_SHEET)
            joined.append((start, node, words[3], width, length))

    out, moved = [], OrderedDict()
    for index, line in enumerate(lines):
        words = line.split()
        if index in dropped:
            continue
        if words and words[0][0] in "Cc" and len(words) >= 4 and (words[1] in inner or words[2] in inner):
            a, b, value = words[1], words[2], number(words[3])
            if a in inner and b in inner and chain_of[a] == chain_of[b]:
                continue
            for node, other in ((a, b), (b, a)):
                if node in inner:
                    first, last = joined[chain_of[node]][:2]
                    for end in (first, last):
                        if end != other:
                            pair = tuple(sorted((end, other)))
                            moved[pair] = moved.get(pair, 0.0) + value / 2
                    break
            continue
        out.append(line)
    last_line = max(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    for count, ((a, b), value) in enumerate(moved.items()):
        out.insert(last_line, f"Cchain{count} {a} {b} {value:.5g}")
    last_line = max(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    for count, (first, last, bulk, width, length) in enumerate(joined):
        out.insert(last_line, f"Xrsil{count} {first} {last} {bulk} rsil w={width * 1e6:.4g}u "
                              f"l={length * 1e6:.6g}u")
    return out


def floating(lines):
    """Drop the nets that only a 1e15 ohm tie and capacitors touch.

    Magic extracts the body of every rsil and rhigh as such a net, with its
    capacitance to the substrate, which the kit's resistor models carry
    already.
    """
    ties = {line.split()[1] for line in lines if line.split()[:1] and line.split()[0].startswith("Rfloat")}
    touched = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            touched.update(word for word in words[1:] if "=" not in word)
    body = ties - touched
    return [line for line in lines
            if not (line.split()[:1] and line.split()[0][0] in "CcRr" and any(w in body for w in line.split()[1:3]))]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m tsens.fingers EXTRACTED.spice OUTPUT.spice")
    source = open(argv[1]).read()
    source = re.sub(r"\n\+", " ", source)
    lines = source.splitlines()
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
    before = sum(1 for line in lines if any(model in line.split()[5:6] for model in MOS))
    joined = join(chains(floating(lines), ports))
    after = sum(1 for line in joined if any(model in line.split()[5:6] for model in MOS))
    header = f"* joined by tsens.fingers from {argv[1]}: {before} MOS fingers as {after} devices"
    with open(argv[2], "w") as handle:
        handle.write(header + "\n" + "\n".join(joined) + "\n")
    print(f"{argv[2]}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    main(sys.argv)

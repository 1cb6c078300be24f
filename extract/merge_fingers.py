import argparse
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def number(quantity, unit):
    return f"{quantity / SCALE[unit]:.6g}{unit}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in {line!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "params": params}


def eliminate(capacitors, net):
    neighbours = {}
    for pair in [pair for pair in capacitors if net in pair]:
        other = pair[1] if pair[0] == net else pair[0]
        neighbours[other] = neighbours.get(other, 0.0) + capacitors.pop(pair)
    total = sum(neighbours.values())
    names = sorted(neighbours)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            pair = (first, second)
            capacitors[pair] = capacitors.get(pair, 0.0) + neighbours[first] * neighbours[second] / total


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    groups, others, capacitors, resistors, floating = {}, [], {}, {}, {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("rfloat") and len(words) == 4:
            floating[words[1]] = line
            others.append(("float", words[1]))
            continue

        # parallel resistor units, such as a wide source resistor drawn as unit strips, fold into m too
        if line[:1] in ("X", "x") and len(words) > 4 and words[4] in RESISTORS:
            params = tuple(sorted(word.lower() for word in words[5:]))
            if any("=" not in word for word in params):
                raise NetlistError(f"unparsed word in {line!r}")
            if any(word.startswith("m=") and word != "m=1" for word in params):
                raise NetlistError(f"device already multiplied: {line!r}")
            key = (words[4], tuple(sorted(words[1:3])), words[3], params)
            if key not in resistors:
                resistors[key] = [words, 0]
                others.append(("resistor", key))
            resistors[key][1] += 1
            continue
        if line[:1] in ("X", "x"):
            device = parse_mos(line)
            if device:
                params = device["params"]
                if value(params.get("ng", "1")) != 1 or params.get("m", "1") != "1":
                    raise NetlistError(f"device already multiplied: {line!r}")
                ends = tuple(sorted((device["drain"], device["source"])))
                key = (device["model"], device["gate"], device["bulk"], ends, value(params["w"]), value(params["l"]))
                if key not in groups:
                    groups[key] = []
                    others.append(("mos", key))
                groups[key].append(device)
                continue
        if line[:1] in ("C", "c"):
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"unparsed capacitor {line!r}")
            pair = tuple(sorted(words[1:3]))
            if pair not in capacitors:
                capacitors[pair] = 0.0
                others.append(("cap", pair))
            capacitors[pair] += value(words[3])
            continue
        others.append(("line", line))

    # metal that only capacitance touches is folded into the capacitances between its neighbours
    wired = set()
    for kind, item in others:
        if kind == "line" and not item.startswith(("*", ".ends")):
            wired.update(item.split()[1:])
    for group in groups.values():
        for device in group:
            wired.update((device["drain"], device["gate"], device["source"], device["bulk"]))
    for words, _ in resistors.values():
        wired.update(words[1:4])
    for net in floating:
        if net not in wired:
            eliminate(capacitors, net)

    out = []
    for kind, item in others:
        if kind == "line":
            out.append(item)
        elif kind == "float":
            if item in wired:
                out.append(floating[item])
        elif kind == "resistor":
            words, count = resistors[item]
            out.append(" ".join([*words[:5], *[word for word in words[5:] if not word.lower().startswith("m=")],
                                 f"m={count}"]))
        elif kind == "cap":
            if item in capacitors:
                out.append(f"Cm{len(out)} {item[0]} {item[1]} {capacitors.pop(item):.6g}")
        else:
            fingers = groups[item]
            first = fingers[0]
            totals = dict.fromkeys(SUMMED, 0.0)
            for finger in fingers:
                flipped = finger["drain"] != first["drain"]
                for key in SUMMED:
                    name = SWAPPED[key] if flipped else key
                    if name in finger["params"]:
                        totals[key] += value(finger["params"][name])
            count = len(fingers)
            extra = [f"{key}={text}" for key, text in first["params"].items() if key not in SUMMED + ("w", "l", "ng")]
            sizes = [f"ad={number(totals['ad'] / count, 'p')}", f"pd={number(totals['pd'] / count, 'u')}",
                     f"as={number(totals['as'] / count, 'p')}", f"ps={number(totals['ps'] / count, 'u')}"]
            out.append(" ".join([first["name"], first["drain"], first["gate"], first["source"], first["bulk"],
                                 first["model"], f"w={first['params']['w']}", f"l={first['params']['l']}",
                                 *sizes, *extra, f"m={count}"]))
    # pairs that the folding created
    for pair, capacitance in capacitors.items():
        out.insert(len(out) - 1 if out[-1].lower().startswith(".ends") else len(out),
                   f"Cm{len(out)} {pair[0]} {pair[1]} {capacitance:.6g}")
    folded = sum(len(group) for group in groups.values()) + sum(count for _, count in resistors.values())
    return "\n".join(out) + "\n", folded, len(groups) + len(resistors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(f"* {arguments.netlist} with parallel fingers merged by extract/merge_fingers.py\n")
        handle.write(text)
    print(f"{arguments.output}: {fingers} fingers and units in {devices} devices")


if __name__ == "__main__":
    main()

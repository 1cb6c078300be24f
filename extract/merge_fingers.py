import argparse
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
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


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    groups, order, others, capacitors = {}, [], [], {}
    for line in lines:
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
                    order.append(key)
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

    out = []
    for kind, item in others:
        if kind == "line":
            out.append(item)
        elif kind == "cap":
            out.append(f"Cm{len(out)} {item[0]} {item[1]} {capacitors[item]:.6g}")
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
    return "\n".join(out) + "\n", sum(len(group) for group in groups.values()), len(groups)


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
    print(f"{arguments.output}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()

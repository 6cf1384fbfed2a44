#!/usr/bin/env python3
"""Fold Magic's per-finger extraction of a leaf into one instance per schematic device."""

import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class FoldError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FoldError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise FoldError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def subcircuits(path):
    """Map each .subckt name to its port line and body lines."""
    cells = {}
    current = None
    for number, line in read_lines(path):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise FoldError(f"{path}:{number}: .subckt with no name")
            current = words[1]
            cells[current] = {"ports": words[2:], "body": [], "line": line}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append((number, line))
    if not cells:
        raise FoldError(f"{path}: no .subckt found")
    return cells


def parse_instance(path, number, line):
    where = f"{path}:{number}"
    words = line.split()
    if len(words) < 3 or words[0][0].lower() != "x":
        raise FoldError(f"{where}: cannot read '{line}'")
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise FoldError(f"{where}: cannot read parameter '{word}'")
            params[key.lower()] = text
    if len(positional) < 3:
        raise FoldError(f"{where}: cannot read '{line}'")
    return {"name": words[0], "nets": positional[:-1], "model": positional[-1], "params": params, "where": where}


def is_mos(model):
    return model.startswith("sg13_") and ("nmos" in model or "pmos" in model)


def mos_key(device):
    drain, gate, source, bulk = device["nets"]
    length = value(device["params"].get("l", "0"), device["where"])
    return (device["model"], round(length * 1e9), gate, bulk, frozenset((drain, source)))


def read_schematic(path, cell):
    cells = subcircuits(path)
    if cell not in cells:
        raise FoldError(f"{path}: no .subckt {cell}")
    devices = []
    for number, line in cells[cell]["body"]:
        if line[0].lower() != "x":
            continue
        device = parse_instance(path, number, line)
        if is_mos(device["model"]) and len(device["nets"]) != 4:
            raise FoldError(f"{device['where']}: a transistor needs four nets")
        devices.append(device)
    return devices


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def signature(net, uses, name):
    """What a net touches, with every net named where known and '?' where not."""
    items = set()
    for device, index in uses[net]:
        nets = [name(other) for other in device["nets"]]
        key = (device["model"], device["params"].get("l"))
        if not is_mos(device["model"]):
            items.add(key + (index, tuple(nets)))
        elif index == 1:
            items.add(key + ("g", frozenset((nets[0], nets[2])), nets[3]))
        elif index in (0, 2):
            items.add(key + ("sd", nets[1], nets[2 - index], nets[3]))
        else:
            items.add(key + ("b", nets[1], frozenset((nets[0], nets[2]))))
    return frozenset(items)


def incidence(devices):
    uses = {}
    for device in devices:
        for index, net in enumerate(device["nets"]):
            uses.setdefault(net, []).append((device, index))
    return uses


def infer_nets(fingers, schematic):
    """Map the extraction's unnamed nets (net_x_y) to schematic nets by what they connect.

    Nets that stay alike however far the names spread are parallel copies, such as the
    drains of the mirror's switched units, and are named in order."""
    wanted = set()
    for device in schematic:
        wanted.update(device["nets"])
    layout_uses = incidence(fingers)
    schematic_uses = incidence(schematic)
    known = {net: net for net in layout_uses if net in wanted}
    used = set(known.values())
    unknown = sorted((net for net in layout_uses if net not in known), key=natural)
    free = sorted((net for net in schematic_uses if net not in used), key=natural)
    while unknown:
        layout_name = lambda net: known.get(net, "?")
        schematic_name = lambda net: net if net in used else "?"
        classes = {}
        for net in unknown:
            classes.setdefault(signature(net, layout_uses, layout_name), ([], []))[0].append(net)
        for net in free:
            entry = classes.get(signature(net, schematic_uses, schematic_name))
            if entry is not None:
                entry[1].append(net)
        pairs = [(nets[0], names[0]) for nets, names in classes.values() if len(nets) == 1 and len(names) == 1]
        if not pairs:
            pairs = [(nets[0], names[0]) for nets, names in classes.values() if names][:1]
        if not pairs:
            break
        for net, match in pairs:
            known[net] = match
            used.add(match)
            unknown.remove(net)
            free.remove(match)
    return known


def fold(extracted_path, schematic_path):
    """Return the folded netlist text and a summary of (name, fingers, w) tuples."""
    cells = subcircuits(extracted_path)
    if len(cells) != 1:
        raise FoldError(f"{extracted_path}: expected one .subckt, found {len(cells)}")
    cell, content = next(iter(cells.items()))
    schematic = read_schematic(schematic_path, cell)

    groups = {}
    for device in schematic:
        if is_mos(device["model"]):
            groups.setdefault(mos_key(device), []).append(device)

    parsed = []
    for number, line in content["body"]:
        first = line[0].lower()
        if first == "x":
            device = parse_instance(extracted_path, number, line)
            if is_mos(device["model"]) and len(device["nets"]) != 4:
                raise FoldError(f"{device['where']}: a transistor needs four nets")
            parsed.append(("device", device, line))
        elif first in "crl":
            words = line.split()
            if len(words) < 4:
                raise FoldError(f"{extracted_path}:{number}: cannot read '{line}'")
            value(words[3], f"{extracted_path}:{number}")
            parsed.append(("element", words, line))
        else:
            raise FoldError(f"{extracted_path}:{number}: cannot read '{line}'")

    # shorted dummies say nothing about which net is which
    active = [device for kind, device, _ in parsed
              if kind == "device" and not (is_mos(device["model"]) and device["nets"][0] == device["nets"][2])]
    names = infer_nets(active, schematic)
    rename_net = lambda net: names.get(net, net)

    fingers = {}
    others = []
    dropped = 0
    for kind, device, line in parsed:
        if kind == "element":
            words = device[:1] + [rename_net(net) for net in device[1:3]] + device[3:]
            others.append(("element", None, " ".join(words)))
            continue
        device = dict(device, nets=[rename_net(net) for net in device["nets"]])
        if not is_mos(device["model"]):
            settings = [word for word in line.split()[1:] if "=" in word]
            line = " ".join([device["name"]] + device["nets"] + [device["model"]] + settings)
            others.append(("device", device, line))
            continue
        key = mos_key(device)
        if key not in groups:
            drain, gate, source, bulk = device["nets"]
            if drain == source:
                dropped += 1
                continue
            raise FoldError(f"{device['where']}: finger {device['name']} ({device['model']} d={drain} g={gate} "
                            f"s={source} b={bulk}) matches no schematic device")
        fingers.setdefault(key, []).append(device)

    folded = []
    summary = []
    missing = []
    for key, members in groups.items():
        found = fingers.get(key, [])
        if not found:
            missing.extend(member["name"] for member in members)
            continue
        shares = [int(value(member["params"].get("ng", "1"), member["where"])) *
                  int(value(member["params"].get("m", "1"), member["where"])) for member in members]
        if len(members) > 1 and sum(shares) != len(found):
            listed = ", ".join(member["name"] for member in members)
            raise FoldError(f"{len(found)} fingers match the parallel devices {listed}, "
                            f"which have {sum(shares)} between them")
        if len(members) == 1:
            shares = [len(found)]
        start = 0
        for member, share in zip(members, shares):
            line, width = merge(member, found[start:start + share])
            folded.append(line)
            summary.append((member["name"], share, width))
            start += share

    lines = [f"* {cell}: Magic's extraction with the fingers of each schematic device folded",
             f"* {sum(len(found) for found in fingers.values())} fingers into {len(folded)} devices"
             + (f", {dropped} shorted dummies dropped" if dropped else ""),
             content["line"]]
    lines.extend(folded)
    lines.extend(with_schematic_name(device, schematic, line) if kind == "device" else line
                 for kind, device, line in others)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", summary, missing


def merge(member, found):
    drain, gate, source, bulk = member["nets"]
    totals = dict.fromkeys(("w",) + JUNCTION, 0.0)
    extra = None
    for finger in found:
        params = finger["params"]
        swapped = finger["nets"][0] != drain
        for key in totals:
            if key not in params:
                raise FoldError(f"{finger['where']}: finger {finger['name']} has no {key}")
            target = key
            if swapped and key in JUNCTION:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            totals[target] += value(params[key], finger["where"])
        rest = {k: v for k, v in params.items() if k not in totals and k not in ("l", "ng", "m")}
        if extra is None:
            extra = rest
        elif rest != extra:
            raise FoldError(f"{finger['where']}: finger {finger['name']} differs from the others of {member['name']} in {rest}")
    length = found[0]["params"]["l"]
    words = [member["name"], drain, gate, source, bulk, member["model"],
             f"w={totals['w'] * 1e6:.6g}u", f"l={length}", f"ng={len(found)}",
             f"ad={totals['ad'] * 1e12:.6g}p", f"as={totals['as'] * 1e12:.6g}p",
             f"pd={totals['pd'] * 1e6:.6g}u", f"ps={totals['ps'] * 1e6:.6g}u"]
    words.extend(f"{key}={text}" for key, text in extra.items())
    return " ".join(words), totals["w"]


# a device other than a transistor keeps its line, under its schematic name when only one fits
def with_schematic_name(device, schematic, line):
    fits = [item for item in schematic
            if item["model"] == device["model"] and item["nets"] == device["nets"]]
    if len(fits) != 1:
        return line
    return fits[0]["name"] + line[len(device["name"]):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("-o", "--output")
    parser.add_argument("-v", "--verbose", action="store_true", help="list every folded device")
    args = parser.parse_args(argv)
    try:
        text, summary, missing = fold(args.extracted, args.schematic)
    except FoldError as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    print(f"fold: {sum(count for _, count, _ in summary)} fingers into {len(summary)} devices", file=sys.stderr)
    if args.verbose:
        for name, count, width in summary:
            print(f"{name}: {count} fingers, w = {width * 1e6:.4g} um", file=sys.stderr)
    for name in missing:
        print(f"fold: warning: no finger of {name} in the layout", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

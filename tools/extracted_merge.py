#!/usr/bin/env python3
"""Copies an extracted netlist with the parallel fingers of each MOS merged into one device and the
shorted dummies left out, as LVS merges and drops them.
usage: extracted_merge.py [--series] [--cthresh FARAD] IN OUT
Magic writes every finger as a device of its own, which ngspice evaluates finger by finger; the
kit's MOS takes the fingers as ng of one instance. The merged device has the fingers' total w, ng
and junction areas and perimeters, so its currents and charges are those of the fingers.
--series merges each chain of equal-width rppd units in series into one resistor of their total
length, for a resistor that the schematic has as one device; each capacitor on an inner node of
the chain is split in halves onto the chain's two ends. The merged resistor lacks the inner
units' contact heads.
--cthresh leaves out every capacitor below FARAD, as Magic's ext2spice cthresh does."""
import argparse
import collections
import re
import sys

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def split(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], parameters


def is_device(words):
    return bool(words) and words[0][0] in "Xx" and "=" not in words[1]


def is_capacitor(words):
    return bool(words) and words[0][0] in "Cc" and len(words) >= 4


def merge_fingers(lines):
    out, groups, dropped, merged = [], {}, 0, 0
    for line in lines:
        words = line.split()
        if not is_device(words):
            out.append(line)
            continue
        name, nodes, model, parameters = split(line)
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if not MOS.match(model):
            out.append(line)
            continue
        drain, gate, source, bulk = nodes
        values = {key: number(parameters.get(key, "1" if key == "ng" else "0")) for key in SUMMED}
        finger = values["w"] / values["ng"]
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key.lower() not in SUMMED))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(finger * 1e9), rest)
        if key in groups:
            group = groups[key]
            if drain != group["drain"]:
                values["as"], values["ad"] = values["ad"], values["as"]
                values["ps"], values["pd"] = values["pd"], values["ps"]
            for field in SUMMED:
                group["values"][field] += values[field]
            merged += 1
            continue
        groups[key] = {"drain": drain, "line": len(out), "values": values,
                       "head": f"{name} {drain} {gate} {source} {bulk} {model}", "rest": rest}
        out.append(None)
    for group in groups.values():
        values = group["values"]
        text = " ".join(f"{field}={values[field]:.6g}" for field in ("w", "as", "ad", "ps", "pd"))
        rest = " ".join(f"{key}={value}" for key, value in group["rest"])
        out[group["line"]] = f"{group['head']} {text} ng={round(values['ng'])} {rest}".rstrip()
    return out, merged, dropped


def merge_series(lines, ports):
    terminals = collections.Counter()
    resistors = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not is_device(words):
            continue
        name, nodes, model, parameters = split(line)
        terminals.update(nodes)
        if model.lower() == "rppd" and len(nodes) == 3:
            resistors[name] = {"index": index, "nodes": nodes, "parameters": parameters}
    ends = collections.defaultdict(list)
    for name, resistor in resistors.items():
        for node in resistor["nodes"][:2]:
            ends[node].append(name)

    def inner(node):
        if node in ports or terminals[node] != 2 or len(ends[node]) != 2:
            return False
        first, second = (resistors[name] for name in ends[node])
        same = ("w", "b")
        return (first["nodes"][2] == second["nodes"][2]
                and all(number(first["parameters"].get(key, "0")) == number(second["parameters"].get(key, "0"))
                        for key in same))

    seen, chains = set(), []
    for name in resistors:
        if name in seen:
            continue
        seen.add(name)
        chain, tips = [name], []
        for node in resistors[name]["nodes"][:2]:
            while inner(node):
                following = [other for other in ends[node] if other not in seen]
                if not following:
                    break
                seen.add(following[0])
                chain.append(following[0])
                nodes = resistors[following[0]]["nodes"]
                node = nodes[1] if nodes[0] == node else nodes[0]
            tips.append(node)
        if len(chain) > 1:
            chains.append((chain, tips))

    spread, replaced, removed = {}, {}, set()
    for chain, tips in chains:
        first = resistors[chain[0]]
        length = sum(number(resistors[name]["parameters"]["l"]) for name in chain)
        parameters = dict(first["parameters"], l=f"{length * 1e6:.6g}u")
        text = " ".join(f"{key}={value}" for key, value in parameters.items())
        replaced[first["index"]] = f"{chain[0]} {tips[0]} {tips[1]} {first['nodes'][2]} rppd {text}"
        removed.update(resistors[name]["index"] for name in chain[1:])
        for name in chain:
            for node in resistors[name]["nodes"][:2]:
                if node not in tips:
                    spread[node] = tips

    out = []
    for index, line in enumerate(lines):
        if index in removed:
            continue
        if index in replaced:
            out.append(replaced[index])
            continue
        words = line.split()
        if not (is_capacitor(words) and (words[1] in spread or words[2] in spread)):
            out.append(line)
            continue
        value = number(words[3])
        sides = [[(tip, 0.5) for tip in spread[node]] if node in spread else [(node, 1.0)]
                 for node in words[1:3]]
        part = 0
        for one, weight_one in sides[0]:
            for other, weight_other in sides[1]:
                if one != other:
                    out.append(f"{words[0]}_{part} {one} {other} {value * weight_one * weight_other:.6g}")
                    part += 1
    return out, len(chains)


def threshold(lines, least):
    out, dropped = [], 0
    for line in lines:
        words = line.split()
        if is_capacitor(words) and number(words[3]) < least:
            dropped += 1
            continue
        out.append(line)
    return out, dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--series", action="store_true")
    parser.add_argument("--cthresh", type=number, default=0)
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    lines = []
    with open(arguments.source) as f:
        for line in f:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        sys.exit(f"{arguments.source}: {len(heads)} subcircuits, one expected")
    report = []
    lines, dropped = threshold(lines, arguments.cthresh)
    if arguments.cthresh:
        report.append(f"{dropped} capacitors below {arguments.cthresh:g} F left out")
    if arguments.series:
        lines, chains = merge_series(lines, set(heads[0][2:]))
        report.append(f"{chains} series chains of rppd merged")
    lines, merged, shorted = merge_fingers(lines)
    report.append(f"{merged} MOS fingers merged into their devices, {shorted} shorted dummies left out")
    with open(arguments.target, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{arguments.target}: " + "; ".join(report))


if __name__ == "__main__":
    main()

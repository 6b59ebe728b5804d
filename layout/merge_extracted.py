#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_extracted.py  finger-merged copy of an extracted netlist
# ---------------------------------------------------------------------------
# Writes a generated netlist. Parallel MOS fingers become one device with nf
# fingers, and chains of resistor segments become one resistor. Capacitance
# on a chain's inner nodes moves to the nearer end, so none is lost.

import collections
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse(path):
    """Header, port list, devices (name, nets, model, params) and
    capacitors (name, a, b, farad) of one flat subcircuit."""
    lines = [line.rstrip("\n") for line in open(path)]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    header, ports, devices, capacitors, seen_end = [], None, [], [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            if ports is None:
                header.append(line)
            continue
        first = words[0].lower()
        if first == ".subckt":
            if ports is not None:
                raise ValueError("more than one subcircuit")
            ports = words[1:]
        elif first == ".ends":
            seen_end = True
        elif first.startswith("x"):
            at = next(index for index, word in enumerate(words) if "=" in word or word.startswith("sky130"))
            model = words[at]
            params = dict(word.split("=", 1) for word in words[at + 1:])
            devices.append((words[0], words[1:at], model, params))
        elif first.startswith("c") and len(words) == 4:
            capacitors.append([words[0], words[1], words[2], float(words[3])])
        else:
            raise ValueError(f"unparsed line: {line}")
    if ports is None or not seen_end:
        raise ValueError("no complete subcircuit")
    return header, ports, devices, capacitors


def merge_mos(devices):
    groups = collections.OrderedDict()
    for name, nets, model, params in devices:
        drain, gate, source, bulk = nets
        key = (model, gate, bulk, tuple(sorted((drain, source))), params["l"])
        groups.setdefault(key, []).append((name, nets, params))
    merged = []
    for (model, _, _, _, length), members in groups.items():
        name, nets, _ = members[0]
        fingers = sum(int(params.get("nf", 1)) for _, _, params in members)

        # Magic names either side of a finger as its drain, so junction
        # figures follow the nets of the first member.
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        oriented = [params if other[0] == nets[0] else {swap.get(key, key): value for key, value in params.items()}
                    for _, other, params in members]
        total = {key: sum(float(params.get(key, 0)) for params in oriented) for key in SUMMED}
        merged.append((name, nets, model, {"w": total["w"], "l": length, "nf": fingers,
                                           **{key: total[key] for key in SUMMED[1:]}}))
    return merged


def merge_resistors(devices, fixed):
    """Series chains through nodes that only two segments of one model and
    one bulk touch. Returns the merged resistors and, for every inner node,
    the end node that its capacitance moves to."""
    touches = collections.Counter(net for _, nets, _, _ in devices for net in nets[:2])
    inner = {net for net, count in touches.items() if count == 2 and net not in fixed}
    by_node = collections.defaultdict(list)
    for index, (_, nets, _, _) in enumerate(devices):
        for net in nets[:2]:
            by_node[net].append(index)
    used, merged, moved = set(), [], {}
    for index, (name, nets, model, params) in enumerate(devices):
        if index in used or (nets[0] in inner and nets[1] in inner):
            continue
        start = nets[1] if nets[0] in inner else nets[0]
        chain, nodes, node, current = [], [], start, index
        while True:
            used.add(current)
            chain.append(devices[current])
            a, b = devices[current][1][:2]
            node = b if a == node else a
            if node not in inner:
                break
            nodes.append(node)
            following = [other for other in by_node[node] if other not in used]
            if len(following) != 1:
                raise ValueError(f"resistor chain breaks at {node}")
            current = following[0]
        models = {(segment[2], segment[1][2], segment[3].get("w")) for segment in chain}
        if len(models) != 1:
            raise ValueError(f"resistor chain from {start} mixes models or bulks")
        for position, inner_node in enumerate(nodes):
            moved[inner_node] = start if position < len(nodes) / 2 else node
        length = sum(float(segment[3]["l"]) for segment in chain)
        merged.append((name, [start, node, nets[2]], model, {**params, "l": length}))
    if len(used) != len(devices):
        raise ValueError("a resistor ring has no end")
    return merged, moved


def format_value(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def main(source, target):
    header, ports, devices, capacitors = parse(source)
    mos = [device for device in devices if MOS.match(device[2])]
    resistors = [device for device in devices if RESISTOR.match(device[2])]
    others = [device for device in devices if not MOS.match(device[2]) and not RESISTOR.match(device[2])]
    fixed = set(ports) | {net for _, nets, _, _ in mos + others for net in nets}
    fixed |= {net for _, nets, _, _ in resistors for net in nets[2:]}
    merged_resistors, moved = merge_resistors(resistors, fixed)
    kept_devices = merge_mos(mos) + merged_resistors + others

    total = sum(capacitor[3] for capacitor in capacitors)
    kept = collections.defaultdict(float)
    for _, a, b, farad in capacitors:
        a, b = moved.get(a, a), moved.get(b, b)
        if a != b:
            kept[tuple(sorted((a, b)))] += farad

    with open(target, "w") as stream:
        stream.write(f"* generated by layout/merge_extracted.py from {source}\n")
        stream.write("* parallel fingers merged, resistor chains joined, capacitance kept\n")
        stream.write(".subckt " + " ".join(ports) + "\n")
        for name, nets, model, params in kept_devices:
            values = " ".join(f"{key}={format_value(value)}" for key, value in params.items())
            stream.write(f"{name} {' '.join(nets)} {model} {values}\n")
        for number, ((a, b), farad) in enumerate(kept.items()):
            stream.write(f"Cm{number} {a} {b} {farad:.6g}\n")
        stream.write(f".ends {ports[0]}\n")
    share = sum(kept.values()) / total if total else 1.0
    print(f"{len(devices)} devices to {len(kept_devices)}, "
          f"{len(capacitors)} capacitors to {len(kept)}, {100 * share:.1f}% of the capacitance kept")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

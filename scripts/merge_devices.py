"""Merge the parallel fingers and units of signoff's flat extraction into m= instances.

    python3 scripts/merge_devices.py build/extracted/dtc.spice > build/layout/dtc.spice

The extraction holds every finger of a switch and every MIM unit as a device of its own,
about 3,000 in the DTC, which costs the long benches more than the wiring does. Fingers
that share all four nets, w and l become one instance whose junction areas are the
average of theirs, so that m times each equals the sum. MIM units with both plates on one
net (the dummy column) are dropped. Every parasitic capacitor is kept as it is.
"""

import sys
from collections import OrderedDict

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def parse(line):
    words = line.split()
    nodes, params = [], OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    return words[0], nodes[:-1], nodes[-1], params


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        if not line.startswith(("X", "x")):
            kept.append(("line", line))
            continue
        name, nodes, model, params = parse(line)
        if model in MOSFETS:
            drain, gate, source, body = nodes
            first, second = sorted((drain, source))
            key = (model, first, gate, second, body, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                kept.append(("group", key))
            group = groups[key]
            flip = drain != first
            group["count"] += 1
            group["ad"] += float(params["as" if flip else "ad"])
            group["as"] += float(params["ad" if flip else "as"])
            group["pd"] += float(params["ps" if flip else "pd"])
            group["ps"] += float(params["pd" if flip else "ps"])
        elif model == MIM:
            top, bottom = nodes
            if top == bottom:
                continue
            key = (model, top, bottom, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "count": 0}
                kept.append(("group", key))
            groups[key]["count"] += 1
        else:
            kept.append(("line", line))

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        if item[0] in MOSFETS:
            model, drain, gate, source, body, width, length = item
            sizes = " ".join(f"{key}={group[key] / count:.6g}" for key in ("ad", "pd", "as", "ps"))
            out.append(f"{group['name']} {drain} {gate} {source} {body} {model} {sizes} "
                       f"w={width} l={length}{multiplier}")
        else:
            model, top, bottom, width, length = item
            out.append(f"{group['name']} {top} {bottom} {model} w={width} l={length}{multiplier}")
    return out


def main():
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    sys.stdout.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main()

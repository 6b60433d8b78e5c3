"""Merges parallel transistors of an extracted netlist into one instance with m:
merge_parallel.py IN OUT.

Magic writes every finger and every leg of a multi-finger or arrayed device as its own
instance, which multiplies the PSP instances that ngspice evaluates. Transistors of one model
with the same gate, bulk, drain-source pair, sizes and other parameters are one device with m.
Junction areas and perimeters are averaged, so their totals are kept.
"""

import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    output, devices = [], {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or not MOS.match(fields[5]):
            output.append((None, line))
            continue
        drain, gate, source, bulk, model = fields[1:6]
        parameters = dict(field.split("=", 1) for field in fields[6:])
        if "m" in parameters:
            raise ValueError(f"an extracted device already has m: {line.strip()}")
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION))
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in devices:
            devices[key] = {"name": fields[0], "pins": (drain, gate, source, bulk), "model": model,
                            "others": others, "junction": {name: [] for name in JUNCTION}}
            output.append((key, None))
        # A finger drawn the other way round has its drain and source swapped.
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != devices[key]["pins"][0] else {}
        for name in JUNCTION:
            if name in parameters:
                devices[key]["junction"][swap.get(name, name)].append(number(parameters[name]))
        devices[key]["count"] = devices[key].get("count", 0) + 1

    for key, line in output:
        if key is None:
            yield line
            continue
        device = devices[key]
        fields = [device["name"], *device["pins"], device["model"]]
        for name in JUNCTION:
            values = device["junction"][name]
            if values:
                fields.append(f"{name}={sum(values) / len(values):.6g}")
        fields += [f"{name}={value}" for name, value in device["others"]]
        if device["count"] > 1:
            fields.append(f"m={device['count']}")
        yield " ".join(fields) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py IN OUT")
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{sys.argv[1]}: continuation lines are not read")
    merged = list(merge(lines))
    with open(sys.argv[2], "w") as target:
        target.write(f"* {sys.argv[1]} with parallel transistors merged by scripts/merge_parallel.py\n")
        target.writelines(merged)


if __name__ == "__main__":
    main()

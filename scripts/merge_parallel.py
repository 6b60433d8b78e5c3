import re
import sys

MOSFET = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?")
USAGE = "usage: merge_parallel.py IN OUT"


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# ELEMENT LINES
# Every parameter of a kit MOSFET must be a plain number, so that equal sizes written two ways
# still key alike and a garbled value stops the merge instead of reaching the simulator.
def mosfet(fields, where):
    positional = []
    parameters = {}
    for field in fields:
        if "=" not in field:
            if parameters:
                raise NetlistError(f"{where}: '{field}' follows the parameters")
            positional.append(field)
            continue
        key, value = field.split("=", 1)
        key = key.lower()
        if not key or not value:
            raise NetlistError(f"{where}: '{field}' is not name=value")
        if key in parameters:
            raise NetlistError(f"{where}: {key}= given twice")
        parameters[key] = value
    if len(positional) < 2:
        raise NetlistError(f"{where}: no subcircuit name")

    model = positional[-1]
    if not MOSFET.fullmatch(model.lower()):
        if any(MOSFET.fullmatch(field.lower()) for field in positional):
            raise NetlistError(f"{where}: a kit MOSFET model stands among the terminals")
        return None
    if len(positional) != 6:
        raise NetlistError(f"{where}: {model} needs four terminals, got {len(positional) - 2}")
    if "m" in parameters:
        raise NetlistError(f"{where}: an extracted device already has m")

    values = {}
    for key, text in parameters.items():
        try:
            values[key] = number(text)
        except ValueError:
            raise NetlistError(f"{where}: {key}={text} is not a number") from None
    return {"name": positional[0], "pins": positional[1:5], "model": model,
            "parameters": parameters, "values": values}


# MERGE
# Devices are keyed by their subcircuit, model, gate, bulk, unordered drain-source pair and every
# other parameter. The merged instance carries each junction total divided by m, an instance
# without the value counting as zero, so that m times the value gives the total.
def merge(lines, path):
    output, devices, scopes = [], {}, []
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            output.append(line)
            continue
        word = fields[0].lower()
        if word.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if word == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            scopes.append(fields[1].lower())
        elif word == ".ends":
            if not scopes:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(fields) > 1 and fields[1].lower() != scopes[-1]:
                raise NetlistError(f"{where}: .ends {fields[1]} closes .subckt {scopes[-1]}")
            scopes.pop()
        elif word == ".end" and scopes:
            raise NetlistError(f"{where}: .end inside .subckt {scopes[-1]}")
        if word[0] != "x":
            output.append(line)
            continue

        device = mosfet(fields, where)
        if device is None:
            output.append(line)
            continue
        drain, gate, source, bulk = (pin.lower() for pin in device["pins"])
        values = device["values"]
        others = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION))
        key = (tuple(scopes), device["model"].lower(), gate, bulk, frozenset((drain, source)), others)
        if key not in devices:
            devices[key] = {"device": device, "drain": drain, "count": 0, "junction": {}}
            output.append(key)
        merged = devices[key]
        merged["count"] += 1

        # A finger drawn the other way round has its drain and source swapped.
        swap = SWAPPED if drain != merged["drain"] else {}
        for name in JUNCTION:
            if name in values:
                total = swap.get(name, name)
                merged["junction"][total] = merged["junction"].get(total, 0.0) + values[name]

    if scopes:
        raise NetlistError(f"{path}: .subckt {scopes[-1]} has no .ends")

    for entry in output:
        if isinstance(entry, str):
            yield entry
            continue
        merged = devices[entry]
        device = merged["device"]
        count = merged["count"]
        fields = [device["name"], *device["pins"], device["model"]]
        fields += [f"{name}={merged['junction'][name] / count:.6g}" for name in JUNCTION if name in merged["junction"]]
        fields += [f"{name}={text}" for name, text in sorted(device["parameters"].items()) if name not in JUNCTION]
        if count > 1:
            fields.append(f"m={count}")
        yield " ".join(fields) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    source_path, target_path = sys.argv[1:]
    try:
        with open(source_path, encoding="utf-8") as source:
            lines = source.readlines()
        merged = list(merge(lines, source_path))
    except FileNotFoundError:
        sys.exit(f"merge_parallel.py: {source_path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_parallel.py: {source_path}: unreadable ({error})")
    except NetlistError as error:
        sys.exit(f"merge_parallel.py: {error}")

    with open(target_path, "w", encoding="utf-8") as target:
        target.write(f"* {source_path} with parallel transistors merged by scripts/merge_parallel.py\n")
        target.writelines(merged)


if __name__ == "__main__":
    main()

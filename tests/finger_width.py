#!/usr/bin/env python3
import re
import sys

LIMIT = 10e-6
TOLERANCE = 1e-9
MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?")
USAGE = "usage: finger_width.py NETLIST... [--passive NETLIST]..."


class NetlistError(Exception):
    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def microns(value):
    return f"{value * 1e6:.6g} um"


# LOGICAL LINES
# Comment and blank lines may sit between a line and its continuations, as ngspice allows.
def logical_lines(text):
    current, start = None, 0
    for index, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError("continuation line with nothing to continue", index)
            current += " " + line[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line, index
    if current is not None:
        yield start, current


# DEVICES
# An expression in braces or quotes is kept as one field, so it is reported rather than split.
def mosfet(start, line, scope):
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), line)
    fields = re.sub(r"\s*=\s*", "=", line).split()
    if not any(field.lower() in MOSFETS for field in fields):
        return None
    positional = [field for field in fields if "=" not in field]
    name, model = f"{scope} {fields[0]}", positional[-1].lower()
    if model not in MOSFETS or len(positional) != 6:
        raise NetlistError(f"{name}: expected name, four terminals, a kit MOSFET and parameters", start)

    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value

    values = {}
    for key, default in (("w", None), ("l", None), ("ng", "1"), ("m", "1")):
        text = parameters.get(key, default)
        if text is None:
            raise NetlistError(f"{name}: no {key}=", start)
        try:
            values[key] = number(text)
        except ValueError:
            raise NetlistError(f"{name}: {key}={text} is not a number", start) from None
        if values[key] <= 0:
            raise NetlistError(f"{name}: {key}={text} is not positive", start)
    if values["ng"] != int(values["ng"]):
        raise NetlistError(f"{name}: ng={parameters['ng']} is not a whole number", start)

    given = f"w={parameters['w']} ng={parameters.get('ng', '1')}"
    return {"name": name, "line": start, "finger": values["w"] / values["ng"], "given": given}


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise NetlistError("no such file") from None
    except IsADirectoryError:
        raise NetlistError("is a directory") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"unreadable ({error})") from None

    devices, scopes = [], []
    for start, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if len(line.split()) < 2:
                raise NetlistError(".subckt without a name", start)
            scopes.append(line.split()[1])
        elif word == ".ends":
            if not scopes:
                raise NetlistError(".ends without .subckt", start)
            scopes.pop()
        elif word[0] == "x":
            device = mosfet(start, line, scopes[-1] if scopes else "top level")
            if device:
                devices.append(device)
    if scopes:
        raise NetlistError(f".subckt {scopes[-1]} has no .ends")
    return devices


# CHECK
def check(path, passive):
    devices = read_netlist(path)
    if passive:
        if devices:
            first = devices[0]
            raise NetlistError(f"{len(devices)} MOSFET(s) in a netlist listed as passive, "
                               f"first {first['name']}", first["line"])
        return f"{path}: no MOSFET, passive as listed", []
    if not devices:
        raise NetlistError("no MOSFET instance of " + ", ".join(sorted(MOSFETS)))

    wide = []
    for device in devices:
        if device["finger"] > LIMIT + TOLERANCE:
            wide.append(f"{path}:{device['line']}: {device['name']}: finger of "
                        f"{microns(device['finger'])} ({device['given']}) is wider than {microns(LIMIT)}")
    widest = max(devices, key=lambda device: device["finger"])
    summary = (f"{path}: {len(devices)} MOSFETs, widest finger {microns(widest['finger'])} "
               f"({widest['name']})")
    return summary, wide


def main(arguments):
    jobs, index = [], 0
    while index < len(arguments):
        if arguments[index] == "--passive":
            if index + 1 == len(arguments):
                print("finger_width: --passive needs a netlist", file=sys.stderr)
                return 2
            jobs.append((arguments[index + 1], True))
            index += 2
        elif arguments[index].startswith("-"):
            print(f"finger_width: unknown option '{arguments[index]}'", file=sys.stderr)
            return 2
        else:
            jobs.append((arguments[index], False))
            index += 1
    if not jobs:
        print(USAGE, file=sys.stderr)
        return 2

    # Every file is read before the verdict, so one run names every fault.
    summaries, wide, errors = [], [], []
    for path, passive in jobs:
        try:
            summary, found = check(path, passive)
        except NetlistError as error:
            where = path if error.line is None else f"{path}:{error.line}"
            errors.append(f"finger_width: {where}: {error}")
            continue
        if not found:
            summaries.append(summary)
        wide.extend(f"finger_width: {line}" for line in found)

    for line in summaries:
        print(line)
    if errors or wide:
        for line in errors + wide:
            print(line, file=sys.stderr)
        print(f"finger_width: FAIL, {len(wide)} finger(s) over {microns(LIMIT)}, "
              f"{len(errors)} netlist(s) not checked", file=sys.stderr)
        return 2 if errors else 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

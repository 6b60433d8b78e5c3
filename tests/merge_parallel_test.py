#!/usr/bin/env python3
import collections
import os
import re
import subprocess
import sys
import tempfile

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "merge_parallel.py")
MOSFET = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
USAGE = "usage: merge_parallel_test.py CASE CASES_DIR"


class Failure(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?", text.lower())
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def run(source):
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "merged.spice")
        result = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
        text = open(target, encoding="utf-8").read() if os.path.exists(target) else None
    return result, text


def merged(source):
    result, text = run(source)
    if result.returncode != 0 or result.stderr or text is None:
        raise Failure(f"exit status {result.returncode}, stderr:\n{result.stderr}")
    return text


def refused(source, message):
    result, text = run(source)
    if result.returncode == 0:
        raise Failure("exit status 0 on a netlist that must be refused")
    if message not in result.stderr or not result.stderr.startswith("merge_parallel.py: "):
        raise Failure(f"stderr lacks 'merge_parallel.py: ...{message}':\n{result.stderr}")
    if text is not None:
        raise Failure("an output file was written")


# JUNCTION TOTALS
# Area and perimeter on every node of every subcircuit, m times the instance's value.
def devices(text):
    scope = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            scope = fields[1]
        elif word == ".ends":
            scope = None
        elif word[0] == "x" and len(fields) > 5 and MOSFET.fullmatch(fields[5]):
            parameters = dict(field.split("=", 1) for field in fields[6:])
            yield scope, fields, parameters


def totals(text):
    sums = collections.defaultdict(float)
    for scope, fields, parameters in devices(text):
        count = int(parameters.get("m", "1"))
        for name, node in (("ad", fields[1]), ("pd", fields[1]), ("as", fields[3]), ("ps", fields[3])):
            if name in parameters:
                sums[scope, node, name[0]] += count * number(parameters[name])
    return sums


# The merge writes six significant digits, so a total may move by a few parts per million.
def same_totals(source, text):
    before, after = totals(open(source, encoding="utf-8").read()), totals(text)
    if set(before) != set(after):
        raise Failure(f"junction totals on {sorted(set(before) ^ set(after))} appear on one side only")
    for key, value in before.items():
        if abs(after[key] - value) > 1e-5 * abs(value):
            raise Failure(f"junction total {key}: {after[key]:.6g} after the merge, {value:.6g} before")


def counts(text):
    return {(scope, fields[0]): int(parameters.get("m", "1")) for scope, fields, parameters in devices(text)}


# CASES
def known(cases):
    source = os.path.join(cases, "merge_known.sp")
    text = merged(source)
    expected = open(os.path.join(cases, "merge_known.expected"), encoding="utf-8").read()
    expected = expected.replace("CASES", source)
    got, want = text.splitlines(), expected.splitlines()
    for index, (line, wanted) in enumerate(zip(got, want), 1):
        if line != wanted:
            raise Failure(f"line {index}:\n  got      {line}\n  expected {wanted}")
    if len(got) != len(want):
        raise Failure(f"{len(got)} lines, expected {len(want)}")
    same_totals(source, text)


def subcircuits(cases):
    source = os.path.join(cases, "merge_subcircuits.sp")
    text = merged(source)
    got = counts(text)
    want = {("left", "X0"): 2, ("right", "X0"): 3, (None, "X0"): 1}
    if got != want:
        raise Failure(f"instances {got}, expected {want}")
    same_totals(source, text)


def no_junction(cases):
    source = os.path.join(cases, "merge_no_junction.sp")
    text = merged(source)
    got = counts(text)
    if got != {("partial", "X0"): 3}:
        raise Failure(f"instances {got}, expected X0 with m=3")
    same_totals(source, text)
    parameters = next(devices(text))[2]
    for name, total in (("ad", 0.9e-12), ("as", 0.6e-12), ("pd", 5e-6), ("ps", 2e-6)):
        if abs(3 * number(parameters[name]) - total) > 1e-5 * total:
            raise Failure(f"{name}={parameters[name]} with m=3 does not give the total {total:g}")


REFUSED = {
    "garbled_element": "merge_garbled_element.sp:4: sg13_lv_nmos needs four terminals, got 3",
    "garbled_parameter": "merge_garbled_parameter.sp:3: 'l=' is not name=value",
    "garbled_number": "merge_garbled_number.sp:4: ad=0.2q is not a number",
    "garbled_unterminated": "merge_garbled_unterminated.sp: .subckt garbled has no .ends",
    "garbled_ends": "merge_garbled_ends.sp:4: .ends other closes .subckt garbled",
    "has_m": "merge_has_m.sp:3: an extracted device already has m",
}


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    case, cases = sys.argv[1:]
    try:
        if case in REFUSED:
            refused(os.path.join(cases, f"merge_{case}.sp"), REFUSED[case])
        elif case in ("known", "subcircuits", "no_junction"):
            globals()[case](cases)
        else:
            sys.exit(f"merge_parallel_test.py: unknown case '{case}'")
    except Failure as failure:
        sys.exit(f"merge_parallel_test.py: {case}: {failure}")
    print(f"{case}: pass")


if __name__ == "__main__":
    main()

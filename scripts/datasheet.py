#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARTS = ["electrical table", "levels table", "jitter table", "oscillator table", "loop power", "power by block table"]

# VIEWS THE CONFIGURATION DOES NOT GIVE
BENCH_VIEWS = {
    "logic": "RTL around the model",
    "reset": "RTL",
    "flow": "routed controller",
}
MODEL_BENCHES = {"model"}
MODEL_FIGURES = {"loop.phase_step_error_pct", "loop.freq_step_error_pct"}  # the model against the transistors

UNITS = {"us": "µs"}
CONDITIONS = {"temp": "°C", "vdd": "V"}
SOURCES = {"bias": "vcobias (bias)", "resistor": "filter resistor"}


class DatasheetError(Exception):
    pass


# CONFIGURATION
def load_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    data = load_toml(path)
    config = {"corners": [], "specs": [], "benches": {}, "cells": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / include)
        for key in ("corners", "specs"):
            config[key] += included[key]
        config["benches"].update(included["benches"])
        config["cells"].update(included["cells"])
    config["corners"] += data.get("corner", [])
    config["specs"] += data.get("spec", [])
    config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
    config["cells"].update({cell["name"]: cell for cell in data.get("cell", [])})
    return config


# REPORT AND VALUES
def load_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such report")
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except ValueError as error:
        raise DatasheetError(f"{path}: not a readable report ({error})") from None
    for key in ("name", "verdict", "checks", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the report holds no spec check")
    return report


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: figure '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: figure '{text}' is not finite")
    return value


def load_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file beside the report")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for line_number, line in enumerate(reader, start=2):
            where = f"{path}:{line_number}"
            words = (line["where"] or "").split()
            if not line["row"] or not words:
                raise DatasheetError(f"{where}: no row or corner")
            sample = None
            conditions = []
            rest = words[1:]
            while rest:
                word = rest.pop(0)
                if word == "sample" and rest:
                    sample = int(parse_number(rest.pop(0), where))
                elif "=" in word:
                    key, value = word.split("=", 1)
                    conditions.append((key, value))
                else:
                    raise DatasheetError(f"{where}: can't read '{line['where']}'")
            values.setdefault(line["row"], []).append({
                "corner": words[0],
                "sample": sample,
                "conditions": tuple(conditions),
                "value": parse_number(line["value"], where),
                "unit": line["unit"],
                "netlist": line["netlist"],
            })
    return values


# FORMATTING
def number(value):
    if value == 0:
        return "0"
    text = f"{value:.1f}" if abs(value) >= 1e3 else f"{value:.4g}"
    if "e" in text:
        text = f"{value:.2e}"
    return text.replace("-", "−")


def unit_of(spec):
    unit = spec.get("unit", "")
    return UNITS.get(unit, unit)


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(spec):
    unit = unit_of(spec)
    if "min" in spec and "max" in spec:
        return with_unit(f"{number(spec['min'])} to {number(spec['max'])}", unit)
    if "max" in spec:
        return "at most " + with_unit(number(spec["max"]), unit)
    return "at least " + with_unit(number(spec["min"]), unit)


def names(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def condition_text(conditions):
    return ", ".join(f"{value} {CONDITIONS[key]}" if key in CONDITIONS else f"{key} {value}"
                     for key, value in conditions)


def shorten(reason):
    return reason.split(";")[0].strip()


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


# JUDGEMENT
def margin(spec, value):
    options = []
    if "max" in spec:
        options.append((spec["max"] - value, spec["max"]))
    if "min" in spec:
        options.append((value - spec["min"], spec["min"]))
    if not options:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(options)


def margin_text(spec, amount, bound):
    unit = unit_of(spec)
    if unit.startswith("dB"):
        return [with_unit(number(amount), "dB"), "none"]
    relative = "none" if bound == 0 else f"{100 * amount / abs(bound):.1f} %".replace("-", "−")
    return [with_unit(number(amount), unit), relative]


def view_of(config, report, spec, netlist):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    if bench not in config["benches"]:
        raise DatasheetError(f"row {spec['name']}: no bench named {bench}")
    cells = config["benches"][bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if not cells:
        raise DatasheetError(f"row {spec['name']}: bench {bench} holds no cell and has no view here")
    drawn = sorted(name for name in cells if config["cells"].get(name, {}).get("extracted") in report["inputs"])
    if netlist == "layout" and len(drawn) != len(cells):
        raise DatasheetError(f"row {spec['name']}: the report says layout, but {bench} holds schematic blocks")
    if not drawn:
        view = "schematic"
    elif len(drawn) == len(cells):
        view = f"extracted {names(drawn)}"
    else:
        view = f"extracted {names(drawn)}, other blocks schematic"
    if bench in MODEL_BENCHES:
        view = f"model fitted to {view}"
    elif spec["figure"] in MODEL_FIGURES:
        view = f"model against {view}"
    return view


def table_rows(config, report, values, revision):
    name = report["name"]
    spec_check = report["checks"]["spec"]
    items = {item["name"]: item for item in spec_check.get("items", [])}
    figures = {key[5:]: entry for key, entry in report["figures"].items() if key.startswith("spec.")}
    for row, entry in figures.items():
        if not isinstance(entry, (int, float)) or isinstance(entry, bool):
            raise DatasheetError(f"{name}: figure of row {row} in the report is not a number")
    rows = {spec["name"]: spec for spec in config["specs"]}
    corner_names = [corner["name"] for corner in config["corners"]]

    # every row known to both sides
    for row in list(figures) + list(values):
        if row not in rows:
            raise DatasheetError(f"{name}: unknown row {row} in the report")
    for row, item in items.items():
        if row not in rows and "pending" in item:
            raise DatasheetError(f"{name}: unknown row {row} in the report")
    for row in rows:
        if row not in figures and row not in items:
            raise DatasheetError(f"{name}: row {row} is missing from the report")

    lines = []
    for spec in config["specs"]:
        row = spec["name"]
        item = items.get(row, {})
        bench = spec["figure"].split(".")[0]
        bench_text = bench if bench in config["benches"] else f"{bench} (not a bench yet)"
        run = f"{name} {revision}"
        unit = unit_of(spec)
        label = f"`{row}`" + (" (estimate)" if "estimate" in spec.get("about", "") else "")
        row_values = values.get(row, [])
        failed = item.get("status") == "fail"
        open_reason = ", open: " + shorten(item["pending"]) if "pending" in item else ""

        reported = figures.get(row)
        if reported is None and row_values and not failed:
            raise DatasheetError(f"{name}: row {row} has figures in values.csv but none in report.json")
        if reported is not None and not any(math.isclose(reported, entry["value"], rel_tol=1e-9, abs_tol=1e-12)
                                            for entry in row_values):
            raise DatasheetError(f"{name}: report.json and values.csv disagree on row {row}")

        for corner in spec.get("corners", corner_names):
            entries = [entry for entry in row_values if entry["corner"] == corner]
            if not entries:
                if not failed:
                    raise DatasheetError(f"{name}: row {row} has no figure at {corner} and did not fail")
                status = "missed" + (open_reason or ": " + item.get("text", "no figure"))
                lines.append([label, corner, limit_text(spec), "not measured", "none", "none", status, bench_text,
                              view_of(config, report, spec, ""), run])
                continue
            for entry in entries:
                if entry["unit"] != spec.get("unit", ""):
                    raise DatasheetError(f"{name}: row {row} at {corner} is in '{entry['unit']}', "
                                         f"the row in '{spec.get('unit', '')}'")
            worst = min(entries, key=lambda entry: margin(spec, entry["value"])[0])
            amount, bound = margin(spec, worst["value"])
            if amount < 0 and item.get("status") == "pass":
                raise DatasheetError(f"{name}: row {row} misses at {corner}, but the report passes it")

            where = "no corner" if "no_corners" in config["benches"].get(bench, {}) else corner
            figure = with_unit(number(worst["value"]), unit)
            samples = [entry for entry in entries if entry["sample"] is not None]
            if samples:
                where += f", {len(samples)} samples"
                low = min(entry["value"] for entry in samples)
                high = max(entry["value"] for entry in samples)
                figure += f" ({number(low)} to {number(high)})"
            if worst["conditions"]:
                where += ", " + condition_text(worst["conditions"])
            status = "met" if amount >= 0 else "missed" + open_reason
            if spec.get("stretch"):
                status += ", stretch goal"
            lines.append([label, where, limit_text(spec), figure, *margin_text(spec, amount, bound), status,
                          bench_text, view_of(config, report, spec, worst["netlist"]), run])
    return lines


# ELECTRICAL TABLE
def corner_table(configs):
    corners = {}
    for config in configs:
        for corner in config["corners"]:
            known = corners.setdefault(corner["name"], corner)
            if known != corner:
                raise DatasheetError(f"corner {corner['name']} differs between the configurations")
    lines = ["| Corner | Process | Supply | Temperature | Passives (res, cap, hbt) |", "|---|---|---|---|---|"]
    for corner in corners.values():
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} V "
                     f"| {number(corner['temp'])} °C | {passives} |")
    return lines


def electrical_part(runs, revision):
    verdicts = ", ".join(f"{report['name']} SIGNOFF {report['verdict']}" for report, _, _ in runs)
    configurations = names([f"signoff/{report['name']}.toml" for report, _, _ in runs])
    part = [
        f"This part is generated by scripts/datasheet.py from the sign-off run of revision {revision} "
        f"({verdicts}). It reads the report.json that `signoff run` leaves in build/signoff/NAME/, the "
        f"spec/values.csv beside it for the figure at each corner, and {configurations} with their limits "
        "files. Rerun the script after a sign-off run rather than editing this part.",
        "",
    ]
    part += corner_table([config for _, config, _ in runs])
    part += [
        "",
        "Each row is listed at every corner where it is judged. A row with mismatch samples gives the worst "
        "sample and, in parentheses, the range of all samples. Margin is the distance from the figure to the "
        "nearer limit, negative when missed, in the row's unit (dB for a row in dBc) and in % of that limit "
        "(none for a limit of 0 or in dBc). A row marked estimate is a model estimate from simulated "
        "sensitivities and device noise, not a simulation of noise in the running loop. View says what the run "
        "simulated: \"extracted\" blocks come from Magic's extraction of their layout, the others are "
        "schematics with kit junction areas and estimated wire loads, and the model is fitted to the blocks' "
        "benches at the same corner.",
        "",
        "| Row | Corner | Limit | Figure | Margin | Margin, % of limit | Status | Bench | View | Run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for report, config, values in runs:
        for line in table_rows(config, report, values, revision):
            part.append("| " + " | ".join(cell(text) for text in line) + " |")
    part += ["", "The rows as the configurations describe them:", ""]
    for report, config, _ in runs:
        for spec in config["specs"]:
            about = spec.get("about")
            if not about:
                raise DatasheetError(f"{report['name']}: row {spec['name']} has no description")
            line = f"- `{spec['name']}` ({report['name']}): {about}"
            if spec.get("reason"):
                line += f". Judged at {names(spec['corners'])} alone: {spec['reason']}"
            part.append(line)
    return part


# BENCH FOLDERS
def bench_folder(report_dir, bench, folder):
    path = report_dir / "spec" / bench / folder
    if not path.is_dir():
        raise DatasheetError(f"{path}: no such folder in the run")
    return path


def read_lines(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(encoding="utf-8", errors="replace").splitlines()


def printed(path):
    figures = {}
    for line in read_lines(path):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        key, text = match.groups()
        if figures.get(key, text) != text:
            raise DatasheetError(f"{path}: {key} is printed twice, as {figures[key]} and {text}")
        figures[key] = text
    return figures


def printed_number(figures, key, path):
    if key not in figures:
        raise DatasheetError(f"{path}: no figure {key}")
    return parse_number(figures[key], f"{path}: {key}")


def plant_number(folder, key):
    path = folder / "plant.txt"
    found = [line.split() for line in read_lines(path) if line.split()[:1] == [key]]
    if len(found) != 1 or len(found[0]) != 2:
        raise DatasheetError(f"{path}: no single '{key} VALUE' line")
    return parse_number(found[0][1], f"{path}: {key}")


def header_vdd(folder):
    path = folder / "header.spice"
    found = [line.split("=", 1)[1].strip() for line in read_lines(path) if line.startswith(".param vdd=")]
    if len(found) != 1:
        raise DatasheetError(f"{path}: no single '.param vdd=' line")
    return parse_number(found[0], f"{path}: vdd")


def at_key(at):
    return tuple((key, str(value)) for key, value in sorted(at.items()))


def folder_name(corner, at):
    return corner + "".join(f"_{key}_{value}" for key, value in at_key(at))


def same_run(config, values, bench, corner, at, figures, path):
    # A bench folder is taken only when a figure it printed is the one values.csv holds for its row.
    corner_names = [entry["name"] for entry in config["corners"]]
    tied = 0
    for spec in config["specs"]:
        spec_bench, _, key = spec["figure"].partition(".")
        if spec_bench != bench or at_key(spec.get("at", {})) != at_key(at):
            continue
        if corner not in spec.get("corners", corner_names) or key not in figures:
            continue
        entries = [entry for entry in values.get(spec["name"], [])
                   if entry["corner"] == corner and entry["sample"] is None
                   and tuple(sorted(entry["conditions"])) == at_key(at)]
        if not entries:
            continue
        value = parse_number(figures[key], f"{path}: {key}")
        if not any(math.isclose(value, entry["value"], rel_tol=1e-9, abs_tol=1e-12) for entry in entries):
            raise DatasheetError(f"{path} prints {key} = {figures[key]}, but values.csv holds "
                                 f"{number(entries[0]['value'])} for {spec['name']} at {corner}: not the same run")
        tied += 1
    if not tied:
        raise DatasheetError(f"{path}: no figure to tie it to a row of values.csv")


# VIEWS OF THE BENCHES
def cells_view(folder, cells):
    path = folder / "cells.spice"
    labels = {line.strip() for line in read_lines(path) if line.startswith("* ")}
    extracted, schematic = [], []
    for name in cells:
        if f"* {name}, extracted by the project" in labels:
            extracted.append(name)
        elif f"* {name}" in labels:
            schematic.append(name)
        else:
            raise DatasheetError(f"{path}: holds no cell {name}")
    return tuple(sorted(extracted)), tuple(schematic)


def bench_view(config, report_dir, bench, folders):
    if bench not in config["benches"]:
        raise DatasheetError(f"no bench named {bench} in signoff/rintile.toml")
    cells = config["benches"][bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    views = {cells_view(bench_folder(report_dir, bench, folder), cells) for folder in folders}
    if len(views) != 1:
        raise DatasheetError(f"the {bench} bench simulated different views at its corners")
    extracted, schematic = views.pop()
    if not extracted:
        return "every block schematic"
    text = f"extracted {names(list(extracted))}"
    if not schematic:
        return text
    if len(schematic) <= 2:
        return f"{text} with {names(list(schematic))} as schematic"
    return f"{text}, other blocks schematic"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    return lines


def fixed(value, digits):
    return f"{value:.{digits}f}".replace("-", "−")


def span(low, high, digits):
    return fixed(low, digits) if fixed(low, digits) == fixed(high, digits) else \
        f"{fixed(low, digits)} to {fixed(high, digits)}"


# MODEL BENCH
LEVEL_LINE = re.compile(r"level (\d+): N (\d+), band (\d+), vctrl (\S+) V, kvco (\S+) MHz/V, "
                        r"bandwidth (\S+) MHz, phase margin (\S+) deg")
PLANT_LINE = re.compile(r"plant (\S+), (\S+) V, (\S+) C")
SOURCE_LINE = re.compile(r"jitter source (\S+): (\S+) ps")
NOISE_RUN_LINE = re.compile(r"jitter of the time-domain run with seeded noise \(seed (\d+), (\d+) reference cycles\): "
                            r"(\S+) ps")


def model_run(folder, corner, temp, vdd):
    path = folder / "command.log"
    run = {"levels": {}, "sources": [], "plant": None, "noise_run": None}
    for line in read_lines(path):
        line = line.strip()
        where = f"{path}: '{line}'"
        if line.startswith("plant "):
            match = PLANT_LINE.fullmatch(line)
            if not match or run["plant"]:
                raise DatasheetError(f"{where} is not the one plant line")
            run["plant"] = (match[1], parse_number(match[2], where), parse_number(match[3], where))
        elif re.match(r"level \d+: N ", line):
            match = LEVEL_LINE.fullmatch(line)
            if not match or int(match[1]) in run["levels"]:
                raise DatasheetError(f"{where} can't be read, or repeats its level")
            run["levels"][int(match[1])] = {
                "ndiv": int(match[2]),
                "band": int(match[3]),
                "bandwidth": parse_number(match[6], where),
                "margin": parse_number(match[7], where),
            }
        elif line.startswith("jitter source "):
            match = SOURCE_LINE.fullmatch(line)
            if not match or match[1] in dict(run["sources"]):
                raise DatasheetError(f"{where} can't be read, or repeats its source")
            run["sources"].append((match[1], parse_number(match[2], where)))
        elif line.startswith("jitter of the time-domain run"):
            match = NOISE_RUN_LINE.fullmatch(line)
            if not match or run["noise_run"]:
                raise DatasheetError(f"{where} is not the one time-domain line")
            run["noise_run"] = (int(match[1]), int(match[2]), parse_number(match[3], where))

    if not run["plant"]:
        raise DatasheetError(f"{path}: no plant line")
    name, plant_vdd, plant_temp = run["plant"]
    if name != corner or not math.isclose(plant_vdd, vdd, abs_tol=1e-3) or not math.isclose(plant_temp, temp):
        raise DatasheetError(f"{path}: the plant is {name} at {plant_vdd} V and {plant_temp} C, "
                             f"not {corner} at {vdd} V and {temp} C")
    if not run["levels"] or sorted(run["levels"]) != list(range(len(run["levels"]))):
        raise DatasheetError(f"{path}: the levels printed are not 0 to N")
    if not run["sources"] or not run["noise_run"]:
        raise DatasheetError(f"{path}: no jitter sources or no time-domain jitter")
    run["figures"] = printed(path)
    run["total"] = printed_number(run["figures"], "jitter_ps", path)
    run["reference_hz"] = plant_number(folder, "reference_hz")
    run["path"] = path
    return run


def model_runs(config, values, report_dir):
    runs, extra = {}, {}
    for corner in config["corners"]:
        folder = bench_folder(report_dir, "model", corner["name"])
        runs[corner["name"]] = model_run(folder, corner["name"], corner["temp"], corner["vdd"])
        same_run(config, values, "model", corner["name"], {}, runs[corner["name"]]["figures"],
                 runs[corner["name"]]["path"])

    # Runs at other conditions, for the rows judged there at those rows' corners. The bench runs only
    # what those rows read there (the relock runs), so only their printed figures are taken.
    conditions = {}
    corner_names = [corner["name"] for corner in config["corners"]]
    for spec in config["specs"]:
        if not spec["figure"].startswith("model.") or not spec.get("at"):
            continue
        _, held = conditions.setdefault(at_key(spec["at"]), (spec["at"], []))
        held.extend(name for name in spec.get("corners", corner_names) if name not in held)
    for at, held in conditions.values():
        for corner in config["corners"]:
            if corner["name"] not in held:
                continue
            folder = bench_folder(report_dir, "model", folder_name(corner["name"], at))
            path = folder / "command.log"
            run = {"figures": printed(path), "path": path}
            same_run(config, values, "model", corner["name"], at, run["figures"], run["path"])
            extra.setdefault(at_key(at), []).append((corner, run))
    return runs, extra


def rows_at(config, key):
    rows = [spec["name"] for spec in config["specs"]
            if spec["figure"].startswith("model.") and at_key(spec.get("at", {})) == key]
    return f"{names(rows)} row{'s' if len(rows) > 1 else ''}"


def levels_part(config, runs, extra, view, revision):
    corners = list(runs)
    levels = sorted(runs[corners[0]]["levels"])
    for corner in corners:
        if sorted(runs[corner]["levels"]) != levels:
            raise DatasheetError(f"the model bench printed other levels at {corner} than at {corners[0]}")
    part = [
        "The table gives the band nearest each level at vmid, the loop bandwidth and the phase margin with the "
        f"half-period sampling delay, as the model bench printed them in the sign-off run of revision {revision} "
        f"(spec/model/CORNER/command.log; model fitted at each corner to benches on the {view}).",
        "",
    ]
    rows = []
    for level in levels:
        entries = [runs[corner]["levels"][level] for corner in corners]
        ndiv = {entry["ndiv"] for entry in entries}
        reference = {runs[corner]["reference_hz"] for corner in corners}
        if len(ndiv) != 1 or len(reference) != 1:
            raise DatasheetError(f"level {level} has a different N or reference at different corners")
        ndiv, reference = ndiv.pop(), reference.pop()
        rows.append([str(level), str(ndiv), f"{number(ndiv * reference / 1e6)} MHz",
                     ", ".join(str(entry["band"]) for entry in entries),
                     ", ".join(fixed(entry["bandwidth"], 2) for entry in entries) + " MHz",
                     ", ".join(fixed(entry["margin"], 1) + "°" for entry in entries)])
    at = ", ".join(corners)
    part += table(["Level", "N (ndiv)", "clk_out", f"Band at {at}", f"Bandwidth at {at}", f"Phase margin at {at}"],
                  rows)

    for key, entries in extra.items():
        held = names([corner["name"] for corner, _ in entries])
        part += ["", f"The model bench also runs {held} at {condition_text(key)} for the {rows_at(config, key)} "
                     "alone, without the loop analysis, and those runs are kept out of the table."]
    return part


def jitter_part(config, runs, extra, view, revision):
    corners = list(runs)
    sources = [name for name, _ in runs[corners[0]]["sources"]]
    noise_runs = {runs[corner]["noise_run"][:2] for corner in corners}
    for corner in corners:
        if [name for name, _ in runs[corner]["sources"]] != sources:
            raise DatasheetError(f"the model bench printed other jitter sources at {corner} than at {corners[0]}")
    if len(noise_runs) != 1:
        raise DatasheetError("the time-domain jitter runs differ in seed or length between the corners")
    seed, cycles = noise_runs.pop()
    part = [
        "The model's second estimate runs the loop with every source drawn once a reference cycle "
        f"(seed {seed}, {cycles} reference cycles). The figures below are from the model bench of the sign-off "
        f"run of revision {revision} (spec/model/CORNER/command.log; model fitted at each corner to benches on the "
        f"{view}), at the corners themselves.",
        "",
    ]
    for key in extra:
        part[0] += f" The bench's runs at {condition_text(key)} for the {rows_at(config, key)} are left out."
    rows = []
    for index, name in enumerate(sources):
        rows.append([SOURCES.get(name, name)] + [f"{fixed(runs[corner]['sources'][index][1], 3)} ps"
                                                 for corner in corners])
    rows.append(["total, the jitter row"] + [f"{fixed(runs[corner]['total'], 3)} ps" for corner in corners])
    rows.append(["time-domain run with seeded noise"] + [f"{fixed(runs[corner]['noise_run'][2], 3)} ps"
                                                         for corner in corners])
    part += table(["Source, rms jitter"] + corners, rows)

    # largest source and the stretch goal
    largest = set()
    shares = []
    for corner in corners:
        name, value = max(runs[corner]["sources"], key=lambda source: source[1])
        largest.add(name)
        shares.append(100 * value ** 2 / runs[corner]["total"] ** 2)
    if len(largest) == 1:
        name = next(iter(largest))
        amount = "Most" if min(shares) > 50 else "The largest part"
        sentence = (f"{amount} of the jitter comes from {SOURCES.get(name, name)} at every corner "
                    f"({span(min(shares), max(shares), 0)}% of its variance)")
    else:
        sentence = "The largest source is " + names([
            f"{SOURCES.get(name, name)} at {corner}" for corner in corners
            for name in [max(runs[corner]["sources"], key=lambda source: source[1])[0]]])
    for spec in config["specs"]:
        if spec["figure"] == "model.jitter_ps" and spec.get("stretch") and "max" in spec:
            missed = [corner for corner in corners
                      if corner in spec.get("corners", corners) and runs[corner]["total"] > spec["max"]]
            goal = f"the {number(spec['max'])} {unit_of(spec)} stretch goal"
            if not missed:
                sentence += f", and the estimate meets {goal} at every corner"
            elif len(missed) == len(corners):
                sentence += f", and the estimate misses {goal} at every corner"
            else:
                sentence += f", and the estimate misses {goal} at {names(missed)}"
    part += ["", sentence + "."]
    return part


# VCO BENCH
VCO_FIGURES = ["band_600", "vctrl_600", "kvco_mhz_per_v", "push_pct_per_v", "f_band16_vmid_mhz"]


def oscillator_part(config, values, report_dir, revision):
    rows = []
    corners = [corner["name"] for corner in config["corners"]]
    for corner in corners:
        path = bench_folder(report_dir, "vco", corner) / "command.log"
        figures = printed(path)
        same_run(config, values, "vco", corner, {}, figures, path)
        band, vctrl, kvco, push, band16 = (printed_number(figures, key, path) for key in VCO_FIGURES)
        if band != int(band):
            raise DatasheetError(f"{path}: band_600 = {figures['band_600']} is not a band")
        rows.append([corner, str(int(band)), f"{fixed(vctrl, 3)} V", f"{fixed(kvco, 0)} MHz/V",
                     f"{fixed(push, 0)} %/V", f"{fixed(band16, 1)} MHz"])
    view = bench_view(config, report_dir, "vco", corners)
    part = [
        f"They are from the vco bench of the sign-off run of revision {revision} (spec/vco/CORNER/command.log), "
        f"on the {view}.",
        "",
    ]
    part += table(["Corner", "Band for 600 MHz", "vctrl at 600 MHz", "Kvco at 600 MHz",
                   "Supply pushing at 600 MHz", "Band 16 at vctrl = 0.60 V"], rows)
    return part


# LOOP BENCH AND POWER BY BLOCK
def loop_powers(config, values, report_dir):
    powers = {}
    for corner in config["corners"]:
        path = bench_folder(report_dir, "loop", corner["name"]) / "command.log"
        figures = printed(path)
        same_run(config, values, "loop", corner["name"], {}, figures, path)
        powers[corner["name"]] = printed_number(figures, "power_mw", path)
    return powers


def loop_power_part(powers, view, revision):
    figures = names([f"{fixed(power, 3)} mW at {corner}" for corner, power in powers.items()])
    return [f"The locked loop at 600 MHz draws {figures} from the IP's supply, in the transistor run started in lock "
            f"of the loop bench (sign-off run of revision {revision}, spec/loop/CORNER/command.log, {view})."]


def measures(path):
    found = {}
    for line in read_lines(path):
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)", line.strip())
        if match:
            found[match[1].lower()] = tuple(parse_number(text, f"{path}: {match[1]}") for text in match.groups()[1:])
    return found


def power_run(power_dir, corner, loop_folder):
    folder = power_dir / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no power run at {corner} "
                             f"(bash benches/power_blocks.sh {loop_folder} {folder})")

    # the loop run it repeats
    deck = folder / "loop_phase.sp"
    included = [line.split(None, 1)[1].strip() for line in read_lines(deck)
                if line.lower().startswith(".include ") and len(line.split()) == 2]
    for name in ("header.spice", "cells.spice"):
        if not any((folder / path).is_file() and os.path.samefile(folder / path, loop_folder / name)
                   for path in included):
            raise DatasheetError(f"{deck} does not include {loop_folder / name}: not a repeat of this run's lock run")

    # currents through the meters
    log = folder / "loop_phase.log"
    blocks_path = folder / "blocks.txt"
    found = measures(log)
    if "supply_current" not in found:
        raise DatasheetError(f"{log}: no supply_current")
    if not blocks_path.is_file() or blocks_path.stat().st_mtime < log.stat().st_mtime:
        raise DatasheetError(f"{blocks_path} is missing or older than {log}: the power run stopped before its table")
    supply, start, stop = found["supply_current"]
    blocks = []
    for line_number, line in enumerate(read_lines(blocks_path), start=1):
        where = f"{blocks_path}:{line_number}"
        words = line.split()
        if len(words) != 2:
            raise DatasheetError(f"{where}: not 'BLOCK CURRENT'")
        if words[1] == "none":
            blocks.append((words[0], None))
            continue
        current = parse_number(words[1], where)
        measure = found.get(f"current_{words[0]}")
        if measure is None or not math.isclose(measure[0], current, rel_tol=1e-6):
            raise DatasheetError(f"{where}: {words[0]} differs from current_{words[0]} in {log}")
        if measure[1:] != (start, stop):
            raise DatasheetError(f"{log}: current_{words[0]} is measured over another window than the supply")
        blocks.append((words[0], current))
    if not any(current is not None for _, current in blocks):
        raise DatasheetError(f"{blocks_path}: no block current")
    return {"blocks": blocks, "supply": supply, "window": (start, stop), "log": log}


def power_part(config, report_dir, power_dir, loop_power, view, revision):
    corners = [corner["name"] for corner in config["corners"]]
    runs = {}
    for corner in config["corners"]:
        loop_folder = bench_folder(report_dir, "loop", corner["name"])
        run = power_run(power_dir, corner["name"], loop_folder)
        vdd = header_vdd(loop_folder)
        if not math.isclose(vdd, corner["vdd"], abs_tol=1e-6):
            raise DatasheetError(f"{loop_folder / 'header.spice'}: vdd {vdd} V, not {corner['vdd']} V")
        run["powers"] = [(name, None if current is None else current * vdd * 1e6) for name, current in run["blocks"]]
        run["sum"] = sum(power for _, power in run["powers"] if power is not None)
        own = -run["supply"] * vdd * 1e6
        if abs(run["sum"] / own - 1) > 1e-3:
            raise DatasheetError(f"{run['log']}: the meters carry {100 * (run['sum'] / own - 1):.2f}% off the supply")
        # the loop run's own supply current, since its printed figure is rounded to 1 uW
        loop_log = loop_folder / "loop_phase.log"
        loop_supply = measures(loop_log).get("supply_current")
        if loop_supply is None:
            raise DatasheetError(f"{loop_log}: no supply_current")
        loop_own = -loop_supply[0] * vdd * 1e6
        if abs(loop_own - loop_power[corner["name"]] * 1e3) > 0.51:
            raise DatasheetError(f"{loop_log} and the loop bench's power_mw disagree at {corner['name']}")
        run["offset"] = 100 * (run["sum"] / loop_own - 1)
        if abs(run["offset"]) > 3:
            raise DatasheetError(f"{run['log']}: the sum is {run['offset']:.2f}% off the loop bench's power")
        run["cycles"] = (run["window"][1] - run["window"][0]) * plant_number(loop_folder, "reference_hz")
        runs[corner["name"]] = run

    order = [name for name, _ in runs[corners[0]]["powers"]]
    windows = {run["window"] for run in runs.values()}
    cycles = {round(run["cycles"], 6) for run in runs.values()}
    for corner in corners:
        if [name for name, _ in runs[corner]["powers"]] != order:
            raise DatasheetError(f"the power run at {corner} lists other blocks than at {corners[0]}")
    if len(windows) != 1 or len(cycles) != 1:
        raise DatasheetError("the power runs' windows differ between the corners")
    start, stop = windows.pop()
    cycles = cycles.pop()
    if cycles != int(cycles):
        raise DatasheetError(f"the power window holds {cycles} reference cycles, not a whole number")
    unsupplied = [name for name, power in runs[corners[0]]["powers"] if power is None]

    part = [
        f"The table repeats the lock run of the loop bench of the sign-off run of revision {revision} with each "
        "block's vdd pin through its own zero-volt meter (benches/power_blocks.sh), with the same deck, presets and "
        f"window ({number(start * 1e6)} to {number(stop * 1e6)} µs, {int(cycles)} reference cycles at 600 MHz): "
        f"{view}. A block's power is vdd times the mean current through its meter, and its share is of the sum. "
        f"{names(unsupplied) + (' has' if len(unsupplied) == 1 else ' have') if unsupplied else 'Every block has a'} "
        f"{'no ' if unsupplied else ''}supply pin. The controller is not simulated: the loop bench drives its "
        "outputs from sources. The sum matches the repeated run's own supply within 0.1%, and the last row gives "
        "the loop bench's figure over the same window.",
        "",
    ]
    header = ["Block"]
    for corner in corners:
        header += [corner, "share"]
    rows = []
    for index, name in enumerate(order):
        row = [name]
        for corner in corners:
            power = runs[corner]["powers"][index][1]
            row += ["no supply pin", "none"] if power is None else \
                [f"{power:.1f} µW", f"{100 * power / runs[corner]['sum']:.1f}%"]
        rows.append(row)
    rows.append(["rintile_ctrl"] + ["not simulated", "none"] * len(corners))
    sum_row, loop_row = ["sum of the blocks"], ["loop bench's figure"]
    for corner in corners:
        offset = runs[corner]["offset"] if abs(runs[corner]["offset"]) >= 0.005 else 0
        sum_row += [f"{runs[corner]['sum'] / 1e3:.3f} mW", "100%"]
        loop_row += [f"{fixed(loop_power[corner], 3)} mW", f"sum {offset:+.2f}%".replace("-", "−")]
    part += table(header, rows + [sum_row, loop_row])
    return part


# DATASHEET
def replace_part(lines, name, part, path):
    begin = f"<!-- {name}: written by scripts/datasheet.py -->"
    end = f"<!-- end of {name} -->"
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise DatasheetError(f"{path}: needs one '{begin}' line and one '{end}' line after it")
    return lines[:lines.index(begin) + 1] + [""] + part + [""] + lines[lines.index(end):]


def main():
    parser = argparse.ArgumentParser(description="Write the generated parts of doc/datasheet.md.")
    parser.add_argument("reports", nargs="*", type=Path,
                        default=[ROOT / "build/signoff/rintile/report.json",
                                 ROOT / "build/signoff/rintile_vco/report.json"])
    parser.add_argument("--revision", help="revision of the run, where the reports carry none")
    parser.add_argument("--power", type=Path, default=ROOT / "build/power_blocks",
                        help="folder of benches/power_blocks.sh runs, one subfolder a corner")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    args = parser.parse_args()

    runs = []
    revisions = set()
    report_dirs = {}
    for path in args.reports:
        report = load_report(path)
        config = load_config(ROOT / "signoff" / f"{report['name']}.toml")
        values = load_values(path.parent / "spec" / "values.csv")
        runs.append((report, config, values))
        report_dirs[report["name"]] = path.parent
        if report.get("revision"):
            revisions.add(str(report["revision"]))
    if args.revision:
        revisions.add(args.revision)
    if not revisions:
        raise DatasheetError("the reports carry no revision: give it with --revision")
    if len(revisions) > 1:
        raise DatasheetError(f"the revisions differ: {', '.join(sorted(revisions))}")
    revision = revisions.pop()
    if "rintile" not in report_dirs:
        raise DatasheetError("no report of rintile among the reports, and the bench tables come from its run")

    # bench tables of the rintile run
    _, config, values = next(run for run in runs if run[0]["name"] == "rintile")
    report_dir = report_dirs["rintile"]
    corner_names = [corner["name"] for corner in config["corners"]]
    model, extra = model_runs(config, values, report_dir)
    model_view = bench_view(config, report_dir, "model", corner_names)
    loop_view = bench_view(config, report_dir, "loop", corner_names)
    powers = loop_powers(config, values, report_dir)
    parts = {
        "electrical table": electrical_part(runs, revision),
        "levels table": levels_part(config, model, extra, model_view, revision),
        "jitter table": jitter_part(config, model, extra, model_view, revision),
        "oscillator table": oscillator_part(config, values, report_dir, revision),
        "loop power": loop_power_part(powers, loop_view, revision),
        "power by block table": power_part(config, report_dir, args.power, powers, loop_view, revision),
    }

    if not args.datasheet.is_file():
        raise DatasheetError(f"{args.datasheet}: no such datasheet")
    lines = args.datasheet.read_text(encoding="utf-8").split("\n")
    for name in PARTS:
        lines = replace_part(lines, name, parts[name], args.datasheet)
    args.datasheet.write_text("\n".join(lines), encoding="utf-8")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")

#!/usr/bin/env python3
# oleslope datasheet generator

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
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_SOURCES = {"model": "model", "logic": "RTL (Icarus)", "flow": "routed netlist (OpenROAD)"}
CELL_WORDS = {"switch": "switches", "rc": "RC"}
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class InputError(Exception):
    pass


def say(text):
    print(text, flush=True)


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{what}: '{text}' is not a number") from None


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


# Configuration

def read_config(path, depth=0):
    if not path.is_file():
        raise InputError(f"{path}: no such configuration")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    config = {"name": text.get("name", path.stem), "rows": [], "benches": {}, "corners": [],
              "cells": list(text.get("library", {}).get("cells", []))}

    # take the included files first, their rows are the specification's
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(ROOT / name if not Path(name).is_absolute() else Path(name), depth + 1)
        config["rows"] += inner["rows"]
        config["benches"].update(inner["benches"])
        config["corners"] += inner["corners"]
        config["cells"] = config["cells"] or inner["cells"]

    for row in text.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise InputError(f"{path}: a [[spec]] row has no name or figure")
        config["rows"].append(dict(row, origin="specification" if depth else "project"))
    for bench in text.get("bench", []):
        config["benches"][bench["name"]] = bench
    config["corners"] += text.get("corner", [])
    return config


# Run files

def read_table(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")

    def cells(line, line_number):
        if not (line.startswith("|") and line.endswith("|")):
            raise InputError(f"{path}:{line_number}: not a table line")
        found = [cell.strip() for cell in line[1:-1].split("|")]
        if len(found) != len(TABLE_COLUMNS):
            raise InputError(f"{path}:{line_number}: {len(found)} cells where the table has {len(TABLE_COLUMNS)}")
        return found

    if cells(lines[0], 1) != TABLE_COLUMNS:
        raise InputError(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    if not all(re.fullmatch(r"-+", cell) for cell in cells(lines[1], 2)):
        raise InputError(f"{path}:2: no rule under the header")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        row = dict(zip(TABLE_COLUMNS, cells(line, index)))
        if not row["Row"] or not row["Status"]:
            raise InputError(f"{path}:{index}: a row with no text or no status")
        for column in ("Worst", "Least", "Greatest"):
            if row[column]:
                number(row[column], f"{path}:{index}: {column}")
        if bool(row["Worst"]) != bool(row["Where"]):
            raise InputError(f"{path}:{index}: a worst figure without its place, or a place without a figure")
        rows.append(row)
    if not rows:
        raise InputError(f"{path}: the table has no rows")
    return rows


def read_values(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise InputError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise InputError(f"{path}:{index}: {len(line)} fields where the file has {len(VALUE_COLUMNS)}")
        entry = dict(zip(VALUE_COLUMNS, line))
        if not entry["row"] or not entry["where"]:
            raise InputError(f"{path}:{index}: a value with no row or no place")
        entry["value"] = number(entry["value"], f"{path}:{index}")
        values.append(entry)
    return values


def read_report(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if "verdict" not in report or "checks" not in report:
        raise InputError(f"{path}: no verdict or checks")
    return report


def read_bench_cells(folder):
    """Each cell that the bench's runs simulated, and whether every run had it extracted."""
    extracted = {}
    for deck in sorted(folder.glob("*/cells.spice")):
        text = deck.read_text(errors="replace")
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
        for name, note in re.findall(r"(?m)^\*\s+(\w+)(, extracted by [^\n]*)?$", text):
            if name.lower() in defined:
                extracted[name] = extracted.get(name, True) and bool(note)
    return extracted


def where_parts(where, corners):
    words = where.split()
    corner = words.pop(0) if words and words[0] in corners else ""
    points = []
    while words:
        word = words.pop(0)
        if word == "sample" and words:
            word = f"sample {words.pop(0)}"
        points.append(word.replace("=", " = "))
    return corner, ", ".join(points)


def near(first, second):
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second)) + 1e-30


def describe_source(figure, cells, netlists, config):
    bench = figure.split(".")[0]
    if bench == "model" and cells:
        blocks = describe_source("transistors", cells, netlists, config)
        if "agreement" in figure:
            return f"model against transistors ({blocks})"
        return f"model, with parameters from the {blocks}"
    if bench in FIGURE_SOURCES:
        return FIGURE_SOURCES[bench]
    if cells:
        order = [cell for cell in config["cells"] if cell in cells] + [cell for cell in cells if cell not in config["cells"]]
        shared = os.path.commonprefix(config["cells"] or list(cells))
        prefix = shared[:shared.rfind("_") + 1]

        def words(names):
            names = [CELL_WORDS.get(name.removeprefix(prefix), name.removeprefix(prefix)) for name in names]
            return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

        drawn = [cell for cell in order if cells[cell]]
        plain = [cell for cell in order if not cells[cell]]
        parts = ([f"extracted {words(drawn)}"] if drawn else []) + ([f"schematic {words(plain)}"] if plain else [])
        return ", ".join(parts)
    if netlists:
        return "extracted layout" if netlists <= {"configured", "layout"} else "schematic, at least in part"
    return ""


def open_reason(name, report, pending):
    if name in pending:
        return pending[name]
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    if name in items:
        return items[name].get("pending") or items[name].get("text", "")
    for note in report["checks"].get("spec", {}).get("notes", []):
        match = re.match(rf"(?:stretch row )?{re.escape(name)}\b[^:]*: (.*)", note)
        if match:
            return match[1]
    return ""


def read_pending(path, config_name):
    reasons = {}
    if path and path.is_file():
        for line in path.read_text().splitlines():
            match = re.match(rf"{re.escape(config_name)}:spec:(\w+)\s+(.*\S)", line)
            if match:
                reasons[match[1]] = match[2]
    return reasons


def load_run(config, folder, pending_file=None):
    """Every row of the configuration, with what the run in folder says about it."""
    spec = folder / "spec"
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    report = read_report(folder / "report.json")
    pending = read_pending(pending_file, config["name"])
    corners = [corner["name"] for corner in config["corners"]]

    # pair each table line with the first unused row of the same text
    free = list(config["rows"])
    rows = []
    for line in table:
        match = next((row for row in free if row.get("about", row["name"]) == line["Row"]), None)
        if match is None:
            raise InputError(f"{spec / 'table.md'}: no row of the configuration reads '{line['Row']}'")
        free.remove(match)
        rows.append(dict(match, table=line))
    if free:
        raise InputError(f"{spec / 'table.md'}: the run has no line for {', '.join(row['name'] for row in free)}; it is older than the configuration")

    # check each worst figure against the values
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)
    names = {row["name"] for row in rows}
    if stray := sorted(set(by_row) - names):
        raise InputError(f"{spec / 'values.csv'}: rows that the configuration does not have: {', '.join(stray)}")
    for row in rows:
        line, found = row["table"], by_row.get(row["name"], [])
        row["values"] = found
        if line["Worst"]:
            worst = number(line["Worst"], "worst")
            if not any(near(entry["value"], worst) and entry["where"] == line["Where"] for entry in found):
                raise InputError(f"{spec}: {row['name']} has the worst figure {line['Worst']} at {line['Where']} in table.md and not in values.csv")
            if any(entry["unit"] != line["Unit"] for entry in found):
                raise InputError(f"{spec}: {row['name']} has another unit in values.csv than in table.md")
            row["worst"] = worst
        elif found:
            raise InputError(f"{spec}: {row['name']} has values but no worst figure")

    # add the source and any open reason
    for row in rows:
        bench = row["figure"].split(".")[0]
        row["cells"] = read_bench_cells(spec / bench) if bench in config["benches"] else {}
        netlists = {entry["netlist"] for entry in row["values"]}
        if row["cells"] and netlists and all(row["cells"].values()) != (netlists <= {"configured", "layout"}):
            raise InputError(f"{spec / bench}: the cells of {row['name']} disagree with the netlist column of values.csv")
        row["source"] = describe_source(row["figure"], row["cells"], netlists, config)
        row["corner"], row["at"] = where_parts(row["table"]["Where"], corners)
        item = next((item for item in report["checks"].get("spec", {}).get("items", []) if item["name"] == row["name"]), {})
        row["open"] = bool(item.get("pending")) or row["name"] in pending
        row["reason"] = open_reason(row["name"], report, pending) if row["open"] or not row["values"] else ""
    return {"config": config, "folder": folder, "rows": rows, "values": values, "report": report}


def check_table(folder):
    config = read_config(folder / "config.toml")
    run = load_run(config, folder)
    say(f"read {folder}: verdict {run['report']['verdict']}")
    figures = {"rows": len(run["rows"]), "measured": sum("worst" in row for row in run["rows"]),
               "not_measured": sum("worst" not in row for row in run["rows"]), "values": len(run["values"])}
    for row in run["rows"]:
        if "worst" in row:
            figures[f"worst_{row['name']}"] = row["worst"]
        figures[f"extracted_{row['name']}"] = sum(row["cells"].values())
        figures[f"schematic_{row['name']}"] = len(row["cells"]) - sum(row["cells"].values())
        say(f"{row['name']}: {row['source'] or 'no source'}; {row['table']['Status']}{'; ' + row['reason'] if row['reason'] else ''}")
    for name, value in figures.items():
        say(f"{name} = {value:g}")


# Design facts from the RTL and the run's own decks

def read_rtl(path):
    text = path.read_text()
    ticks = {name: int(value) for name, value in re.findall(r"localparam\s+logic\s+\[\d+:0\]\s+(\w+)\s*=\s*\d+'d(\d+)", text)}
    width = re.search(r"output\s+logic\s+\[(\d+):0\]\s+code\b", text)
    wanted = ["RESET_LAST", "INTEG_LAST", "DEINT_LAST", "LAST_TICK"]
    if not width or any(name not in ticks for name in wanted):
        raise InputError(f"{path}: the frame's localparams or the code's width are missing")
    return dict(ticks, bits=int(width[1]) + 1)


def read_deck_params(folder, corner):
    """The last value of each .param in the first run deck that holds the references and the clock."""
    for deck in sorted(folder.glob(f"*/{corner}*/run.sp")) + sorted(folder.glob("*/*/run.sp")):
        text = deck.read_text(errors="replace")
        params = {}
        for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line):
                if (parsed := spice_number(value)) is not None:
                    params[name.lower()] = parsed
        clock = re.search(r"(?im)^vclk\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text)
        source = re.search(r"(?im)^rvin\s+\S+\s+\S+\s+(\S+)", text)
        if {"vcm", "vrefn", "tclk"} <= set(params) and clock and source:
            pulse = [spice_number(word) if not word.startswith("{") else None for word in clock[1].split()]
            if len(pulse) >= 6 and None not in pulse[3:6]:
                params["duty"] = (pulse[5] + (pulse[3] + pulse[4]) / 2) / params["tclk"]
                params["rvin"] = spice_number(source[1])
                params["deck"] = deck
                return params
    raise InputError(f"{folder}: no run deck sets vcm, vrefn, tclk, the clock and the input resistor")


# Plot data

def read_columns(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path}: too few lines")
    names = lines[0]
    columns = {name: [] for name in names}
    for index, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise InputError(f"{path}:{index}: {len(words)} columns where the header has {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{path}:{index}"))
    return columns


def rising_crossings(times, signal, level):
    found = []
    for index in range(1, len(times)):
        first, second = signal[index - 1] - level, signal[index] - level
        if first < 0 <= second:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * -first / (second - first))
    return found


def interpolate(times, signal, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    raise InputError(f"no sample at {when:g} s")


def falling_crossings(times, signal, level):
    return rising_crossings(times, [-value for value in signal], -level)


def crossing_data(folder):
    runs = {}
    for deck in sorted(folder.glob("spec/*/*ripple_mv_*/crossing.txt")):
        ripple = number(re.search(r"ripple_mv_([-0-9.]+)", deck.parent.name)[1], deck.parent.name)
        data = read_columns(deck)
        times = data["time"]
        difference = [out - inn for out, inn in zip(data["v(xadc.out)"], data["v(xadc.inn)"])]
        crossings = rising_crossings(times, difference, 0.0)
        high = max(data["v(clk)"])
        strobes = falling_crossings(times, data["v(clk)"], high / 2)
        if not crossings or not strobes:
            raise InputError(f"{deck}: no crossing of OUT over INN, or no strobe")
        after = next((strobe for strobe in strobes if strobe > crossings[0]), None)
        before = [strobe for strobe in strobes if strobe < crossings[0]]
        if after is None or not before:
            raise InputError(f"{deck}: the crossing has no strobe on both sides")
        runs[ripple] = dict(data, difference=difference, crossing=crossings[0], strobes=strobes,
                            after=after, before=before[-1], ripple_seen=max(data["v(vdd)"]) - min(data["v(vdd)"]),
                            margin_after=interpolate(times, difference, after), margin_before=interpolate(times, difference, before[-1]))
    if len(runs) < 2 or 0 not in runs:
        raise InputError(f"{folder}: the crossing needs a run without ripple and one with it")
    return runs


def loop_data(folder):
    data = read_columns(next(folder.glob("spec/*/tt/loop.txt"), folder / "loop.txt"))
    loops = {}
    for key, name in (("i", "integrate"), ("r", "reset")):
        gain, phase = data[f"t{key}db"], data[f"t{key}ph"]
        frequency = data["frequency"]
        downs = [index for index in range(1, len(gain)) if gain[index - 1] >= 0 > gain[index]]
        if not downs:
            raise InputError(f"{folder}: the {name} loop's gain never falls through 0 dB")
        index = downs[-1]
        share = gain[index - 1] / (gain[index - 1] - gain[index])
        unity = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
        margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
        loops[name] = {"gain": gain, "phase": phase, "unity": unity, "margin": margin}
    return data["frequency"], loops


def startup_data(folder):
    deck = next(folder.glob("spec/*/tt"), folder)
    data = read_columns(deck / "startup.txt")
    replica = next((name for name in data if name.startswith("@m")), None)
    if "v(vdd)" not in data or "i(vib)" not in data or replica is None:
        raise InputError(f"{deck}: startup.txt lacks VDD, the reference current or the start-up branch")
    reference = [1e6 * value for value in data["i(vib)"]]
    branch = [1e6 * abs(value) for value in data[replica]]
    ramp = None
    for line in re.findall(r"(?im)^\.param\s+(.*)$", (deck / "run.sp").read_text()):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
            if name.lower() == "ramp_s":
                ramp = spice_number(value)
    final = reference[-1]
    if ramp is None or final <= 0:
        raise InputError(f"{deck}: no ramp_s, or no reference current at the end")
    times = data["time"]
    half = rising_crossings(times, reference, final / 2)
    if not half:
        raise InputError(f"{deck}: the reference current never reaches half its final value")
    return {"time": times, "vdd": data["v(vdd)"], "reference": reference, "branch": branch, "ramp": ramp,
            "final": final, "half_time": half[0], "half_vdd": interpolate(times, data["v(vdd)"], half[0]),
            "branch_peak": max(branch), "branch_end": branch[-1]}


def read_linearity(path):
    """The per-code table that benches/linearity.tcl writes: code, transition, DNL and INL."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise InputError(f"{path}:{index}: not 'code transition_v dnl_lsb inl_lsb'")
        code = number(words[0], f"{path}:{index}")
        if code != int(code) or (rows and int(code) != rows[-1][0] + 1):
            raise InputError(f"{path}:{index}: code {words[0]} out of order")
        rows.append((int(code), *(number(word, f"{path}:{index}") for word in words[1:])))
    if len(rows) < 4:
        raise InputError(f"{path}: fewer than four transitions")
    return {"codes": [row[0] for row in rows], "transitions": [row[1] for row in rows],
            "dnl": [row[2] for row in rows[:-1]], "inl": [row[3] for row in rows]}


def check_linearity(path):
    result = read_linearity(path)
    say(f"read {path}: transitions {result['codes'][0]} to {result['codes'][-1]}")
    figures = {"transitions": len(result["codes"]), "inl_lsb": max(map(abs, result["inl"])),
               "dnl_lsb": max(map(abs, result["dnl"]))}
    for name, value in figures.items():
        say(f"{name} = {value:.6g}")


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    pyplot().close(figure)
    say(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_crossing(runs, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, layout="constrained")
    zero = runs[0]["crossing"]
    for ripple, run in sorted(runs.items()):
        times = [1e9 * (time - zero) for time in run["time"]]
        style = "-" if ripple == 0 else "--"
        label = "no ripple" if ripple == 0 else f"{ripple:g} mV ripple"
        top.plot(times, run["v(xadc.out)"], style, color="C0", label=f"OUT, {label}")
        top.plot(times, run["v(xadc.inn)"], style, color="C1", label=f"INN, {label}")
        bottom.plot(times, [1e3 * value for value in run["difference"]], style, color="C2" if ripple == 0 else "C3", label=label)
    for strobe in runs[0]["strobes"]:
        bottom.axvline(1e9 * (strobe - zero), color="0.8", linewidth=0.8, zorder=0)
    bottom.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=2)
    bottom.set_ylabel("OUT less INN (mV)")
    bottom.set_xlabel("time from the crossing without ripple (ns), strobes in grey")
    bottom.set_ylim(-4, 4)
    bottom.legend(fontsize=7)
    save(figure, path)


def plot_loop(frequency, loops, path):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, layout="constrained")
    for color, (name, loop) in zip(("C0", "C1"), loops.items()):
        gain.semilogx(frequency, loop["gain"], color=color, label=f"{name} loop")
        phase.semilogx(frequency, loop["phase"], color=color, label=f"{name} loop")
        phase.plot([loop["unity"]] * 2, [loop["margin"] - 180, -180], color=color, linewidth=2)
        phase.annotate(f"{loop['margin']:.1f} deg", (loop["unity"], loop["margin"] - 180), fontsize=8, color=color,
                       xytext=(6, 6 if name == "integrate" else -14), textcoords="offset points")
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_xlim(1e3, max(frequency))
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    save(figure, path)


def plot_startup(data, path):
    plt = pyplot()
    figure, left = plt.subplots(figsize=(8, 5), layout="constrained")
    times = [1e6 * time for time in data["time"]]
    left.plot(times, data["vdd"], color="C0", label="VDD")
    left.set_ylabel("VDD (V)")
    left.set_xlabel("time (us)")
    right = left.twinx()
    right.plot(times, data["reference"], color="C1", label="reference current (IBCMP)")
    right.plot(times, data["branch"], color="C2", label="start-up branch current")
    right.set_ylabel("current (uA)")
    lines = left.get_lines() + right.get_lines()
    left.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="center right")
    save(figure, path)


def plot_linearity(results, path):
    plt = pyplot()
    figure, (transfer, dnl, inl) = plt.subplots(3, 1, figsize=(8, 5), layout="constrained")
    for corner, result in results.items():
        codes = [result["codes"][0] - 1, *result["codes"]]
        levels = [result["transitions"][0] - (result["transitions"][1] - result["transitions"][0]), *result["transitions"]]
        transfer.step(levels, codes, where="post", label=corner, linewidth=0.8)
        dnl.plot(result["codes"][:-1], result["dnl"], label=corner, linewidth=0.8, antialiased=False)
        inl.plot(result["codes"], result["inl"], label=corner, linewidth=0.8, antialiased=False)
    transfer.set_xlabel("VIN (V)", fontsize=8)
    transfer.set_ylabel("code")
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code", fontsize=8)
    transfer.legend(fontsize=7)
    save(figure, path)


# reStructuredText

def literal(text):
    return f"``{text}``" if text else ""


def plain(text):
    text = re.sub(r"([*`|\\])", r"\\\1", str(text))
    return "\\" + text if re.fullmatch(r"[^\w\s\\]", text) else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return "\n".join(lines) + "\n"


def section(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n"


def figure_block(image, title, caption):
    return f".. figure:: {image}\n   :alt: {title}\n\n   {caption}\n"


def spec_table(rows):
    body = []
    for row in rows:
        status = row["table"]["Status"]
        if row["reason"]:
            status += f", open: {row['reason']}" if row["open"] else f": {row['reason']}"
        body.append([literal(row["name"]), plain(row.get("about", "")), plain(row["table"]["Limit"]), plain(row["table"]["Worst"]),
                     plain(row["table"]["Unit"]), literal(row["corner"]), plain(row["at"]), plain(status), plain(row["source"])])
    return list_table(["Row", "Measures", "Limit", "Worst", "Unit", "Corner", "At", "Status", "Source"], body,
                      [12, 30, 8, 7, 5, 6, 10, 12, 10])


def describe_run(run):
    return f"``{os.path.relpath(run['folder'], ROOT)}`` (verdict {run['report']['verdict']})"


def layout_checks(run):
    rows = []
    for name in ("drc", "lvs", "pex"):
        check = run["report"]["checks"].get(name)
        if check:
            items = "; ".join(f"{item['name']}: {item['text']}" for item in check["items"])
            rows.append([name, check["status"], plain(items)])
    figures = run["report"].get("figures", {})
    area = next((value for name, value in figures.items() if name.endswith(".area_um2")), None)
    wiring = next((value for name, value in figures.items() if name.endswith(".wiring_fF")), None)
    return rows, area, wiring


def render(runs, facts, plots):
    main, others = runs[0], runs[1:]
    rtl, deck = facts["rtl"], facts["deck"]
    codes = 2 ** rtl["bits"]
    span = deck["vcm"] - deck["vrefn"]
    lsb_mv = 1e3 * span / codes
    frame = rtl["LAST_TICK"] + 1
    clock_mhz = 1e-6 / deck["tclk"]
    rate_ks = 1e-3 / (frame * deck["tclk"])
    strobes = rtl["DEINT_LAST"] - rtl["INTEG_LAST"]
    vdd = [corner["vdd"] for corner in main["config"]["corners"]]
    temp = [corner["temp"] for corner in main["config"]["corners"]]
    files = ", ".join(describe_run(run) for run in runs)
    text = []

    text.append(section("oleslope datasheet", "="))
    origin = f" ({facts['origin']})" if facts.get("origin") else ""
    text.append(f"This file was generated by ``doc/datasheet.py`` from the sign-off runs {files}{origin}, that is from their "
                f"``spec/table.md``, ``spec/values.csv``, ``report.json`` and each bench's ``cells.spice``, and from the "
                f"plot simulations under ``{os.path.relpath(plots['folder'], ROOT)}``. Edit the script, not this file.\n")

    text.append(f"oleslope is an {rtl['bits']}-bit dual-slope ADC macro for the SKY130 process. It converts slow sensor "
                f"and battery voltages at {rate_ks:.3f} kS/s from a {clock_mhz:g} MHz clock, on one supply of "
                f"{min(vdd):g} to {max(vdd):g} V that it shares with your microcontroller's logic, from {min(temp):g} to "
                f"{max(temp):g} C. One resistor and one capacitor carry both slopes and one clock times both, so the code "
                f"depends on none of the three. The comparator's reference input is the integrator's summing node INN, "
                f"so a supply edge that reaches OUT also reaches INN through the integrating capacitor and stays common mode "
                f"at the comparator. The code is::\n\n"
                f"    code = round({codes} (VIN - VCM) / (VCM - VREFN)),  clamped to 0..{codes - 1}\n\n"
                f"With VCM = {deck['vcm']:g} V and VREFN = {deck['vrefn']:g} V, as the testbenches apply them, 1 LSB is "
                f"{lsb_mv:.3f} mV at the input.\n")

    text.append(section("Ports"))
    text.append(list_table(["Port", "Direction", "Description"], [
        ["VDD, VSS", "supply", f"{min(vdd):g} to {max(vdd):g} V, shared with the logic"],
        ["VIN", "in", f"VCM to VCM + {span:g} V. The source resistance adds to the integrating resistor during "
                      f"INTEGRATE only, so keep it below 5 kOhm (0.2 LSB of gain error at code 192) and buffer a source "
                      f"above that. The testbenches drive it through {deck['rvin'] / 1e3:g} kOhm."],
        ["VCM", "in", f"{deck['vcm']:g} V common-mode reference"],
        ["VREFN", "in", f"{deck['vrefn']:g} V reference, sinks the de-integration current"],
        ["clk", "in", f"{clock_mhz:g} MHz, {100 * deck['duty']:.0f}% duty"],
        ["rst_n", "in", "asynchronous reset, active low"],
        ["en", "in", "high to convert continuously"],
        ["chop", "in", "high for chop mode, latched at clock 0 of each frame"],
        [f"code[{rtl['bits'] - 1}:0]", "out", "result of the last frame"],
        ["valid", "out", "one-clock pulse when a new code is written"],
        ["ovf, udf", "out", "over-range and under-range flags of the last code"],
        ["paired", "out", "high with a chop-mode code that combines two frames, low with a frame's own code"],
    ], [12, 10, 60]))

    text.append(section("Conversion frame"))
    text.append(f"Every frame lasts {frame} clocks ({1e6 * frame * deck['tclk']:g} us) whatever the code. The logic changes "
                f"on the rising clock edge, and the comparator decides on the falling edge and holds its decision until the "
                f"next falling edge, so the sequencer samples a settled CMP half a period later. The count is the number of "
                f"DEINTEGRATE strobes that still find OUT below INN.\n")
    text.append(list_table(["Frame clocks", "Phase", "Switches closed", "What happens"], [
        [f"0 to {rtl['RESET_LAST']}", "RESET", "S_rst1, S_rst2", "C_int is shorted and OUT settles to INN."],
        [f"{rtl['RESET_LAST'] + 1} to {rtl['INTEG_LAST']}", "INTEGRATE", "S_in, S_mid",
         f"OUT ramps down from VCM on VIN for {rtl['INTEG_LAST'] - rtl['RESET_LAST']} clocks."],
        [f"{rtl['INTEG_LAST'] + 1} to {rtl['DEINT_LAST']} at most", "DEINTEGRATE", "S_ref, S_mid",
         "OUT ramps back up on VREFN until the first strobe that finds OUT above INN."],
        [f"after the trip, to {rtl['LAST_TICK']}", "HOLD", "S_mid", "The count is held."],
    ], [16, 14, 16, 50]))

    text.append(section("Modes"))
    text.append(f"While ``en`` is high the converter runs frame after frame. The code register, ``ovf`` and ``udf`` are "
                f"written at clock 0 of the next frame, together with a one-clock ``valid`` pulse, so read the code on "
                f"``valid``. A low ``en`` is sampled on the rising edge and returns the sequencer to RESET at once, and the "
                f"last code is kept. A low ``rst_n`` resets the sequencer at once and clears the code and the flags.\n\n"
                f"If all {strobes} strobes of DEINTEGRATE find OUT below INN, VIN lies above full scale, the code is "
                f"{codes - 1} and ``ovf`` is set. If the comparator has already tripped at the last strobe of INTEGRATE, VIN "
                f"lies below VCM, DEINTEGRATE is skipped, the code is 0 and ``udf`` is set. Either flag applies to that "
                f"frame alone.\n\n"
                f"With ``chop`` high the OTA's chopper flips at the start of clock 1 of every frame, while C_int is "
                f"shorted, so consecutive frames convert with opposite signs of the OTA's input offset. Each code then "
                f"combines the count of its frame with the count of the frame before as N_low + (N_high - N_low) / 2, the "
                f"division truncated toward zero, where N_low is the count with PHI_CHOP low, and ``paired`` is high. The "
                f"first code after ``rst_n``, after ``en`` rises or after ``chop`` changes is its frame's own, with "
                f"``paired`` low. When one frame of a pair is out of range, the other frame's count is moved by half the "
                f"difference of the last pair with neither out of range, and the result is clamped and flagged. Until "
                f"such a pair has been seen since the restart, the code is that frame's own count with ``paired`` low, so "
                f"near either end of the range the code keeps one frame's offset and can fall as VIN rises. The rate "
                f"stays one code a frame, and a step of VIN settles in two codes.\n")

    text.append(section("Results"))
    text.append("``signoff`` judges every row at each corner that the row names, and the tables below give the worst "
                "figure, the corner and operating point where it was found, and the row's status in that run. A "
                "status of \"met on the schematic\" means that the bench simulated at least one block from its schematic. "
                "The Source column says what was simulated: \"extracted\" names blocks whose drawn layout was extracted by "
                "Magic, \"schematic\" names blocks simulated from their SPICE schematic, \"model\" is the real-number "
                "model, and \"RTL (Icarus)\" and \"routed netlist (OpenROAD)\" are the sequencer's logic and layout flow. "
                "The corners are:\n")
    corner_rows = [[literal(corner["name"]), corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    corner.get("res", "typical")] for corner in main["config"]["corners"]]
    text.append(list_table(["Corner", "Process", "VDD", "Temperature", "Passives"], corner_rows))

    text.append(section("Specification rows", "~"))
    text.append(spec_table([row for row in main["rows"] if row["origin"] == "specification"]))
    for run in others:
        text.append(section(f"Drawn {run['config']['name'].removeprefix(main['config']['name'] + '_')}", "~"))
        rows, area, wiring = layout_checks(run)
        sentence = f"The run {describe_run(run)} judges the drawn block alone."
        if area is not None:
            sentence += f" It measures {area:.1f} um2"
            sentence += f", with {wiring:.1f} fF of extracted wiring capacitance." if wiring is not None else "."
        text.append(sentence + "\n")
        if rows:
            text.append(list_table(["Check", "Status", "Result"], rows, [8, 8, 60]))
        text.append(spec_table(run["rows"]))
        if facts.get("layout"):
            text.append(figure_block(facts["layout"], "Core layout", "The drawn core, from ``make layout-plot``."))

    project = [row for row in main["rows"] if row["origin"] == "project"]
    if project:
        text.append(section("Project rows", "~"))
        text.append("These rows are the project's own, added on top of the specification.\n")
        text.append(spec_table(project))

    text.append(section("Waveforms"))
    text.append("These waveforms come from the decks of ``sweeps/plots.toml``, which ``make datasheet`` runs at the typical "
                "corner with the sign-off configuration's own netlists. Every figure quoted below is read from their data.\n")
    for title, image, caption in plots["figures"]:
        text.append(section(title, "~"))
        text.append(figure_block(image, title, caption))
    for note in plots["missing"]:
        text.append(note + "\n")
    return "\n".join(text)


# Datasheet plots

def make_plots(folder, linearity_folder, corners, out, source):
    figures, missing = [], []

    # crossing
    runs = crossing_data(folder / "plot_crossing")
    rippled = max(runs)
    plot_crossing(runs, out / "datasheet_crossing.png")
    clean, noisy = runs[0], runs[rippled]
    figures.append(("Mid-scale crossing", "datasheet_crossing.png",
                    f"OUT and INN around the mid-scale crossing at tt, without ripple and with a {1e3 * noisy['ripple_seen']:.0f} mV "
                    f"square ripple on VDD ({source['plot_crossing']}). The ripple moves OUT and INN together. At the last strobe "
                    f"before the crossing, OUT less INN is {1e3 * clean['margin_before']:.3f} mV without the ripple and "
                    f"{1e3 * noisy['margin_before']:.3f} mV with it, and at the first strobe after it "
                    f"{1e3 * clean['margin_after']:.3f} mV and {1e3 * noisy['margin_after']:.3f} mV. The crossing moves by "
                    f"{1e9 * (noisy['crossing'] - clean['crossing']):.1f} ns."))

    # loop gain
    frequency, loops = loop_data(folder / "plot_loop")
    plot_loop(frequency, loops, out / "datasheet_loop.png")
    figures.append(("Integrator loops", "datasheet_loop.png",
                    "Loop gain and phase of the integrate and reset loops at tt from 1 kHz up, from the OTA testbench's own fixture "
                    f"({source['plot_loop']}). " + " ".join(
                        f"The {name} loop crosses unity gain at {loop['unity'] / 1e6:.2f} MHz with {loop['margin']:.1f} deg of phase margin."
                        for name, loop in loops.items())))

    # start-up
    start = startup_data(folder / "plot_startup")
    plot_startup(start, out / "datasheet_startup.png")
    figures.append(("Reference start-up", "datasheet_startup.png",
                    f"VDD, the reference current into the comparator's bias input (IBCMP) and the start-up branch current "
                    f"for a supply ramp of {1e6 * start['ramp']:g} us at tt ({source['plot_startup']}). The reference current "
                    f"reaches half of its final {start['final']:.2f} uA at {1e6 * start['half_time']:.1f} us, with VDD at "
                    f"{start['half_vdd']:.2f} V. The start-up branch peaks at {start['branch_peak']:.2f} uA and carries "
                    f"{start['branch_end']:.2g} uA at the end."))

    # linearity from the model's transfer files
    results = {}
    for corner in corners:
        path = linearity_folder / corner / "linearity.txt"
        if path.is_file():
            results[corner] = read_linearity(path)
            sweep = path.with_name("transfer.txt")
            if sweep.is_file():
                codes = results[corner]["codes"][-1] - results[corner]["codes"][0] + 2
                results[corner]["steps"] = round(len(sweep.read_text().split("\n")) / codes)
        else:
            say(f"no {path}, so the linearity plot leaves {corner} out")
    if results:
        plot_linearity(results, out / "datasheet_linearity.png")
        summary = " ".join(f"At {corner} the INL is {max(map(abs, result['inl'])):.3f} LSB and the DNL "
                           f"{max(map(abs, result['dnl'])):.3f} LSB, end-point fit"
                           + (f", with {result['steps']} VIN steps a code, so each transition is found to "
                              f"1/{result['steps']} LSB." if "steps" in result else ".")
                           for corner, result in results.items())
        absent = [corner for corner in corners if corner not in results]
        if absent:
            summary += f" The model's data for {', '.join(absent)} were not found."
        figures.append(("Transfer curve and linearity", "datasheet_linearity.png",
                        f"Transfer curve, DNL and INL of the real-number model from ``make linearity``. {summary}"))
    else:
        missing.append(f"The transfer curve of the real-number model is not shown, because no "
                       f"``{os.path.relpath(linearity_folder, ROOT)}/CORNER/linearity.txt`` was found.")
        say("no linearity data, so the datasheet has no transfer plot")
    return {"folder": folder, "figures": figures, "missing": missing}


# Main

def main():
    parser = argparse.ArgumentParser(description="Write the oleslope datasheet from the sign-off runs.")
    parser.add_argument("--config", action="append", help="configuration, once for each run (default: oleslope and oleslope_core)")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds each configuration's run folder")
    parser.add_argument("--plots", default="build/plots", help="folder of the plot simulations")
    parser.add_argument("--linearity", default="build/linearity", help="folder of the model's linearity tables (make linearity)")
    parser.add_argument("--out", default="doc/datasheet.rst", help="datasheet, with its PNGs beside it")
    parser.add_argument("--origin", default="", help="words that name where the runs were made, for the header")
    parser.add_argument("--check-table", metavar="FOLDER", help="read FOLDER's config.toml and run files, print what was read")
    parser.add_argument("--check-linearity", metavar="FILE", help="read one linearity table, print its worst INL and DNL")
    arguments = parser.parse_args()

    try:
        if arguments.check_table:
            check_table(Path(arguments.check_table))
            return 0
        if arguments.check_linearity:
            check_linearity(Path(arguments.check_linearity))
            return 0

        # read the runs
        runs = []
        for name in arguments.config or ["signoff/oleslope.toml", "signoff/oleslope_core.toml"]:
            config = read_config(ROOT / name)
            folder = ROOT / arguments.runs / config["name"]
            say(f"reading {os.path.relpath(folder, ROOT)} with {name}")
            if not (folder / "spec").is_dir():
                raise InputError(f"{folder}: no sign-off run, so run `make test` first")
            run = load_run(config, folder, ROOT / "signoff/pending")
            say(f"  {len(run['rows'])} rows, {sum('worst' in row for row in run['rows'])} measured, verdict {run['report']['verdict']}")
            runs.append(run)

        # read the design facts
        facts = {"rtl": read_rtl(ROOT / "rtl/oleslope_seq.sv"), "deck": read_deck_params(runs[0]["folder"] / "spec", runs[0]["config"]["corners"][0]["name"]),
                 "origin": arguments.origin}
        say(f"took the references and clock from {os.path.relpath(facts['deck']['deck'], ROOT)}")
        out = ROOT / arguments.out
        out.parent.mkdir(parents=True, exist_ok=True)
        layout = ROOT / "doc/oleslope_core.png"
        if layout.is_file():
            facts["layout"] = os.path.relpath(layout, out.parent)

        # plot what the plot simulations wrote
        plots_folder = ROOT / arguments.plots
        plots_config = read_config(ROOT / "sweeps/plots.toml")
        source = {}
        for bench in ("plot_crossing", "plot_loop", "plot_startup"):
            source[bench] = describe_source(bench, read_bench_cells(plots_folder / bench / "spec" / bench), set(), plots_config)
        plots = make_plots(plots_folder, ROOT / arguments.linearity, [corner["name"] for corner in runs[0]["config"]["corners"]], out.parent, source)

        out.write_text(render(runs, facts, plots))
        say(f"wrote {os.path.relpath(out, ROOT)}")
        return 0
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

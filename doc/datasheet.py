# holdpll datasheet generator

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ff_cold"]
CONFIGS = ["holdpll", "vco"]

# Source of each row's figure
# signoff labels every holdpll row "schematic" because only some of its cells are drawn, so the source is
# set here from what each bench simulates. The vco, duty and loop benches hold the drawn oscillator.
SOURCES = {
    "holdpll": {
        "extracted": [
            "range_low", "range_high", "band_overlap", "search_reach_slow", "search_reach_fast", "kvco_lock",
            "cross_slow_cold_range_low", "cross_slow_cold_range_high", "cross_slow_cold_overlap",
            "cross_slow_cold_reach_slow", "cross_slow_cold_reach_fast", "cross_slow_cold_kvco",
            "cross_fast_hot_range_low", "cross_fast_hot_range_high", "cross_fast_hot_overlap",
            "cross_fast_hot_reach_slow", "cross_fast_hot_reach_fast", "cross_fast_hot_kvco",
            "search_kept", "search_kept_n6", "cross_slow_cold_search", "cross_slow_cold_search_n6",
            "duty_cycle",
            "lock_typical", "lock_corners", "power", "ref_spur", "static_phase_error", "model_agreement",
            "relock_transistor", "holdover", "supply_step", "output_skew",
            "ring_first_edge", "ring_start_antiphase", "cross_slow_cold_first_edge", "cross_slow_cold_start_antiphase",
            "cross_fast_hot_first_edge", "cross_fast_hot_start_antiphase",
            "vreg_regulation", "vreg_dropout", "vreg_startup", "vreg_noise", "vreg_power", "vreg_stable",
            "vreg_line", "vreg_trim_step", "vreg_trim_span", "vreg_trim_monotonic", "cross_slow_cold_vreg_top_code",
            "standby_power",
        ],
        "model": ["loop_bandwidth", "phase_margin", "jitter", "jitter_stretch", "relock", "relock_ss_hot",
                  "hold_supply", "hold_temperature", "jitter_regulator", "cross_slow_cold_loop_bandwidth",
                  "cross_slow_cold_phase_margin", "cross_slow_cold_jitter"],
        "schematic": [
            "pump_code_error", "pump_monotonic", "pump_mismatch", "pump_enable", "pump_enable_ibp",
            "pump_enable_ibn", "pump_taps", "pump_leakage",
            "fastpath_trip", "fastpath_move", "fastpath_no_false_trip", "fastpath_held", "fastpath_release",
            "vwin_offset", "vwin_offset_no_mismatch", "vwin_load", "vwin_power",
        ],
        "RTL": ["logic_bench", "reset_unknowns"],
        "flow": ["setup_slack", "hold_slack", "route_violations"],
    },
    "vco": {
        "extracted": ["vco_top"],
    },
}

# Where a bench takes a row's figure, where the row's words leave it open
MEASURED_AT = {
    "holdpll": {"duty_cycle": "at the clkbuf_16 output with 200 fF on it"},
}

# Top-level ports of the analog subcircuit
ANALOG_PORTS = {
    "ref": ("input", "100 MHz reference, also ref_clk of holdpll_ctrl"),
    "bias_en": ("input", "Starts the bias"),
    "vco_en": ("input", "Runs the oscillator. Low stops it with outp low"),
    "cp_en": ("input", "Enables the pump. Low tristates it"),
    "pfd_rst": ("input", "Holds the phase detector in reset"),
    "lock": ("input", "Lock flag from the logic, arms the phase detector's fast path"),
    "div_rst": ("input", "Resets div2 and div34"),
    "pre": ("input", "Ties vctrl to a ladder tap through the pump's preset switch"),
    "pre_sel": ("input", "Preset tap, 0 vmid (17/36 of vdd), 1 low (15/36), 2 high (19/36), 3 bottom (13/36), "
                         "4 top (21/36), 5 to 7 vmid"),
    "icp": ("input", "Pump current code"),
    "ratio": ("input", "Feedback ratio, high divides by 8 and low by 6"),
    "band": ("input", "Oscillator band, band 15 is the fastest"),
    "trim": ("input", "Ring rail trim code, a higher code a higher rail and a faster ring"),
    "trim_fast": ("input", "Bypasses the low-pass of the rail's reference while the fine search runs"),
    "clk_out": ("output", "0.6 or 0.8 GHz clock into the link's clkbuf_16; the duty after the link's clkbuf_16 "
                          "depends on what it drives"),
    "fb": ("output", "100 MHz feedback from div34"),
    "slip": ("output", "High for a reference cycle whose phase error leaves the lock window"),
    "hold": ("output", "High once an UP or DN pulse of over about 2 ns in lock has tristated the pump, until lock falls"),
    "above": ("output", "High while vctrl is over the ladder's 18/36 tap, decided on the reference's falling edge"),
    "below": ("output", "High while vctrl is under the ladder's 16/36 tap, decided on the reference's falling edge"),
    "vdd": ("supply", "1.8 V"),
    "vss": ("ground", ""),
}

# Ports of the control logic
LOGIC_PORTS = {
    "ref_clk": "100 MHz reference, the logic's only clock",
    "rst_n": "Asynchronous reset, active low, released on the reference",
    "fb": "Feedback from the analog top level",
    "slip": "Slip flag from the phase detector, sampled on the falling reference edge",
    "hold": "Fast-path trip from the phase detector, synchronised to the reference",
    "above": "Window comparator: vctrl over 18/36 of vdd, sampled on the rising reference edge",
    "below": "Window comparator: vctrl under 16/36 of vdd, sampled on the rising reference edge",
    "psel": "APB select",
    "penable": "APB enable",
    "pwrite": "APB write",
    "paddr": "APB address",
    "pwdata": "APB write data",
    "prdata": "APB read data, 0 while psel is low",
    "pready": "APB ready, always high",
    "bias_en": "To the analog top level",
    "vco_en": "To the analog top level",
    "cp_en": "To the analog top level",
    "pfd_rst": "To the analog top level",
    "div_rst": "To the analog top level",
    "pre": "To the analog top level",
    "pre_sel": "To the analog top level",
    "band": "To the analog top level",
    "icp": "To the analog top level",
    "ratio": "To the analog top level",
    "lock": "Loop locked, cleared at once by the feedback-domain watchdog when the reference stops",
    "cal_fail": "Band search failed, kept until enable is cleared",
    "trim": "To the analog top level, the search code 128 through the band search",
    "trim_fast": "To the analog top level, high through the band search's settle and the fine search",
}

PLOT_TITLES = [
    (r"vco_tuning_(\w+)", "Tuning curves at {0}"),
    (r"lock_(\w+)", "Lock transient at {0}"),
    (r"phase_noise_(\w+)", "Phase noise by source at {0}"),
    (r"standby_exit_(\w+)", "Standby exit and reference stop at {0}, N = 8"),
    (r"vco_layout", "Oscillator layout"),
]

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


def source_of(config, row):
    for source, rows in SOURCES.get(config, {}).items():
        if row in rows:
            return source
    fail(f"row {row} of configuration {config} has no source in SOURCES of doc/datasheet.py")


# Run output

def read_text(path):
    if not path.is_file():
        fail(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        fail(f"{path} is empty")
    return text


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    lines = [line.rstrip() for line in read_text(path).splitlines()]
    if table_cells(lines[0]) != TABLE_HEADER:
        fail(f"{path}:1: header is not the signoff table's ({' | '.join(TABLE_HEADER)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            fail(f"{path}:{number}: cannot parse table line: {line}")
        if set("".join(cells)) <= set("-:"):
            continue
        rows.append(dict(zip(TABLE_HEADER, cells), line=number))
    if not rows:
        fail(f"{path} holds no rows")
    return rows


def parse_where(text):
    tokens = text.split()
    if not tokens or tokens[0] not in CORNERS:
        return None
    corner, extras, sample = tokens[0], [], None
    position = 1
    while position < len(tokens):
        token = tokens[position]
        if token == "sample" and position + 1 < len(tokens) and tokens[position + 1].isdigit():
            sample = int(tokens[position + 1])
            position += 2
        elif re.fullmatch(r"\w+=[-+\w.]+", token):
            extras.append(token)
            position += 1
        else:
            return None
    return corner, " ".join(extras), sample


def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    if next(reader) != VALUES_HEADER:
        fail(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not re.fullmatch(r"\w+", fields[0]):
            fail(f"{path}:{number}: cannot parse line: {','.join(fields)}")
        row, where, value, unit, netlist = fields
        try:
            float(value)
        except ValueError:
            fail(f"{path}:{number}: value {value!r} is not a number")
        place = parse_where(where)
        if place is None:
            fail(f"{path}:{number}: cannot place where {where!r} under a corner of {', '.join(CORNERS)}")
        values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist,
                       "place": place})
    if not values:
        fail(f"{path} holds no values")
    return values


def read_report(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path}: cannot parse: {error}")


# Configuration and pending list

def load_config(signoff_dir, config):
    path = signoff_dir / f"{config}.toml"
    if not path.is_file():
        fail(f"{path} is missing, so the rows of {config} cannot be named")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    specs = list(data.get("spec", []))
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    for name in reversed(included):
        with open(signoff_dir.parent / name, "rb") as handle:
            specs = list(tomllib.load(handle).get("spec", [])) + specs
    return specs


def read_pending(path):
    pending = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                pending[key] = reason.strip()
    return pending


# Rows table

def limit_text(text):
    low = re.search(r"at least (\S+?)(,|$)", text)
    high = re.search(r"at most (\S+?)(,|$)", text)
    if not (low or high):
        fail(f"cannot read the limit {text!r}")
    if low and high:
        return f"{low.group(1)} to {high.group(1)}"
    return f"≥ {low.group(1)}" if low else f"≤ {high.group(1)}"


def status_text(text):
    if not text:
        fail("a row of the table has no status")
    return re.sub(r" on the (schematic|layout|extracted netlist)", "", text)


def corner_cell(entries):
    plain = [entry for entry in entries if entry["place"][2] is None]
    sampled = [entry for entry in entries if entry["place"][2] is not None]
    parts = []
    for extras in dict.fromkeys(entry["place"][1] for entry in plain):
        text = ", ".join(entry["value"] for entry in plain if entry["place"][1] == extras)
        parts.append(f"{text} ({extras})" if extras else text)
    if sampled:
        numbers = [float(entry["value"]) for entry in sampled]
        count = len({entry["place"][2] for entry in sampled})
        parts.append(f"{min(numbers):g} to {max(numbers):g}, {count} samples")
    return "; ".join(parts)


def build_rows(config, table, values, specs):
    abouts = [spec.get("about", spec["name"]) for spec in specs]
    repeated = {about for about in abouts if abouts.count(about) > 1}
    if repeated:
        fail(f"signoff/{config}.toml gives two rows the same words: {', '.join(sorted(repeated))}")
    names = dict(zip(abouts, (spec["name"] for spec in specs)))
    names.update({spec["name"]: spec["name"] for spec in specs})
    rows = []
    for line in table:
        name = names.get(line["Row"])
        if name is None:
            fail(f"{config} spec/table.md:{line['line']}: row {line['Row']!r} is not a row of signoff/{config}.toml")
        entries = [entry for entry in values if entry["row"] == name]
        measured_at = MEASURED_AT.get(config, {}).get(name)
        status = status_text(line["Status"])
        if status == "not measured" and entries:
            fail(f"{config}: row {name} is not measured in table.md but has values in values.csv")
        if status != "not measured" and not entries:
            fail(f"{config}: row {name} is {status!r} in table.md but has no value in values.csv")
        rows.append({
            "config": config,
            "name": name,
            "about": f"{line['Row']}, {measured_at}" if measured_at else line["Row"],
            "limit": limit_text(line["Limit"]),
            "unit": line["Unit"] or (entries[0]["unit"] if entries else ""),
            "source": source_of(config, name),
            "status": status,
            "entries": entries,
            "cells": {corner: corner_cell([e for e in entries if e["place"][0] == corner]) for corner in CORNERS},
        })
    known = {row["name"] for row in rows}
    for entry in values:
        if entry["row"] not in known:
            fail(f"{config}: row {entry['row']} of values.csv is not in table.md")

        # Check that a row signoff ran on a layout is labelled extracted
        if entry["netlist"] == "layout" and source_of(config, entry["row"]) != "extracted":
            fail(f"{config}: row {entry['row']} ran on the layout but SOURCES calls it "
                 f"{source_of(config, entry['row'])}")
    return rows


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def rows_section(rows, pending):
    lines = [
        [f"{row['about']} (`{row['name']}`)", row["limit"], *(row["cells"][c] or "" for c in CORNERS),
         row["unit"], row["source"], row["status"]]
        for row in rows
    ]
    text = [
        "## Rows",
        "",
        "Each value is placed under the corner it was run at. A crossing or a row run at another temperature or "
        "supply shows the changed conditions beside its value, as signoff names them. Two values in a cell are "
        "the bench's two printed values at that corner, such as N = 6 and N = 8, in the order printed. Status "
        "is the signoff table's, and the source says what the bench simulates.",
        "",
        markdown_table(["Row", "Limit", *CORNERS, "Unit", "Source", "Status"], lines),
    ]
    sampled = [row for row in rows if any(e["place"][2] is not None for e in row["entries"])]
    for row in sampled:
        samples = sorted({e["place"][2] for e in row["entries"] if e["place"][2] is not None})
        sample_lines = []
        for sample in samples:
            cells = []
            for corner in CORNERS:
                chosen = [e for e in row["entries"] if e["place"][0] == corner and e["place"][2] == sample]
                cells.append(", ".join(e["value"] + (f" ({e['place'][1]})" if e["place"][1] else "")
                                       for e in chosen))
            sample_lines.append([str(sample), *cells])
        text += [
            "",
            f"### {row['about']} (`{row['name']}`), each sample",
            "",
            f"Values in {row['unit'] or 'the bench unit'}, {row['source']}, in the order the bench printed them.",
            "",
            markdown_table(["Sample", *CORNERS], sample_lines),
        ]
    missing = [row for row in rows if row["status"] == "not measured"]
    if missing:
        reasons = []
        for row in missing:
            reason = pending.get(f"{row['config']}:spec:{row['name']}", "not named in signoff/pending")
            reasons.append([f"`{row['name']}`", row["source"], reason])
        text += [
            "",
            "### Rows not measured in this run",
            "",
            markdown_table(["Row", "Source", "Reason (signoff/pending)"], reasons),
        ]
    return "\n".join(text)


# Area and power

def area_section(run, reports, rows, specs_by_config, pending):
    vco_area = reports.get("vco", {}).get("figures", {}).get("vco.area_um2")
    vco_text = f"{vco_area:,.0f} µm²" if vco_area is not None else "not measured in this run"

    # Gather the logic's area from the flow's figures, rows and printed lines
    def is_area(name):
        return name.startswith("flow.") and "area" in name and name.endswith("_um2")

    flow_areas = {name: str(value) for report in reports.values()
                  for name, value in report.get("figures", {}).items() if is_area(name)}
    for row in rows:
        figure = next((s.get("figure", "") for s in specs_by_config[row["config"]] if s["name"] == row["name"]), "")
        if is_area(figure) and row["entries"]:
            flow_areas[figure] = row["entries"][0]["value"]
    for log in sorted((run / "holdpll" / "spec" / "flow").glob("*/command.log")):
        for name, value in re.findall(r"^(\w*area\w*_um2) = (\S+)$", log.read_text(), flags=re.MULTILINE):
            flow_areas.setdefault(f"flow.{name}", value)

    if flow_areas:
        logic_text = ", ".join(f"{value} µm² (`{name}`)" for name, value in flow_areas.items())
    else:
        logic_text = "not measured in this run"
        if "flow" in pending:
            logic_text += f" ({pending['flow']})"
    lines = [
        ["Oscillator, drawn (`vco.area_um2`)", vco_text, "drawn layout, vco configuration"],
        ["Control logic, standard cells (`flow.*`)", logic_text, "flow"],
    ]
    return "\n".join(["## Area", "", markdown_table(["Block", "Area", "Source"], lines)])


def printed_figure(path, name):
    if not path.is_file():
        return None
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), flags=re.MULTILINE)
    if len(found) > 1:
        fail(f"{path} prints {name} {len(found)} times")
    return found[0] if found else None


def power_section(run, rows, specs_by_config):
    power = next((row for row in rows if row["config"] == "holdpll" and row["name"] == "power"), None)
    if power is None:
        return "## Power\n\nThe power row is not in this run."
    figure = next(s["figure"] for s in specs_by_config["holdpll"] if s["name"] == "power")
    bench, name = figure.split(".", 1)
    cells = []
    for corner in CORNERS:
        entry = next((e for e in power["entries"] if e["place"][0] == corner and not e["place"][1]), None)
        value = entry["value"] if entry else printed_figure(run / "holdpll" / "spec" / bench / corner /
                                                           "command.log", name)
        cells.append(value if value is not None else "not in this run")
    text = [
        "## Power",
        "",
        f"Supply power of the IP at 0.8 GHz in lock, from the {bench} bench ({power['source']}). The row judges "
        f"tt only, and the other corners are the bench's printed `{name}` in the same run.",
        "",
        markdown_table(["Figure", *CORNERS, "Unit", "Limit"],
                       [["Power", *cells, power["unit"], power["limit"] + " at tt"]]),
    ]
    return "\n".join(text)


# Project sources

def product_paragraph():
    lines = (ROOT / "README.md").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() and not line.startswith("#"))
    paragraph = []
    for line in lines[start:]:
        if not line.strip():
            break
        paragraph.append(line.strip())
    return " ".join(paragraph)


def group_ports(names):
    groups = []
    for name in names:
        match = re.fullmatch(r"(\D+?)(\d+)", name)
        base = match.group(1) if match else name
        if match and groups and groups[-1][0] == base:
            groups[-1][1].append(int(match.group(2)))
        else:
            groups.append((base, [int(match.group(2))] if match else []))
    return groups


def analog_ports():
    text = (ROOT / "spice" / "holdpll.sp").read_text()
    match = re.search(r"^\.subckt holdpll((?:.*\n\+.*)*.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        fail("spice/holdpll.sp has no .subckt holdpll line")
    names = match.group(1).replace("\n+", " ").split()
    lines = []
    for base, bits in group_ports(names):
        if base not in ANALOG_PORTS:
            fail(f"port {base} of spice/holdpll.sp has no entry in ANALOG_PORTS of doc/datasheet.py")
        direction, function = ANALOG_PORTS[base]
        port = f"{base}[{max(bits)}:{min(bits)}]" if bits else base
        lines.append([f"`{port}`", direction, str(len(bits) or 1), function])
    unused = set(ANALOG_PORTS) - {base for base, _ in group_ports(names)}
    if unused:
        fail(f"ANALOG_PORTS of doc/datasheet.py names {', '.join(sorted(unused))}, which spice/holdpll.sp lacks")
    return lines


def rtl_text():
    return (ROOT / "rtl" / "holdpll_ctrl.sv").read_text()


def logic_ports(rtl):
    header = re.search(r"module holdpll_ctrl\s*(?:#\s*\([^)]*\)\s*)?\((.*?)\);", rtl, flags=re.DOTALL).group(1)
    lines = []
    for direction, high, low, name in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header):
        if name not in LOGIC_PORTS:
            fail(f"port {name} of rtl/holdpll_ctrl.sv has no entry in LOGIC_PORTS of doc/datasheet.py")
        port = f"{name}[{high}:{low}]" if high else name
        width = int(high) - int(low) + 1 if high else 1
        lines.append([f"`{port}`", direction, str(width), LOGIC_PORTS[name]])
    return lines


def signal_widths(rtl):
    widths = {}
    types = {name: int(high) - int(low) + 1
             for high, low, name in re.findall(r"typedef enum logic \[(\d+):(\d+)\]\s*\{[^}]*\}\s*(\w+);", rtl)}
    for line in rtl.splitlines():
        match = re.search(r"\blogic\s*(?:signed\s*)?(?:\[(\d+):(\d+)\])?\s+([^;=/{]*)", line)
        if match:
            high, low, names = match.groups()
            for name in re.findall(r"\w+", names):
                widths.setdefault(name, int(high) - int(low) + 1 if high else 1)
    for kind, names in re.findall(r"^\s*(\w+_t)\s+([\w\s,]+);", rtl, flags=re.MULTILINE):
        for name in re.split(r"[\s,]+", names.strip()):
            if kind in types and name:
                widths[name] = types[kind]
    return widths


def fields(expression, widths, assigns, expand=True):
    expression = expression.strip()
    if expand and expression in assigns:
        return fields(assigns[expression], widths, assigns, expand=False)
    parts = [p.strip() for p in expression.strip("{}").split(",")] if expression.startswith("{") else [expression]
    described = []
    for part in parts:
        constant = re.fullmatch(r"(\d+)'[bhd]\w+", part)
        select = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", part)
        if constant:
            described.append((int(constant.group(1)), "0"))
        elif select:
            described.append((int(select.group(2)) - int(select.group(3)) + 1, part))
        elif part in widths:
            described.append((widths[part], part))
        else:
            fail(f"rtl/holdpll_ctrl.sv: cannot size {part!r} in the read mux")
    position = sum(width for width, _ in described)
    if position != 8:
        fail(f"rtl/holdpll_ctrl.sv: read data {expression!r} is {position} bits, not 8")
    text = []
    for width, name in described:
        bits = f"{position - 1}" if width == 1 else f"{position - 1}:{position - width}"
        position -= width
        text.append(f"{bits} {name}")
    return ", ".join(text)


def register_map(rtl):
    addresses = re.findall(r"localparam logic \[3:0\] ADDR_(\w+) = 4'h([0-9a-fA-F]);", rtl)
    mux = dict(re.findall(r"^\s*ADDR_(\w+):\s*prdata\s*=\s*(.+?);", rtl, flags=re.MULTILINE))
    assigns = dict(re.findall(r"^\s*assign (\w+) = (.+?);", rtl, flags=re.MULTILINE))
    widths = signal_widths(rtl)
    lines = []
    for name, address in addresses:
        write = re.search(rf"apb_write && paddr == ADDR_{name}\) begin(.*?)\n\s*end", rtl, flags=re.DOTALL)
        if name not in mux and not write:
            fail(f"rtl/holdpll_ctrl.sv: ADDR_{name} is neither read nor written")
        bits = []
        if name in mux:
            bits.append(("Read " if write else "") + fields(mux[name], widths, assigns))
        if write:
            targets = re.findall(r"(\w+) <= pwdata\[([\d:]+)\];", write.group(1))
            targets.sort(key=lambda target: -int(target[1].split(":")[0]))
            bits.append("Write " + ", ".join(f"{b} {t}" for t, b in targets))
        access = "read/write" if write and name in mux else ("write" if write else "read")
        lines.append([f"0x{address.upper()}", name, ". ".join(bits), access])
    if not lines:
        fail("rtl/holdpll_ctrl.sv has no ADDR_ localparams")
    return lines


def plots_section(out):
    plots = sorted((ROOT / "doc" / "plots").glob("*.png"))
    if not plots:
        return "## Plots\n\nNo plot is in doc/plots."
    text = [
        "## Plots",
        "",
        "The plots are the copies in doc/plots, which the Makefile's plot targets write. They may come from an "
        "earlier run than the tables above.",
    ]
    for plot in plots:
        title = plot.stem.replace("_", " ")
        for pattern, form in PLOT_TITLES:
            match = re.fullmatch(pattern, plot.stem)
            if match:
                title = form.format(*match.groups())
                break
        link = os.path.relpath(plot, out.resolve().parent)
        text += ["", f"![{title}]({link})"]
    return "\n".join(text)


# Whole document

def commit_name(commit):
    if commit:
        return commit
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=10)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else None


def generate(run, out, signoff_dir, configs=CONFIGS, commit=None):
    pending = read_pending(signoff_dir / "pending")
    rows, reports, specs_by_config = [], {}, {}

    # Read each configuration's run
    for config in configs:
        folder = run / config
        print(f"datasheet: reading {folder}", file=sys.stderr)
        table = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
        reports[config] = read_report(folder / "report.json")
        specs_by_config[config] = load_config(signoff_dir, config)
        rows += build_rows(config, table, values, specs_by_config[config])

    # Write the document
    rtl = rtl_text()
    commit = commit_name(commit)
    verdicts = ", ".join(f"{config} {reports[config].get('verdict', 'unknown')}" for config in configs)
    origin = (f"This datasheet was generated by doc/datasheet.py from the signoff run in `{run}` "
              f"(spec/table.md and spec/values.csv of {', '.join(configs)})")
    origin += f" at commit {commit}." if commit else "."
    origin += f" Its verdicts were {verdicts}. Do not edit it by hand, run the generator again."
    sections = [
        "# holdpll datasheet",
        origin,
        "## Description\n\n" + product_paragraph(),
        "## Ports\n\nThe analog top level, `holdpll` in spice/holdpll.sp, and the control logic, `holdpll_ctrl` "
        "in rtl/holdpll_ctrl.sv. The control outputs drive the analog inputs of the same name.\n\n"
        + markdown_table(["Port", "Direction", "Width", "Function"], analog_ports())
        + "\n\n" + markdown_table(["Port", "Direction", "Width", "Function"], logic_ports(rtl)),
        "## Registers\n\nThe registers are 8 bits wide behind an APB port on ref_clk. Writes to read-only or "
        "unused addresses are ignored.\n\n" + markdown_table(["Address", "Register", "Bits", "Access"],
                                                             register_map(rtl)),
        rows_section(rows, pending),
        area_section(run, reports, rows, specs_by_config, pending),
        power_section(run, rows, specs_by_config),
        plots_section(out),
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n\n".join(sections) + "\n")
    print(f"datasheet: wrote {out} with {len(rows)} rows", file=sys.stderr)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--signoff", type=Path, default=ROOT / "signoff", help="folder of the configurations")
    parser.add_argument("--configs", nargs="+", default=CONFIGS)
    parser.add_argument("--commit")
    args = parser.parse_args(argv)
    try:
        generate(args.run, args.out, args.signoff, args.configs, args.commit)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet writer: doc/datasheet.md from the last sign-off run and the records.

Reads, and fails with a message when any is missing or does not parse:
  SIGNOFF/mitre_strap/spec/table.md, values.csv, report.json     the reader's sign-off run
  SIGNOFF/mitre_strap/spec/idd/tt/run.log                          supply currents
  SIGNOFF/sense_core/spec/table.md, report.json                     the drawn core's sign-off run
  the limits and configuration files (row names, figures, abouts)
  rtl/strap_ctrl.sv (WAIT, STEP), signoff/pending, doc/crossings.md, doc/mismatch.md
With --commit it also asks git for the commits after that one that change the design, and names
the newest in the datasheet's head and the README's results block; git failing is an error.
"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
import tomllib


class DatasheetError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# views of the figures, by the bench that prints them
VIEWS = {
    "model": "model against transistors (sense core extracted)",
    "logic": "behavioural: RTL and model in Icarus",
    "flow": "routed: OpenROAD, slow and fast Liberty",
}
# the model bench's own trips are the model's, with parameters from its transistor block runs;
# only its agree_pct sets the model against the transistors
MODEL_OWN = "model: parameters from transistor block runs (sense core extracted)"
TRANSISTORS = "transistors: sense core extracted, other blocks schematic"
CORE = "transistors: sense core extracted"

# what a sign-off run describes: circuits, layout, logic, benches, the model, the digital flow
# and the sign-off configurations; a change here after the run leaves its figures behind
DESIGN_PATHS = ["cells", "layout", "rtl", "benches", "model", "netlist", "flow", "signoff/*.toml"]

PINS = [
    ("VDD", "supply", "3.0 to 3.6 V", "analog supply, sg13_hv devices"),
    ("VDDL", "supply", "1.08 to 1.32 V", "logic supply"),
    ("VSS", "ground", "0 V", "one ground and substrate tie"),
    ("EN", "input", "VDDL", "high starts a conversion, low resets and powers the analog down"),
    ("CLK", "input", "VDDL", "1 MHz"),
    ("VREF", "input", "1.386 to 1.414 V", "reference, gate load only"),
    ("IBIAS", "input", "1 uA into the pin", "bias current"),
    ("RES", "output", "V(RES) = VREF", "the strap, 30.1 kOhm to 1.21 MOhm, with 1 to 100 pF"),
    ("CODE[2:0]", "output", "VDDL", "strap code, valid while DONE is high"),
    ("DONE", "output", "VDDL", "high from the end of a conversion until EN falls"),
]
CORNERS = ["tt", "ss_cold", "ff_hot"]
STRAP_OHMS = [30100, 45300, 69800, 107000, 174000, 301000, 549000, 1210000]
STRAPS = [(1210, 0), (549, 1), (301, 2), (174, 3), (107, 4), (69.8, 5), (45.3, 6), (30.1, 7)]


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise DatasheetError(f"{what}: '{text}' is not a number")
    return float(text)


def parse_table(text, path):
    """Rows of a sign-off table.md, as dicts by its header."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != want:
        raise DatasheetError(f"{path}: header is {header}, not {want}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != len(want):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells: {line}")
        row = dict(zip(want, cells))
        if row["Worst"]:
            number(row["Worst"], f"{path}: worst of '{row['Row']}'")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    return rows


def parse_values(text, path):
    """values.csv: a list of (row, where, value, unit, netlist)."""
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is {header}")
    values = []
    for fields in reader:
        if len(fields) != 5:
            raise DatasheetError(f"{path}: a line has {len(fields)} fields: {fields}")
        values.append((fields[0], fields[1], number(fields[2], f"{path}: {fields[0]}"), fields[3], fields[4]))
    return values


def printed(text, names, path):
    """Figures printed as 'name = number' in a run's log; each must be there once at least."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return found


def rtl_parameter(text, name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise DatasheetError(f"rtl: no parameter {name}")
    return int(match.group(1))


def record_line(text, path):
    """The 'Generated by ...' line of a record."""
    for line in text.splitlines():
        if line.startswith("Generated by"):
            return line.replace("; do not edit.", ".")
    raise DatasheetError(f"{path}: no 'Generated by' line")


def pending_rows(text):
    rows = []
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def spec_rows(*tomls):
    """name, figure and about of every [[spec]] of the configuration files."""
    rows = []
    for text in tomls:
        rows += tomllib.loads(text).get("spec", [])
    return rows


def view_of(about, specs, core=False):
    words = about.replace("\\|", "|")
    benches = {spec["figure"].split(".")[0] for spec in specs if spec.get("about") == words}
    if not benches:
        raise DatasheetError(f"no row of the configuration has the words '{about}'")
    if core:
        return CORE
    views = set()
    for spec in specs:
        if spec.get("about") == words:
            bench, _, figure = spec["figure"].partition(".")
            own = bench == "model" and figure != "agree_pct"
            views.add(MODEL_OWN if own else VIEWS.get(bench, TRANSISTORS))
    return " / ".join(sorted(views))


def results_table(rows, specs, run, core=False):
    out = ["| name | row | limit | worst | unit | where | status | view | run |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name, row in zip(names_in_order(rows, specs), rows):
        status = row["Status"].replace(" on the schematic", "")
        out.append(f"| {name} | {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | "
                   f"{row['Where']} | {status} | {view_of(row['Row'], specs, core)} | {run} |")
    return "\n".join(out)


def names_in_order(rows, specs):
    """The row name of each table row, matched by its words; rows of equal words take names in order."""
    queue = {}
    for spec in specs:
        queue.setdefault(spec.get("about"), []).append(spec["name"])
    names = []
    for row in rows:
        words = row["Row"].replace("\\|", "|")
        if not queue.get(words):
            raise DatasheetError(f"no row of the configuration is left with the words '{words}'")
        names.append(queue[words].pop(0))
    return names


def readme_table(rows, specs, core_rows, core_specs):
    out = ["| row | limit | worst | unit | where | status | view |", "|---|---|---|---|---|---|---|"]
    for table, spec_list, core in ((rows, specs, False), (core_rows, core_specs, True)):
        for name, row in zip(names_in_order(table, spec_list), table):
            status = row["Status"].replace(" on the schematic", "")
            out.append(f"| {name} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | "
                       f"{status} | {view_of(row['Row'], spec_list, core)} |")
    return "\n".join(out)


README_START = "<!-- results: written by make datasheet (tools/datasheet.py) from the last sign-off run; do not edit -->"
README_END = "<!-- end of results -->"


def with_results(readme, table, stamp, verdicts, note=""):
    """The README with its results block replaced."""
    if readme.count(README_START) != 1 or readme.count(README_END) != 1:
        raise DatasheetError("README: the results block's markers are not there once each")
    head, rest = readme.split(README_START)
    _, tail = rest.split(README_END)
    block = (f"{README_START}\n\nFrom `signoff run` of {stamp} ({verdicts}); every figure's view is in the last "
             "column, and doc/datasheet.md has the same rows with their runs.\n\n" + (note + "\n\n" if note else "")
             + table + "\n\n")
    return head + block + README_END + tail


def git(repo, *words):
    try:
        done = subprocess.run(["git", "-C", repo, *words], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git did not run: {error}") from None
    return done.returncode, done.stdout


def design_changes(repo, commit):
    """(short hash, subject) of each commit after `commit` up to HEAD that changes DESIGN_PATHS, newest first."""
    code, _ = git(repo, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if code != 0:
        raise DatasheetError(f"--commit {commit}: no such commit in {repo}")
    code, _ = git(repo, "merge-base", "--is-ancestor", commit, "HEAD")
    if code != 0:
        raise DatasheetError(f"--commit {commit}: not HEAD or an ancestor of it")
    code, out = git(repo, "log", "--format=%h %s", f"{commit}..HEAD", "--", *DESIGN_PATHS)
    if code != 0:
        raise DatasheetError(f"git log {commit}..HEAD failed")
    return [tuple(line.split(" ", 1)) if " " in line else (line, "") for line in out.splitlines() if line]


def changed_note(commit, changes):
    """One sentence on a design newer than the run, or '' when the run's commit has today's design."""
    if not changes:
        return ""
    newest, subject = changes[0]
    return (f"The design changed after that run: {len(changes)} later commit(s) change "
            f"{', '.join(DESIGN_PATHS)}, the newest {newest} ({subject}). These figures describe "
            f"commit {commit}; doc/integration.md and signoff/pending give figures of the current design.")


def least_greatest(values, row):
    picked = [value for name, _, value, _, _ in values if name == row]
    if not picked:
        raise DatasheetError(f"values.csv: no values of row {row}")
    return min(picked), max(picked)


def startup_wave(path):
    """time (us), V(RES) and V(ENA) from a startup run's wrdata file (time res vref ena)."""
    lines = read(path).splitlines()
    if not lines or lines[0].split()[:1] != ["time"]:
        raise DatasheetError(f"{path}: no header line")
    t, res, ena = [], [], []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 4:
            raise DatasheetError(f"{path}: a line has {len(fields)} fields")
        t.append(number(fields[0], path) * 1e6)
        res.append(number(fields[1], path))
        ena.append(number(fields[3], path))
    if len(t) < 100:
        raise DatasheetError(f"{path}: {len(t)} points")
    return t, res, ena


def trip_bounds(limits):
    """(min, max) of the rows trip1 .. trip7 of the limits file."""
    bounds = {}
    for spec in tomllib.loads(limits).get("spec", []):
        match = re.fullmatch(r"trip([1-7])", spec.get("name", ""))
        if match:
            bounds[int(match.group(1))] = (spec["min"], spec["max"])
    if sorted(bounds) != list(range(1, 8)):
        raise DatasheetError("limits: the bounds of trip1 .. trip7 are not all there")
    return bounds


def trip_values(values):
    """trips[corner][i] from rows tripI, and sigma[i] from rows tripI_sigma (tt samples)."""
    trips = {corner: {} for corner in CORNERS}
    sigma = {}
    for name, where, value, _, _ in values:
        match = re.fullmatch(r"trip([1-7])(_sigma)?", name)
        if not match:
            continue
        index = int(match.group(1))
        if match.group(2):
            sigma[index] = value
        elif where in trips:
            trips[where][index] = value
    for corner in CORNERS:
        if sorted(trips[corner]) != list(range(1, 8)):
            raise DatasheetError(f"values.csv: trips at {corner} are not all there")
    if sorted(sigma) != list(range(1, 8)):
        raise DatasheetError("values.csv: trip sigmas are not all there")
    return trips, sigma


def farads(text):
    match = re.fullmatch(r"([0-9.]+)([fpn])", text)
    if not match:
        raise DatasheetError(f"values.csv: load '{text}' does not parse")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2)]


def pm_points(values):
    """points[corner][strap] = [(load pF, phase margin deg)], sorted by load, from loop_pm_range."""
    points = {}
    for name, where, value, _, _ in values:
        if name != "loop_pm_range":
            continue
        # the load-box row runs stab with the sense loop left out (sense_loop=0)
        match = re.fullmatch(r"(\S+) cload=(\S+) rstrap=(\d+)(?: sense_loop=0)?", where)
        if not match:
            raise DatasheetError(f"values.csv: loop_pm_range at '{where}' does not parse")
        corner, load, strap = match.group(1), farads(match.group(2)) * 1e12, int(match.group(3))
        points.setdefault(corner, {}).setdefault(strap, []).append((load, value))
    for corner in CORNERS:
        for strap in STRAP_OHMS:
            if strap not in points.get(corner, {}):
                raise DatasheetError(f"values.csv: loop_pm_range has no {strap} ohm at {corner}")
            points[corner][strap].sort()
    return points


def write(args):
    spec = os.path.join(args.signoff, "mitre_strap", "spec")
    core = os.path.join(args.signoff, "sense_core")
    table = parse_table(read(os.path.join(spec, "table.md")), os.path.join(spec, "table.md"))
    values = parse_values(read(os.path.join(spec, "values.csv")), os.path.join(spec, "values.csv"))
    core_table = parse_table(read(os.path.join(core, "spec", "table.md")), os.path.join(core, "spec", "table.md"))
    try:
        report = json.loads(read(os.path.join(args.signoff, "mitre_strap", "report.json")))
        core_report = json.loads(read(os.path.join(core, "report.json")))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"report.json does not parse: {error}") from None
    for name, rep in (("mitre_strap", report), ("sense_core", core_report)):
        if "verdict" not in rep or "figures" not in rep:
            raise DatasheetError(f"{name}/report.json has no verdict or figures")
    area = core_report["figures"].get("sense_core.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError("sense_core/report.json: no figure sense_core.area_um2")
    idd_log = os.path.join(spec, "idd", "tt", "run.log")
    idd = printed(read(idd_log), ["idd_ua", "off_vdd_ua", "off_vddl_ua"], idd_log)
    specs = spec_rows(read(args.limits), read(args.config))
    core_specs = spec_rows(read(args.core_limits))
    rtl = read(args.rtl)
    wait, step = rtl_parameter(rtl, "WAIT"), rtl_parameter(rtl, "STEP")
    crossings = record_line(read(args.crossings), args.crossings)
    mismatch = record_line(read(args.mismatch), args.mismatch)
    pending = pending_rows(read(args.pending))
    t_least, t_most = least_greatest(values, "convert_time")
    margins = [report["figures"].get(f"margin{i}_sigma") for i in range(1, 8)]

    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(
        os.path.join(args.signoff, "mitre_strap", "report.json"))))
    run = "sign-off"
    core_run = "core sign-off"

    md = []
    md.append("# mitre-strap datasheet\n")
    md.append("Generated by `make datasheet` (`python3 tools/datasheet.py` and `tools/datasheet_plots.py`); "
              "do not edit. Its figures come from these runs:\n")
    of_commit = f" of commit {args.commit}" if args.commit else ""
    note = changed_note(args.commit, design_changes(args.repo, args.commit)) if args.commit else ""
    md.append(f"- sign-off: `signoff run signoff/mitre_strap.toml`{of_commit}, report of {stamp}, verdict "
              f"{report['verdict']} (transistor rows: the sense core extracted from its layout, every "
              "other block schematic with junction areas and the kit's wire loads)")
    md.append(f"- core sign-off: `signoff run signoff/sense_core.toml`, verdict {core_report['verdict']} "
              "(the drawn sense core alone, extracted)")
    md.append(f"- crossings record: {crossings}")
    md.append(f"- mismatch record: {mismatch}\n")
    if note:
        md.append(note + "\n")
    md.append("A resistor-strap configuration reader on IHP SG13G2: at EN it holds one external 1 % "
              "resistor at VREF, senses its current through a replica of the pass device, steps a "
              "current DAC through seven thresholds and returns a 3-bit code with DONE.\n")

    md.append("## Pins\n")
    md.append("| pin | direction | level | function |\n|---|---|---|---|")
    md += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in PINS]
    md.append("")
    md.append("| strap (kOhm, E96, 1 %) | " + " | ".join(str(r) for r, _ in STRAPS) + " |")
    md.append("|---" * (len(STRAPS) + 1) + "|")
    md.append("| CODE | " + " | ".join(str(c) for _, c in STRAPS) + " |\n")

    md.append("## Operating conditions\n")
    md.append("| quantity | range |\n|---|---|")
    md.append("| VDD | 3.0 to 3.6 V, quiet: the rows hold for a DC VDD, and ripple on VDD above the "
              "regulation loop's bandwidth reaches RES almost unattenuated and moves it out of its "
              "14 mV window |")
    md.append("| VDDL | 1.08 to 1.32 V |\n| temperature | -40 to 105 C |")
    md.append("| VREF | 1.386 to 1.414 V |\n| IBIAS | 1 uA |\n| CLK | 1 MHz |")
    md.append("| RES load | 1 to 100 pF beside the strap |\n| pin current | 1.1 to 48 uA |\n")
    md.append("Sign-off corners: tt (3.3 V, VDDL 1.2 V, 27 C), ss_cold (ss, 3.0 V, 1.08 V, -40 C, "
              "resistors and capacitors wcs), ff_hot (ff, 3.6 V, 1.32 V, 105 C, bcs).\n")

    md.append("## Results\n")
    md.append("Each row is the specification's bound or a project row, as the sign-off printed it; "
              "'where' is the corner and the point of the worst value.\n")
    md.append(results_table(table, specs, run))
    md.append("")
    md.append(results_table(core_table, core_specs, core_run, core=True))
    md.append("")
    if all(isinstance(m, (int, float)) for m in margins):
        md.append("Mismatch margin (the sign-off's goals: gap from the worst corner's trip to the nearer "
                  "strap bound over the trip's sigma of 30 fixed-seed samples at tt, transistors): "
                  + ", ".join(f"trip{i + 1} {m:.1f}" for i, m in enumerate(margins)) + " sigma.\n")
    else:
        raise DatasheetError("mitre_strap/report.json: a margin goal figure is missing")

    md.append("## Timing\n")
    md.append(f"EN to DONE: {t_least:.1f} to {t_most:.1f} us over every strap, VREF end, load and corner "
              f"(row convert_time, {run}, {TRANSISTORS}).\n")
    first_done = 5 + wait
    last_done = 5 + wait + 6 * step
    md.append(f"Sequence (rtl/strap_ctrl.sv, WAIT = {wait}, STEP = {step}, 1 MHz): EN is released "
              "through two flops, and on the third CLK edge after EN rises ENA rises with threshold "
              "7's code on the DAC and the analog starts. The search steps down from threshold 7 to "
              f"threshold 1. Threshold 7 is sampled {wait} clocks after ENA rises and each lower "
              f"threshold {step} clocks after the one above it. CMPL is taken into the first "
              "synchroniser flop on the same edge that moves the DAC to the next code, so each "
              f"comparison has {step} full clocks to settle, and the result is acted on two edges "
              "later. The first threshold that reads CMPL high gives its own index as CODE, and "
              "CODE is 0 when threshold 1 reads low. At the stop DONE rises, ENA falls (the analog "
              "powers down) and the DAC returns to 0. CODE and DONE hold until EN falls, and EN low "
              "clears every flop at once. For CODE c from 1 to 7, DONE rises on CLK edge "
              f"5 + WAIT + (7 - c) STEP after EN, edge {first_done} for code 7 and edge {last_done} "
              "for codes 1 and 0, so EN to DONE is at most that many clock periods. Before EN rises "
              "again it must stay low for at least 10 us, the time that row reenable holds it low "
              "shortly after a DONE.\n")

    md.append("## Supply currents\n")
    md.append("| state | VDD | VDDL | run |\n|---|---|---|---|")
    md.append(f"| converting, 30.1 kOhm, tt, less the RES pin current | {idd['idd_ua']:.2f} uA | | idd at tt, {TRANSISTORS} |")
    md.append(f"| after DONE, EN high, tt | {idd['off_vdd_ua'] * 1000:.1f} nA | {idd['off_vddl_ua'] * 1000:.2f} nA | idd at tt, {TRANSISTORS} |\n")

    md.append("## Area\n")
    md.append(f"Drawn sense core: {area:.1f} um2 (core sign-off, from its layout). The other blocks are "
              "not drawn yet.\n")

    md.append("## Curves\n")
    md.append("![start-up of RES](datasheet_startup.png)\n")
    md.append("Start-up of RES from EN at 100 pF, both strap ends, three corners (startup runs of the "
              f"sign-off, {TRANSISTORS}).\n")
    md.append("![trip against code](datasheet_trips.png)\n")
    md.append("Pin-referred trip of each threshold code at three corners, the strap bounds either side, "
              f"and the 5 sigma band of 30 mismatch samples at tt (thresh runs of the sign-off, {TRANSISTORS}).\n")
    md.append("![phase margin against load](datasheet_pm.png)\n")
    md.append(f"Regulation loop phase margin against the RES load, every nominal strap (stab runs of the "
              f"sign-off, row loop_pm_range, {TRANSISTORS}).\n")
    md.append("![sense_core layout](sense_core_layout.png)\n")
    md.append("The drawn sense core (layout/sense_core.py).\n")

    md.append("## Known limits\n")
    md.append("- Sequencing: keep EN low until VDD, VDDL and CLK are up. Every level shifter holds the "
              "analog off while VDDL is missing, but with VDD missing CMPL is stuck and a conversion "
              "would return a wrong code.")
    md.append("- A second strap pin for a 6-bit code is a later mode.")
    md.append("- Open items of the sign-off (signoff/pending), as they stand:\n")
    md.append("| item | reason |\n|---|---|")
    md += [f"| {key} | {reason} |" for key, reason in pending]
    md.append("")
    readme = with_results(read(args.readme), readme_table(table, specs, core_table, core_specs), stamp,
                          f"signoff/mitre_strap.toml {report['verdict']}, signoff/sense_core.toml "
                          f"{core_report['verdict']}", note) if args.readme else None
    return "\n".join(md), readme


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--limits", default="signoff/mitre_strap.limits.toml")
    parser.add_argument("--config", default="signoff/mitre_strap.toml")
    parser.add_argument("--core-limits", default="signoff/sense_core.limits.toml")
    parser.add_argument("--rtl", default="rtl/strap_ctrl.sv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--crossings", default="doc/crossings.md")
    parser.add_argument("--mismatch", default="doc/mismatch.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--commit", default="", help="the commit that the sign-off run checked")
    parser.add_argument("--repo", default=".", help="the git work tree that --commit is looked up in")
    parser.add_argument("--readme", default="README.md", help="README whose results block is rewritten; '' for none")
    args = parser.parse_args(argv)
    try:
        text, readme = write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"datasheet: wrote {args.out}")
    if readme is not None:
        with open(args.readme, "w", encoding="utf-8") as handle:
            handle.write(readme)
        print(f"datasheet: wrote the results block of {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

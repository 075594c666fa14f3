#!/usr/bin/env python3
"""Recorded runs outside CI"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import threading
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

from measure import MeasureError, parse_codes, worst_code_error  # noqa: E402
from transfer import level_errors, line_fit  # noqa: E402
import overrange_levels  # noqa: E402
import convert_bench  # noqa: E402

BUILD = os.path.join("build", "records")
PAGE = os.path.join("doc", "records.md")
RECORDS = ("crossings", "overrange", "mismatch")
TITLES = {"crossings": "Crossings", "overrange": "Over-range", "mismatch": "Mismatch"}

CROSSINGS_CONFIG = "records/crossings.toml"
CROSSINGS = ["ff_hot_1v7", "ss_hot_passives_low", "ff_cold_passives_high", "ss_cold_1v9"]
EXTRA_CROSSINGS = {"ss_cold_1v9"}
BENCHES = ["tgate", "phases", "offset", "startup", "stability", "residue", "convert", "convert_slow"]
MODE_BENCHES = {"startup", "stability"}
CONVERT_CROSSINGS = {"ff_hot_1v7"}

# rough CPU minutes of one run, to start the long ones first
ESTIMATE = {"convert_slow": 40, "convert": 10, "overrange": 10, "residue": 2,
            "stability": 1, "phases": 1}

# ngspice's log of a command bench, which its script writes in the run's folder
COMMAND_LOGS = {"convert": convert_bench.RUN + ".log"}

# deck figures shown where no row judges them
SHOWN = {"offset": [("offset_mv", "mV"), ("delay_ns", "ns")]}

# rows that the specification holds at typical alone, shown at a crossing but not judged
TYPICAL_ONLY = {"power_fast", "power_slow"}

OVERRANGE_CONFIG = "records/overrange.toml"
OVERRANGE_CORNERS = ["tt", "ss_cold"]
MISMATCH_CONFIG = "records/mismatch.toml"
MISMATCH_SAMPLES = 5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MARK = "<!-- {} -->"
END_MARK = "<!-- end {} -->"


class RecordError(Exception):
    """Raised for a run that left no readable result."""


# Parsing of what signoff leaves

def parse_table(text):
    """Rows of a spec/table.md, each a dict keyed by the table's header."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError("table has no header")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER:
        raise RecordError(f"unexpected table header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise RecordError(f"unreadable table line: {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def split_status(status):
    """Verdict and netlist of a status such as 'missed on the schematic'."""
    verdict, _, netlist = status.partition(" on the ")
    return verdict.strip(), netlist.strip()


def parse_figures(text):
    """Figures that a deck printed as 'name = value', as text; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def shown_figure(figures, name):
    if name not in figures:
        raise RecordError(f"the run log prints no {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise RecordError(f"the run log prints {name} = {figures[name]}, not a number") from None


def row_line(console, name):
    """The line in which signoff gave a row's verdict."""
    for line in console.splitlines():
        if line.startswith(f"row {name},"):
            return line.strip()
    return None


def last_line(console):
    lines = [line.strip() for line in console.splitlines() if line.strip()]
    return lines[-1] if lines else "(empty log)"


def number(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def judge(rows, names, pending, typical_only=()):
    """Figures, missed rows, failed rows and excused rows of one run's table.

    A row that is pending, or held at typical alone, is shown and excused, so that it
    neither fails the record nor hides the run's exit status.
    """
    figures, missed, failed, excused = [], [], [], []
    for row in rows:
        name = names.get(row["Row"])
        if name is None:
            raise RecordError(f"no row of the configuration is about {row['Row']!r}")
        verdict, _ = split_status(row["Status"])
        if row["Worst"]:
            figure = f"{name} {number(row['Worst'])} {row['Unit']}".rstrip()
        else:
            figure = f"{name} not measured"
        if name in typical_only or name in pending:
            note = "held at tt only" if name in typical_only else "pending"
            figures.append(f"{figure} ({note})")
            if verdict != "met":
                excused.append(name)
            continue
        figures.append(figure)
        if verdict == "missed":
            missed.append(name)
        elif verdict != "met":
            failed.append(f"{name} {row['Status']}")
    return figures, missed, failed, excused


# Configuration facts

def load_config(path):
    """A configuration with its included files, as a list of tables, outermost first."""
    tables = []
    while path:
        try:
            with open(os.path.join(ROOT, path), "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise RecordError(f"cannot read {path}: {problem}") from None
        tables.append(table)
        path = table.get("include")
    return tables


def row_names(config):
    """Row names by their 'about' text, which is what spec/table.md shows."""
    names = {}
    for table in load_config(config):
        for spec in table.get("spec", []):
            names[spec.get("about", spec["name"])] = spec["name"]
    return names


def corners(config):
    found = {}
    for table in load_config(config):
        for corner in table.get("corner", []):
            found[corner["name"]] = corner
    return found


def pending_rows():
    """Rows of signoff/pending, which are not met yet by the project's own account."""
    rows = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            key = line.split()[0] if line.split() else ""
            if key.count(":") == 2 and ":spec:" in key:
                rows.add(key.split(":")[2])
    return rows


def source_state():
    """Commit of the work tree and the paths that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!build"], cwd=ROOT,
                                check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as problem:
        raise RecordError(f"cannot read the commit: {problem}") from None
    changes = sorted(line[3:].strip() for line in status.splitlines() if line.strip())
    return commit, changes


# Runs

class Run:
    def __init__(self, record, config, bench, corner, slow=None, samples=None, width=1):
        self.record = record
        self.config = config
        self.bench = bench
        self.corner = corner
        self.slow = slow
        self.samples = samples
        self.width = width
        name = bench if slow is None else f"{bench}_slow{slow}"
        self.folder = os.path.join(BUILD, record, corner, name)

    @property
    def label(self):
        mode = "" if self.slow is None else f" slow={self.slow}"
        return f"{self.bench} at {self.corner}{mode}"

    @property
    def where(self):
        return self.corner if self.slow is None else f"{self.corner}_slow_{float(self.slow)}"

    def command(self, lane):
        command = ["signoff", "sim", "-D", f"lane={lane}", self.config, self.bench,
                   "--corner", self.corner, "-j", str(self.width), "--out", self.folder]
        if self.slow is not None:
            command += ["--at", f"slow={self.slow}"]
        if self.samples is not None:
            command += ["--samples", str(self.samples)]
        return command

    def path(self, *parts):
        return os.path.join(ROOT, self.folder, *parts)

    def deck_log(self, where=None):
        log = COMMAND_LOGS.get(self.bench, "run.log")
        return self.path("spec", self.bench, where or self.where, log)

    def console(self):
        return read_text(os.path.join(ROOT, self.folder + ".log"))

    def stored(self):
        """The run's record, or None where it never ran."""
        path = os.path.join(ROOT, self.folder + ".json")
        if not os.path.exists(path):
            return None
        try:
            with open(path) as handle:
                return json.load(handle)
        except (OSError, ValueError) as problem:
            raise RecordError(f"unreadable record {path}: {problem}") from None

    def extracted(self):
        """Cells that the run simulated from a layout extraction."""
        folder = self.path("netlists")
        if not os.path.isdir(folder):
            raise RecordError(f"{self.label} left no netlists folder")
        return sorted(name[:-len(".spice")] for name in os.listdir(folder)
                      if name.endswith(".spice") and not name.endswith(".schematic.spice"))


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as problem:
        raise RecordError(f"cannot read {os.path.relpath(path, ROOT)}: {problem.strerror}") from None


def execute(run, lane, state):
    # Keep the console log and the record beside the folder, because signoff empties the folder.
    # Drop the old record first, so that a run that dies here is not shown with its old figures.
    os.makedirs(os.path.dirname(os.path.join(ROOT, run.folder)), exist_ok=True)
    if os.path.exists(os.path.join(ROOT, run.folder + ".json")):
        os.remove(os.path.join(ROOT, run.folder + ".json"))
    command = run.command(lane)
    started = datetime.datetime.now()
    with open(os.path.join(ROOT, run.folder + ".log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {
        "command": " ".join(command),
        "date": started.strftime("%Y-%m-%d %H:%M"),
        "exit": os.waitstatus_to_exitcode(status),
        "user_s": round(usage.ru_utime, 1),
        "system_s": round(usage.ru_stime, 1),
        "wall_s": round((datetime.datetime.now() - started).total_seconds(), 1),
        "commit": state[0],
        "changes": state[1],
    }
    with open(os.path.join(ROOT, run.folder + ".json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return record


def run_all(runs, cores, keep=False):
    """Run the longest first, with at most `cores` ngspice processes at a time."""
    state = source_state()
    todo = []
    for run in runs:
        record = run.stored()
        if keep and record is not None:
            print(f"kept  {run.label} from {record['date']}", flush=True)
        else:
            todo.append(run)
    todo.sort(key=lambda run: -ESTIMATE.get(run.bench, 0) * run.width)

    free = [cores]
    condition = threading.Condition()
    threads = []

    def work(run, lane):
        try:
            record = execute(run, lane, state)
            with condition:
                print(f"done  {run.label}: exit {record['exit']}, "
                      f"{(record['user_s'] + record['system_s']) / 60:.1f} CPU-min", flush=True)
        finally:
            with condition:
                free[0] += min(run.width, cores)
                condition.notify_all()

    # start each run once enough cores are free; the lane only keeps configuration names apart
    for lane, run in enumerate(todo, start=1):
        width = min(run.width, cores)
        with condition:
            condition.wait_for(lambda: free[0] >= width)
            free[0] -= width
            print(f"start {run.label} ({len(todo) - lane} waiting)", flush=True)
        thread = threading.Thread(target=work, args=(run, lane))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()


def cpu_minutes(record):
    return (record["user_s"] + record["system_s"]) / 60


def made_by(target, records):
    """Sentence naming the runs behind a section."""
    records = [record for record in records if record is not None]
    if not records:
        return "Not run yet."
    dates = sorted(record["date"] for record in records)
    commits = sorted({record["commit"] for record in records})
    changes = sorted({path for record in records for path in record["changes"]})
    first, last = dates[0][:10], dates[-1][:10]
    when = f"on {first}" if first == last else f"between {first} and {last}"
    text = f"Made by `make {target}` {when} at commit {', '.join(commits)}"
    if changes:
        text += " with uncommitted changes in " + ", ".join(f"`{path}`" for path in changes)
    total = sum(cpu_minutes(record) for record in records)
    return text + f". The runs took {total:.1f} CPU-minutes (user plus system time) in all."


# Crossings

def crossing_runs():
    runs = []
    for corner in CROSSINGS:
        for bench in BENCHES:
            if bench.startswith("convert") and corner not in CONVERT_CROSSINGS:
                continue
            # signoff sim takes 0 or at least 2 samples, so the offset bench runs its nominal devices
            samples = 0 if bench == "offset" else None
            for slow in (0, 1) if bench in MODE_BENCHES else (None,):
                runs.append(Run("crossings", CROSSINGS_CONFIG, bench, corner, slow, samples))
    return runs


def crossing_outcome(run, names, pending):
    """Result, figures and the lines that show a failure, of one crossing run."""
    record = run.stored()
    if record is None:
        return {"result": "not run", "figures": [], "lines": [], "record": None, "netlist": ""}
    console = run.console()
    outcome = {"record": record, "figures": [], "lines": []}
    try:
        outcome["netlist"] = extracted_label(run)
        rows = parse_table(read_text(run.path("spec", "table.md")))
        figures, missed, failed, excused = judge(rows, names, pending, TYPICAL_ONLY)
        shown = []
        if run.bench in SHOWN:
            printed = parse_figures(read_text(run.deck_log()))
            shown = [f"{name} {number(shown_figure(printed, name))} {unit}"
                     for name, unit in SHOWN[run.bench]]
        outcome["figures"] = figures + shown
        if not rows and not shown:
            raise RecordError("no row judged the run")
    except RecordError as problem:
        outcome.update(result="failed", lines=[str(problem), last_line(console)])
        return outcome
    if failed:
        outcome.update(result="failed", lines=failed + [last_line(console)])
    elif missed:
        outcome.update(result="missed", lines=[row_line(console, name) or f"row {name} missed"
                                               for name in missed])
    elif record["exit"] != 0 and not excused:
        outcome.update(result="failed", lines=[f"exit {record['exit']}", last_line(console)])
    else:
        outcome["result"] = "met" if rows else "shown"
    return outcome


def extracted_label(run):
    cells = run.extracted()
    return "extracted " + ", ".join(cells) if cells else "schematic"


def corner_table(config):
    known = corners(config)
    lines = ["| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors | Kind |",
             "|---|---|---|---|---|---|"]
    for name in CROSSINGS:
        corner = known[name]
        passives = corner.get("res", "typical")
        kind = "extra crossing" if name in EXTRA_CROSSINGS else "crossing"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{passives} | {kind} |")
    return lines


def crossings_section():
    names = row_names(CROSSINGS_CONFIG)
    pending = pending_rows()
    runs = crossing_runs()
    outcomes = [(run, crossing_outcome(run, names, pending)) for run in runs]
    lines = [
        "## Crossings",
        "",
        "The crossings are the corners that the specification's supply and temperature ranges",
        "allow beyond the locked ones. Slow and cold (ss, 1.7 V, -40 °C) is the locked corner",
        "ss_cold, which CI runs, so it is left out here. The passive crossings are ss_hot and",
        "ff_cold with their resistor and capacitor corners swapped, and ss_cold_1v9 is an extra",
        "crossing at the top of the supply range. Each block's shortest bench runs once at each",
        "crossing, startup and stability in both modes, and the convert benches run at the fast",
        "and hot crossing alone. The rows are those of the project, judged by `signoff sim`.",
        "",
        "Note that the offset bench runs its nominal devices, because `signoff sim` takes no",
        "single mismatch sample. Its offset is the systematic one, and no 3-sigma row judges it.",
        "Power is shown where a convert bench prints it, but the specification holds it at tt.",
        "",
    ]
    lines += corner_table(CROSSINGS_CONFIG)
    lines += ["", made_by("crossings", [outcome["record"] for _, outcome in outcomes]), ""]
    lines += ["| Bench | Corner | slow | Netlist | Figures | Result | CPU-min |",
              "|---|---|---|---|---|---|---|"]
    for run, outcome in outcomes:
        record = outcome["record"]
        minutes = f"{cpu_minutes(record):.1f}" if record else ""
        slow = "" if run.slow is None else str(run.slow)
        lines.append(f"| {run.bench} | {run.corner} | {slow} | {outcome['netlist']} | "
                     f"{'; '.join(outcome['figures'])} | {outcome['result']} | {minutes} |")
    unmet = [(run, outcome) for run, outcome in outcomes if outcome["result"] not in ("met", "shown")]
    lines += ["", "### Unmet and failed", ""]
    if not unmet:
        lines += ["Every crossing run met its rows, and each offset run printed its figures.", ""]
    for run, outcome in unmet:
        mode = "" if run.slow is None else f", slow={run.slow}"
        lines.append(f"- {run.bench} at {run.corner}{mode}, {outcome['result']}:")
        for line in outcome["lines"]:
            lines.append(f"  `{line}`")
    lines.append("")
    return "\n".join(lines), [outcome["result"] for _, outcome in outcomes]


# Over-range

def overrange_runs():
    return [Run("overrange", OVERRANGE_CONFIG, "overrange", corner) for corner in OVERRANGE_CORNERS]


def overrange_outcome(run, names, volts):
    """Result, figures, level errors and the lines that show a failure, of one over-range run."""
    record = run.stored()
    outcome = {"record": record, "figures": [], "errors": None, "lines": []}
    if record is None:
        outcome["result"] = "not run"
        return outcome
    console = run.console()
    try:
        outcome["errors"] = level_errors(volts, parse_codes(read_text(run.deck_log())))
        rows = parse_table(read_text(run.path("spec", "table.md")))
        outcome["figures"], missed, failed, _ = judge(rows, names, set())
        if not rows:
            raise RecordError("no row judged the run")
    except (RecordError, MeasureError) as problem:
        outcome.update(result="failed", lines=[str(problem), last_line(console)])
        return outcome
    if failed:
        outcome.update(result="failed", lines=failed)
    elif missed:
        outcome.update(result="missed", lines=[row_line(console, name) or f"row {name} missed"
                                               for name in missed])
    elif record["exit"] != 0:
        outcome.update(result="failed", lines=[f"exit {record['exit']}", last_line(console)])
    else:
        outcome["result"] = "met"
    return outcome


def follower_table(columns):
    """Largest error of each kind of follower, at each corner."""
    kinds = [kind for _, kind in overrange_levels.levels()]
    lines = ["| Follower | " + " | ".join(f"Largest error at {run.corner} (LSB)" for run, _ in columns)
             + " |", "|---|" + "---|" * len(columns)]
    for kind, _ in overrange_levels.FOLLOWERS:
        worst = [max(abs(errors[k][2]) for k in range(len(kinds)) if kinds[k] == kind)
                 for _, errors in columns]
        lines.append(f"| {kind} | " + " | ".join(str(error) for error in worst) + " |")
    return lines + [""]


def overrange_section():
    names = row_names(OVERRANGE_CONFIG)
    volts = overrange_levels.level_volts()
    outcomes = [(run, overrange_outcome(run, names, volts)) for run in overrange_runs()]
    lines = [
        "## Over-range",
        "",
        "The over-range bench converts +-0.65 V and +-0.7 V differential levels, each followed",
        "by an in-range level, at 4 MS/s with nominal devices (design review R8). The followers",
        "are mid-scale, a level just past either stage 1 threshold, and a level near the far end",
        "of the range. A correct converter clips an over-range level to code 0 or 255 and",
        "converts the level after it within 1 LSB. The ideal code is floor((Vin + 0.6 V) / LSB)",
        "with LSB = 4.6875 mV, clipped to 0 and 255. The two rows of records/overrange.toml hold",
        "these limits, judged by `signoff sim`.",
        "",
        made_by("overrange", [outcome["record"] for _, outcome in outcomes]),
        "",
        "| Corner | Netlist | Figures | Result | CPU-min |",
        "|---|---|---|---|---|",
    ]
    for run, outcome in outcomes:
        record = outcome["record"]
        minutes = f"{cpu_minutes(record):.1f}" if record else ""
        netlist = extracted_label(run) if record else ""
        lines.append(f"| {run.corner} | {netlist} | {'; '.join(outcome['figures'])} | "
                     f"{outcome['result']} | {minutes} |")
    lines.append("")
    for run, outcome in outcomes:
        if outcome["lines"]:
            lines.append(f"- {run.corner}, {outcome['result']}:")
            lines += [f"  `{line}`" for line in outcome["lines"]]
    lines.append("")

    # codes of every level, at each corner that gave them
    columns = [(run, outcome["errors"]) for run, outcome in outcomes if outcome["errors"]]
    if columns:
        lines += follower_table(columns)
        header = "| Level | Vin (V) | Ideal | " + " | ".join(f"Code at {run.corner}" for run, _ in columns)
        lines += [header + " |", "|---|---|---|" + "---|" * len(columns)]
        for index, level in enumerate(volts):
            ideal = columns[0][1][index][1]
            codes = []
            for _, errors in columns:
                code, _, error = errors[index]
                codes.append(f"{code}" if error == 0 else f"{code} ({error:+d})")
            lines.append(f"| {index} | {level:+.6f} | {ideal} | " + " | ".join(codes) + " |")
        lines += ["", "A code that differs from the ideal one is followed by its error in LSB.", ""]
    return "\n".join(lines), [outcome["result"] for _, outcome in outcomes]


# Mismatch

def mismatch_run(cores):
    return Run("mismatch", MISMATCH_CONFIG, "convert", "tt", samples=MISMATCH_SAMPLES, width=cores)


def mismatch_rows(run):
    """Largest code error, offset and gain error of the nominal run and of each seed."""
    rows = []
    samples = [("nominal devices", "none", "tt")]
    samples += [(f"seed {seed}", str(seed), f"tt_sample_{seed}")
                for seed in range(1, MISMATCH_SAMPLES + 1)]
    for name, seed, where in samples:
        try:
            codes = parse_codes(read_text(run.deck_log(where)))
            offset, gain = line_fit(codes)
            rows.append((name, seed, worst_code_error(codes), offset, gain, None))
        except (RecordError, MeasureError) as problem:
            rows.append((name, seed, None, None, None, str(problem)))
    return rows


def mismatch_section(cores=3):
    run = mismatch_run(cores)
    record = run.stored()
    lines = [
        "## Mismatch",
        "",
        "The convert bench runs its 32 levels at 4 MS/s at tt, once with nominal devices and",
        f"once for each of {MISMATCH_SAMPLES} fixed mismatch seeds (seed K is ngspice's seed K).",
        "The specification holds the code error with nominal devices, so these figures are a",
        "record for the datasheet and gate nothing. Offset and gain error come from a",
        "least-squares line of code on input over the 30 inner levels, against the ideal line",
        "through code 127.5 at 0 V with one code per LSB. The end levels are left out because",
        "their codes clip.",
        "",
        made_by("mismatch", [record]),
        "",
    ]
    if record is None:
        return "\n".join(lines), ["not run"]
    lines += [f"The runs simulated the {extracted_label(run)}.", ""]
    lines += ["| Devices | Seed | Largest code error (LSB) | Offset (LSB) | Gain error (%) |",
              "|---|---|---|---|---|"]
    results = []
    for name, seed, error, offset, gain, problem in mismatch_rows(run):
        if problem:
            lines.append(f"| {name} | {seed} | failed: {problem} | | |")
            results.append("failed")
            last = last_line(run.console())
        else:
            lines.append(f"| {name} | {seed} | {error} | {offset:+.2f} | {gain:+.2f} |")
            results.append("recorded")
    lines.append("")
    if "failed" in results:
        lines += [f"The last line of the run's console log: `{last}`", ""]
    return "\n".join(lines), results


# Page

def page_header():
    return "\n".join([
        "# Recorded runs",
        "",
        "Written by scripts/records.py from the runs of `make crossings`, `make overrange` and",
        "`make mismatch`. Each target rewrites its own section, so do not edit this page by hand.",
        "",
        "These records hold the runs that CI does not make: the crossings of the process, supply",
        "and temperature ranges, the recovery from an over-range input, and the mismatch of the",
        "whole converter. Failures are recorded as they came out. Every figure comes from the",
        "schematic netlists, except amplifier 1 with stages 1 and 2, which is the extracted core",
        "(the drawn core, C-only extraction) wherever a bench instantiates it. The Netlist column",
        "of the tables names the cells that each run took from the extraction. Note that the",
        "status words of `signoff sim`, quoted under each table, say \"on the schematic\" for",
        "these runs even where the core was extracted. CPU time is the user plus system time of",
        "`signoff sim` and the ngspice runs under it.",
        "",
        "To renew a record, run its target on a built tree. The targets build the layout and the",
        "correction logic first, and `RECORD_JOBS` sets how many simulations run at a time",
        "(3 by default). Each run keeps its console log, its record (.json) and its folder under",
        "build/records/. To repeat a single run, delete its record and run the script with",
        "`--keep`, for example `python3 scripts/records.py crossings --keep`, which keeps the",
        "others. `--table` writes the section again from the runs there.",
        "",
    ])


def place_section(text, record, section):
    """The page with one record's section replaced, or added in its place."""
    blocks = {}
    for name in RECORDS:
        start, end = MARK.format(name), END_MARK.format(name)
        if start in text and end in text:
            blocks[name] = text[text.index(start) + len(start):text.index(end)].strip("\n")
        else:
            blocks[name] = f"## {TITLES[name]}\n\nNot run yet."
    blocks[record] = section.strip("\n")
    parts = [page_header()]
    for name in RECORDS:
        parts.append(f"{MARK.format(name)}\n{blocks[name]}\n{END_MARK.format(name)}\n")
    return "\n".join(parts)


def write_section(path, record, section):
    full = os.path.join(ROOT, path)
    text = read_text(full) if os.path.exists(full) else ""
    with open(full, "w") as handle:
        handle.write(place_section(text, record, section))
    print(f"wrote the {record} section of {path}", flush=True)


def finish(record, results):
    counts = {result: results.count(result) for result in sorted(set(results))}
    print(f"{record}: " + ", ".join(f"{count} {result}" for result, count in counts.items()),
          flush=True)
    return 0 if set(results) <= {"met", "shown", "recorded"} else 1


def main():
    parser = argparse.ArgumentParser(description="Recorded runs outside CI")
    parser.add_argument("record", choices=RECORDS)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at a time")
    parser.add_argument("--keep", action="store_true", help="keep runs that have a record")
    parser.add_argument("--table", action="store_true", help="write the page from the stored runs")
    parser.add_argument("--page", default=PAGE)
    arguments = parser.parse_args()
    try:
        if arguments.record == "crossings":
            runs = crossing_runs()
        elif arguments.record == "overrange":
            runs = overrange_runs()
        else:
            runs = [mismatch_run(arguments.jobs)]
        if not arguments.table:
            run_all(runs, arguments.jobs, arguments.keep)
        if arguments.record == "crossings":
            section, results = crossings_section()
        elif arguments.record == "overrange":
            section, results = overrange_section()
        else:
            section, results = mismatch_section(arguments.jobs)
        write_section(arguments.page, arguments.record, section)
    except RecordError as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1
    return finish(arguments.record, results)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Recorded runs outside CI"""

import argparse
import datetime
import json
import math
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
from transfer import LSB, fit_resolution, level_errors, line_fit  # noqa: E402
import overrange_levels  # noqa: E402
import convert_bench  # noqa: E402
import model_runs  # noqa: E402
import tone_bench  # noqa: E402
from tone import fit_codes, parse_tone_lines  # noqa: E402

BUILD = os.path.join("build", "records")
PAGE = os.path.join("doc", "records.md")
RECORDS = ("crossings", "overrange", "mismatch", "tone")
# sections of the page, the last one written by scripts/couplings.py
SECTIONS = RECORDS + ("couplings",)
TITLES = {"crossings": "Crossings", "overrange": "Over-range", "mismatch": "Mismatch", "tone": "Tone",
          "couplings": "Couplings"}

CROSSINGS_CONFIG = "records/crossings.toml"
CROSSINGS = ["ff_hot_1v7", "ss_hot_passives_low", "ff_cold_passives_high", "ss_cold_1v9"]
EXTRA_CROSSINGS = {"ss_cold_1v9"}
BENCHES = ["tgate", "phases", "offset", "startup", "stability", "residue", "convert", "convert_slow"]
MODE_BENCHES = {"startup", "stability"}
CONVERT_CROSSINGS = {"ff_hot_1v7"}

# rough CPU minutes of one run, to start the long ones first
ESTIMATE = {"convert_slow": 40, "convert": 10, "overrange": 10, "residue": 2,
            "stability": 1, "phases": 1, "tone": 27, "model": 3}

# ngspice's log of a command bench, which its script writes in the run's folder
COMMAND_LOGS = {"convert": convert_bench.RUN + ".log"}

# deck figures shown where no row judges them
SHOWN = {"offset": [("offset_mv", "mV"), ("delay_ns", "ns")]}

# rows that the specification holds at typical alone, shown at a crossing but not judged
TYPICAL_ONLY = {"power_fast", "power_slow"}

OVERRANGE_CONFIG = "records/overrange.toml"
OVERRANGE_CORNERS = ["tt", "ss_cold", "ff_hot"]
MISMATCH_CONFIG = "records/mismatch.toml"
MISMATCH_SAMPLES = 5
# what a command bench printed, which signoff keeps beside its ngspice log
COMMAND_OUTPUT = "command.log"
FITTED_FIGURES = ("model_diff_lsb", "offset_lsb", "gain_error_pct", "inl_fit_lsb", "dnl_fit_lsb")
RAMP_LINE = re.compile(r"^ramp of (\S+) LSB a step:", re.MULTILINE)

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
    return [Run("overrange", OVERRANGE_CONFIG, "overrange", corner, slow)
            for corner in OVERRANGE_CORNERS for slow in (0, 1)]


def mode_label(run):
    """Corner and rate of a run, for a table heading."""
    rate = {0: "4 MS/s", 1: "0.5 MS/s"}[run.slow]
    return f"{run.corner}, {rate}"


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
    lines = ["| Follower | " + " | ".join(f"Largest error at {mode_label(run)} (LSB)" for run, _ in columns)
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
        "by an in-range level, at both rates with nominal devices (design review R8). The followers",
        "are mid-scale, a level just past either stage 1 threshold, and a level near the far end",
        "of the range. A correct converter clips an over-range level to code 0 or 255 and",
        "converts the level after it within 1 LSB. The ideal code is floor((Vin + 0.6 V) / LSB)",
        "with LSB = 4.6875 mV, clipped to 0 and 255. The two rows of records/overrange.toml hold",
        "these limits, judged by `signoff sim`.",
        "",
        made_by("overrange", [outcome["record"] for _, outcome in outcomes]),
        "",
        "| Corner and rate | Netlist | Figures | Result | CPU-min |",
        "|---|---|---|---|---|",
    ]
    for run, outcome in outcomes:
        record = outcome["record"]
        minutes = f"{cpu_minutes(record):.1f}" if record else ""
        netlist = extracted_label(run) if record else ""
        lines.append(f"| {mode_label(run)} | {netlist} | {'; '.join(outcome['figures'])} | "
                     f"{outcome['result']} | {minutes} |")
    lines.append("")
    for run, outcome in outcomes:
        if outcome["lines"]:
            lines.append(f"- {mode_label(run)}, {outcome['result']}:")
            lines += [f"  `{line}`" for line in outcome["lines"]]
    lines.append("")

    # codes of every level, at each corner that gave them
    columns = [(run, outcome["errors"]) for run, outcome in outcomes if outcome["errors"]]
    if columns:
        lines += follower_table(columns)
        header = "| Level | Vin (V) | Ideal | " + " | ".join(f"Code at {mode_label(run)}" for run, _ in columns)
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


def fitted_transfer(text):
    """Figures of the convert bench's fitted model, and its ramp step in LSB, from its output."""
    figures = parse_figures(text)
    fitted = {}
    for name in FITTED_FIGURES:
        fitted[name] = shown_figure(figures, name)
        if not math.isfinite(fitted[name]):
            raise RecordError(f"the run log prints {name} = {figures[name]}")
    steps = RAMP_LINE.findall(text)
    if len(steps) != 1:
        raise RecordError("the run log gives no single ramp step")
    fitted["step"] = float(steps[0])
    if not (math.isfinite(fitted["step"]) and fitted["step"] > 0):
        raise RecordError(f"the run log gives a ramp of {steps[0]} LSB a step")
    return fitted


def mismatch_rows(run):
    """Largest code error, offset and gain error of the nominal run and of each seed, and the
    figures of the model that the convert bench fitted to each."""
    rows = []
    samples = [("nominal devices", "none", "tt")]
    samples += [(f"seed {seed}", str(seed), f"tt_sample_{seed}")
                for seed in range(1, MISMATCH_SAMPLES + 1)]
    for name, seed, where in samples:
        try:
            codes = parse_codes(read_text(run.deck_log(where)))
            offset, gain = line_fit(codes)
            fitted = fitted_transfer(read_text(run.path("spec", run.bench, where, COMMAND_OUTPUT)))
            rows.append((name, seed, worst_code_error(codes), offset, gain, fitted, None))
        except (RecordError, MeasureError) as problem:
            rows.append((name, seed, None, None, None, None, str(problem)))
    return rows


def fitted_paragraph(steps):
    """How the fitted model's columns are made, and their resolution for each ramp step."""
    margin = convert_bench.RAMP_MARGIN / LSB
    lines = [
        "Codes taken at code centres cannot show a gain error under about 0.42% (half an LSB at",
        "119.5 LSB from mid-scale) or an INL under half an LSB. The last five columns therefore",
        "come from the model that the convert bench fits to each run's own transistor codes, on",
        "nine levels off the code centres in the same run. The bench runs that model without",
        f"noise on a slow ramp from {margin:g} LSB below the range to {margin:g} LSB above it and",
        "places each of the 255 code transitions to half a ramp step. A least-squares line of",
        "transition level on code, against the ideal transition k at (k - 128) LSB, gives the",
        "offset at 0 V and the gain error. INL (of each transition) and DNL (of codes 1 to 254)",
        "are what remains after that offset and gain are removed. These figures are only as",
        "good as the fit, and the Model column gives the largest difference between the fitted",
        "model's codes and the transistors' codes on the 32 levels.",
    ]
    for step in steps:
        bounds = fit_resolution(step * LSB)
        lines.append(f"The ramp of {step:g} LSB a step resolves the gain error to "
                     f"{bounds['gain']:.3f}%, the offset to {bounds['offset']:.3f} LSB, the INL to "
                     f"{bounds['inl']:.3f} LSB and the DNL to {bounds['dnl']:.3f} LSB.")
    return lines + [""]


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
    rows = mismatch_rows(run)
    lines += [f"The runs simulated the {extracted_label(run)}.", ""]
    lines += fitted_paragraph(sorted({fitted["step"] for *_, fitted, problem in rows if not problem}))
    lines += ["| Devices | Seed | Largest code error (LSB) | Offset (LSB) | Gain error (%) "
              "| Model against transistors (LSB) | Offset, fitted model (LSB) "
              "| Gain error, fitted model (%) | INL after offset and gain (LSB) "
              "| DNL after offset and gain (LSB) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    results = []
    for name, seed, error, offset, gain, fitted, problem in rows:
        if problem:
            lines.append(f"| {name} | {seed} | failed: {problem} |" + " |" * 7)
            results.append("failed")
            last = last_line(run.console())
        else:
            lines.append(f"| {name} | {seed} | {error} | {offset:+.2f} | {gain:+.2f} "
                         f"| {fitted['model_diff_lsb']:g} | {fitted['offset_lsb']:+.2f} "
                         f"| {fitted['gain_error_pct']:+.3f} | {fitted['inl_fit_lsb']:.2f} "
                         f"| {fitted['dnl_fit_lsb']:.2f} |")
            results.append("recorded")
    lines.append("")
    if "failed" in results:
        lines += [f"The last line of the run's console log: `{last}`", ""]
    return "\n".join(lines), results


# Tone

TONE_CONFIG = "records/tone.toml"
TONE_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TONE_ERRORS = [("instant", "sampling instant"), ("pins", "source to pins"),
               ("sampling", "stage 1 sampling"), ("stage1", "stage 1 residue"),
               ("stage2", "stage 2 residue"), ("stage3", "stage 3 residue")]
TONE_PARTS = ("rms_lsb", "rest_lsb", "h3_lsb", "h5_lsb", "h7_lsb")


def tone_runs():
    """The transistor tone and the model bench, at every corner in both modes."""
    runs = []
    for corner in TONE_CORNERS:
        for slow in (0, 1):
            runs.append(Run("tone", TONE_CONFIG, "tone", corner, slow))
            runs.append(Run("tone", TONE_CONFIG, "model", corner, slow))
    return runs


def tone_transistors(run):
    """Samples of one transistor tone run, and its code fit and printed figures."""
    record = run.stored()
    if record["exit"] != 0:
        raise RecordError(f"the tone run exited with {record['exit']}")
    text = read_text(run.path("spec", run.bench, run.where, COMMAND_OUTPUT))
    samples = parse_tone_lines(text)
    if len(samples) != tone_bench.POINTS:
        raise RecordError(f"{len(samples)} tone samples, not {tone_bench.POINTS}")
    printed = parse_figures(text)
    figures = {"transistors": fit_codes([sample["code"] for sample in samples], tone_bench.TONE_BIN),
               "quantiser": shown_figure(printed, "quantiser_sinad_db"),
               "beyond": int(shown_figure(printed, "beyond_redundancy")),
               "errors": {name: [shown_figure(printed, f"error_{name}_{part}") for part in TONE_PARTS]
                          for name, _ in TONE_ERRORS}}
    return samples, figures


def tone_model(tone_run, model_run, samples, runner):
    """The model with the model bench's noiseless parameters, on the tone's own instants."""
    folder = model_run.path("spec", model_run.bench, model_run.where)
    # the model bench prints its DNL last, so a bench that stopped early has none
    shown_figure(parse_figures(read_text(os.path.join(folder, COMMAND_OUTPUT))), "dnl_lsb")
    params = os.path.join(folder, "model_quiet.params")
    if not os.path.isfile(params):
        raise RecordError(f"{model_run.label} left no model_quiet.params")
    work = tone_run.path("model")
    os.makedirs(work, exist_ok=True)
    codes = runner(work, "tone", params, [(sample["source"], sample["slope"]) for sample in samples])
    return fit_codes(codes, tone_bench.TONE_BIN)


def tone_outcome(tone_run, model_run, runner=model_runs.run_model):
    """Figures of the transistor tone and of the model on its instants, or why there are none."""
    outcome = {"records": [tone_run.stored(), model_run.stored()], "lines": [], "netlist": "",
               "transistors": None, "model": None}
    if outcome["records"][0] is None:
        outcome["result"] = "not run"
        return outcome
    try:
        outcome["netlist"] = extracted_label(tone_run)
        samples, figures = tone_transistors(tone_run)
        outcome.update(figures)
    except (RecordError, MeasureError) as problem:
        outcome.update(result="failed", lines=[str(problem), last_line(tone_run.console())])
        return outcome
    if outcome["records"][1] is None:
        outcome.update(result="not run", lines=[f"the {model_run.label} has not run"])
        return outcome
    try:
        outcome["model"] = tone_model(tone_run, model_run, samples, runner)
    except (RecordError, MeasureError) as problem:
        outcome.update(result="failed", lines=[f"{model_run.label}: {problem}", last_line(model_run.console())])
        return outcome
    outcome["result"] = "recorded"
    return outcome


def tone_row(run, outcome):
    records = [record for record in outcome["records"] if record]
    minutes = " + ".join(f"{cpu_minutes(record):.1f}" for record in records)
    cells = [""] * 9
    transistors, model = outcome["transistors"], outcome["model"]
    if transistors:
        shares = transistors.harmonics()
        cells[0] = f"{transistors.sinad_db():.2f}"
        cells[3] = f"{outcome['quantiser']:.2f}"
        cells[4:7] = [f"{shares[harmonic][1]:.2f}" for harmonic in (3, 5, 7)]
        cells[8] = str(outcome["beyond"])
    if model:
        cells[1] = f"{model.sinad_db():.2f}"
        cells[2] = f"{transistors.sinad_db() - model.sinad_db():+.2f}"
        cells[7] = f"{model.harmonics()[3][1]:.2f}"
    return (f"| {run.corner} | {run.slow} | {outcome['netlist']} | " + " | ".join(cells)
            + f" | {outcome['result']} | {minutes} |")


def tone_section(runner=model_runs.run_model):
    runs = tone_runs()
    outcomes = []
    for tone_run, model_run in zip(runs[0::2], runs[1::2]):
        print(f"reading {tone_run.label} and the model on its instants", flush=True)
        outcomes.append((tone_run, tone_outcome(tone_run, model_run, runner)))
    lines = [
        "## Tone",
        "",
        "The tone bench converts a coherent tone of 64 points at 31/64 of fs, 0.595 V differential",
        "peak, through the whole converter on transistors without noise, at ngspice's default",
        "reltol and in the mode that the run sets (design review R25). The transistor figures come",
        "from the whole converter with the extracted core and schematic pairs and comparators.",
        "SINAD is the power of a sine fitted to the 64 codes at the known frequency over the power",
        "of what the fit leaves. The 3rd, 5th and 7th columns give the share of that residual power",
        "in each harmonic, folded into the first Nyquist zone (bins 29, 27 and 25). The model runs",
        "with the noiseless parameters that the model bench fitted at the same corner and mode, on",
        "the tone's own sampling instants (the source's value and slope at each fall of p1a). The",
        "ideal quantiser of the source on the same instants is given because, with 64 points, the",
        "quantiser alone varies by several dB with the sampling phase. Beyond redundancy counts the",
        "samples in which a stage's decision left its residue outside +-Vref, which the correction",
        "cannot undo. The design review asks for a SINAD of at least 47.5 dB on transistors and the",
        "model within 1 dB of it.",
        "",
        made_by("tone", [record for _, outcome in outcomes for record in outcome["records"]]),
        "",
        "| Corner | slow | Netlist | Transistors (dB) | Model (dB) | Difference (dB) | Quantiser (dB) "
        "| 3rd | 5th | 7th | Model 3rd | Beyond redundancy | Result | CPU-min |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [tone_row(run, outcome) for run, outcome in outcomes]
    lines += ["", "CPU time is given for the tone run and then the model bench run.", ""]
    for run, outcome in outcomes:
        if outcome["lines"]:
            lines.append(f"- {run.corner}, slow={run.slow}, {outcome['result']}:")
            lines += [f"  `{line}`" for line in outcome["lines"]]
    if any(outcome["lines"] for _, outcome in outcomes):
        lines.append("")

    # each stage's error, where the transistor run gave them
    measured = [(run, outcome) for run, outcome in outcomes if outcome["transistors"]]
    if measured:
        lines += [
            "### Stage errors",
            "",
            "Each error is referred to the input in LSB. The sampling instant is the source at the",
            "measured fall of p1a against the source on a regular clock, and the source is compared",
            "with the pins at that instant. Stage 1 sampling compares the mean voltage across stage",
            "1's Cs and Cf, read where p1a has fallen to 90% of the supply, with the pins. The run",
            "steps at most 1 ns at 4 MS/s and 4 ns at 0.5 MS/s. The residues of stages",
            "1 to 3, read at the end of their amplify phases, are compared with 2 Vin - D Vref of",
            "each stage's own input (Vref = 0.6 V) and divided by 2, 4 and 8. The rms after the sine",
            "fit leaves out the gain and delay at the tone's frequency, and the harmonic columns give",
            "the rms of each folded harmonic of the error.",
            "",
            "| Corner | slow | Error | rms (LSB) | After the sine fit (LSB) | 3rd (LSB) | 5th (LSB) | 7th (LSB) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for run, outcome in measured:
            for name, label in TONE_ERRORS:
                values = " | ".join(f"{value:.3f}" for value in outcome["errors"][name])
                lines.append(f"| {run.corner} | {run.slow} | {label} | {values} |")
        lines.append("")
    return "\n".join(lines), [outcome["result"] for _, outcome in outcomes]


# Page

def page_header():
    return "\n".join([
        "# Recorded runs",
        "",
        "Written by scripts/records.py from the runs of `make crossings`, `make overrange`,",
        "`make mismatch` and `make tone`, and by scripts/couplings.py from those of",
        "`make couplings`. Each target rewrites its own section, so do not edit this page by",
        "hand.",
        "",
        "These records hold the runs that CI does not make: the crossings of the process, supply",
        "and temperature ranges, the recovery from an over-range input, the mismatch of the",
        "whole converter, and a tone through the whole converter against the model on the same",
        "instants. Failures are recorded as they came out. Every figure comes from the",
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
    for name in SECTIONS:
        start, end = MARK.format(name), END_MARK.format(name)
        if start in text and end in text:
            blocks[name] = text[text.index(start) + len(start):text.index(end)].strip("\n")
        else:
            blocks[name] = f"## {TITLES[name]}\n\nNot run yet."
    blocks[record] = section.strip("\n")
    parts = [page_header()]
    for name in SECTIONS:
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
        elif arguments.record == "tone":
            runs = tone_runs()
        else:
            runs = [mismatch_run(arguments.jobs)]
        if not arguments.table:
            run_all(runs, arguments.jobs, arguments.keep)
        if arguments.record == "crossings":
            section, results = crossings_section()
        elif arguments.record == "overrange":
            section, results = overrange_section()
        elif arguments.record == "tone":
            section, results = tone_section()
        else:
            section, results = mismatch_section(arguments.jobs)
        write_section(arguments.page, arguments.record, section)
    except RecordError as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1
    return finish(arguments.record, results)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = Path("signoff/haalf.toml")
LIMITS = Path("signoff/haalf.limits.toml")
TABLE = ROOT / "doc" / "crossings.rst"
RUN = ROOT / "build" / "crossings"
GENERATED = "passives"  # configuration written into the run folder

# CROSSINGS
# name, configuration, corner, settings given with --at, what it is
CROSSINGS = (
    ("slow_cold", CONFIGURATION, "slow_cold", {"vdd": 1.71}, "ss, 1.71 V, -20 C, passives high"),
    ("fast_hot_low_supply", CONFIGURATION, "fast_hot", {"vdd": 1.71}, "ff, 1.71 V, 85 C, passives low"),
    ("slow_passives_low", GENERATED, "slow_cold_passives_low", {}, "ss, 1.71 V, -20 C, passives low"),
    ("fast_passives_high", GENERATED, "fast_hot_passives_high", {}, "ff, 1.89 V, 85 C, passives high"),
)
PASSIVE_CORNERS = (
    {"name": "slow_cold_passives_low", "process": "ss", "vdd": 1.71, "temp": -20, "res": "low", "cap": "low"},
    {"name": "fast_hot_passives_high", "process": "ff", "vdd": 1.89, "temp": 85, "res": "high", "cap": "high"},
)

# BLOCKS AND THEIR SHORTEST BENCHES
# block, bench, parameter settings (each a list of the values to run)
# The two loops run at both ends of the tune input, because their rows are stated there and the
# light-load end is the harder one for the regulator.
BLOCKS = (
    ("ota", "ota", {}),
    ("lpf_core, tgate", "tune", {"vtune": [0.55], "slow": [0, 1]}),
    ("tunereg, erramp", "loop", {"vtune": [0.25, 0.55], "slow": [0]}),
    ("rangebuf", "tune", {"vtune": [0.55], "slow": [1]}),
    ("qtune", "qloop", {"vtune": [0.25, 0.55]}),
)

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[^\s:,]+)*): (?P<text>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
NETLISTS = re.compile(r"^Not a sign-off\. (?P<text>.*?); runs in ", re.MULTILINE)


class CrossingError(Exception):
    pass


# READING signoff sim

def parse_output(text, bench, corner):
    """Figures of one run from signoff sim's output, or the failure it reported.

    Returns (figures, None) or (None, reason). A run line that is neither a
    list of name=number nor a failure raises, so an unread format never passes.
    """
    lines = [match for match in map(RUN_LINE.match, text.splitlines())
             if match and match["bench"] == bench and match["corner"] == corner]
    if not lines:
        return None, "signoff sim printed no run of this bench"
    if len(lines) > 1:
        raise CrossingError(f"{len(lines)} runs of {bench} at {corner}, one expected")
    body = lines[0]["text"]
    items = [item.strip() for item in body.split(", ")]
    pairs = [FIGURE.match(item) for item in items]
    if all(pairs):
        figures = {}
        for pair in pairs:
            try:
                value = float(pair[2])
            except ValueError as error:
                raise CrossingError(f"figure {pair[1]} of {bench} reads {pair[2]!r}") from error
            if not math.isfinite(value):
                return None, f"{pair[1]} is {pair[2]}"
            figures[pair[1]] = value
        return figures, None
    if any(pairs) or "see " not in body:
        raise CrossingError(f"unread run line: {lines[0].string}")
    return None, body


# LIMITS

def load_rows(root=ROOT):
    """The specification's rows from the limits file and the project's own from the configuration."""
    rows = []
    for path, owner in ((LIMITS, "specification"), (CONFIGURATION, "project")):
        with open(root / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.append(dict(row, owner=owner))
    return rows


def _as_list(value):
    return value if isinstance(value, list) else [value]


def judge(rows, bench, at, figures):
    """One entry per printed figure and each row that bears on it, with met, missed or why not judged."""
    entries = []
    for name, value in figures.items():
        matching = []
        for row in rows:
            if row["figure"] != f"{bench}.{name}":
                continue
            row_at = row.get("at", {})
            if any(key in at and at[key] not in _as_list(wanted) for key, wanted in row_at.items()):
                continue
            matching.append(row)
        if not matching:
            entries.append({"figure": name, "value": value, "row": "", "limit": "", "verdict": "no row"})
        for row in matching:
            limit = " to ".join(part for part in (
                f"{row['min']:g} or more" if "min" in row and "max" not in row else "",
                f"{row['max']:g} or less" if "max" in row and "min" not in row else "",
                f"{row['min']:g} to {row['max']:g}" if "min" in row and "max" in row else "",
            ) if part)
            if "statistic" in row or "samples" in row:
                verdict = "not judged, the row is a mismatch statistic"
            elif "corners" in row:
                verdict = f"not judged, the row holds at {', '.join(row['corners'])} only"
            else:
                met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
                verdict = "met" if met else "missed"
                if row.get("stretch"):
                    verdict = f"stretch, {verdict}"
            entries.append({"figure": name, "value": value, "row": row["name"], "limit": limit,
                            "verdict": verdict})
    return entries


# RUNS

def bench_names(configuration):
    with open(ROOT / configuration, "rb") as handle:
        return {bench["name"] for bench in tomllib.load(handle).get("bench", [])}


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise CrossingError(f"cannot write {value!r} to TOML")


def passive_configuration(folder):
    """A kind-models configuration with the passive crossings as its corners and the project's cells and benches.

    It is made from signoff/haalf.toml at every run, so a bench or drawn cell added there is run here too.
    It holds no limits, because the locked corners cannot be given other passives.
    """
    with open(ROOT / CONFIGURATION, "rb") as handle:
        project = tomllib.load(handle)
    lines = ['kind = "models"', 'kit = "sky130"', 'name = "crossings"', "",
             "[models]", 'no_liberty = "crossing runs of the project\'s benches, judged against its limits by the script"', ""]
    for table in ("vars", "library", "spice"):
        if table in project:
            lines.append(f"[{table}]")
            lines += [f"{key} = {_toml_value(value)}" for key, value in project[table].items()]
            lines.append("")

    # A drawn block must come along, or its benches fall back to the schematic in the deck.
    for cell in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {_toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    for corner in PASSIVE_CORNERS:
        lines.append("[[corner]]")
        lines += [f"{key} = {_toml_value(value)}" for key, value in corner.items()]
        lines.append("")
    for bench in project.get("bench", []):
        lines.append("[[bench]]")
        lines += [f"{key} = {_toml_value(value)}" for key, value in bench.items()]
        lines.append("")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    check = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        raise CrossingError(f"signoff validate {path}: {check.stdout}{check.stderr}")
    return path


def settings(parameters, extra):
    keys = list(parameters)
    for values in itertools.product(*(parameters[key] for key in keys)):
        yield dict(extra, **dict(zip(keys, values)))


def command_of(configuration, bench, corner, at, folder):
    command = ["signoff", "sim", str(configuration), bench, "--corner", corner, "--samples", "0", "-j", "2",
               "--out", str(folder)]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    return command


def simulate(configuration, bench, corner, at, folder):
    """Figures, failure and netlist note of one run.

    signoff sim judges every row of the figure whatever its settings, so its exit code says
    nothing of the rows that apply here. The figures are read from its run line instead.
    """
    command = command_of(configuration, bench, corner, at, folder)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / (folder.name + ".out")).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    netlists = NETLISTS.search(result.stdout)
    netlists = netlists["text"] if netlists else ""
    if result.returncode not in (0, 1):
        return None, f"signoff sim exit {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}", netlists
    figures, reason = parse_output(result.stdout, bench, corner)
    return figures, reason, netlists


def _shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def run_all(out, rows):
    configurations = {CONFIGURATION: CONFIGURATION, GENERATED: passive_configuration(out)}
    runs = {}
    table = []
    for crossing, configuration_key, corner, extra, _ in CROSSINGS:
        configuration = configurations[configuration_key]
        available = bench_names(configuration)
        for block, bench, parameters in BLOCKS:
            for at in settings(parameters, extra):
                shown = ", ".join(f"{key} {value:g}" for key, value in at.items() if key not in extra)
                base = {"block": block, "bench": bench, "at": shown, "crossing": crossing, "command": "",
                        "netlists": ""}
                if bench not in available:
                    table.append(dict(base, figure="", value=None, row="", limit="",
                                      verdict=f"not run, {_shown(configuration)} has no bench {bench}"))
                    continue
                key = (crossing, bench, tuple(sorted(at.items())))
                label = "_".join([bench] + [f"{name}{value:g}" for name, value in sorted(at.items())])
                folder = out / crossing / label
                if key not in runs:
                    folder.parent.mkdir(parents=True, exist_ok=True)
                    runs[key] = simulate(configuration, bench, corner, at, folder)
                    print(f"{crossing} {label}: {runs[key][0] if runs[key][0] else runs[key][1]}", flush=True)
                figures, reason, netlists = runs[key]
                base.update(command=" ".join(_shown(part) if "/" in part else part
                                             for part in command_of(configuration, bench, corner, at, folder)),
                            netlists=netlists)
                if figures is None:
                    table.append(dict(base, figure="", value=None, row="", limit="", verdict=f"failed, {reason}"))
                    continue
                table += [dict(base, **entry) for entry in judge(rows, bench, at, figures)]
    return table


# TABLE

def _cell(text, length=400):
    text = str(text).replace("\n", " ")
    return text if len(text) <= length else text[:length - 3] + "..."


def group_runs(table):
    """Entries gathered into one line a run, in the order run."""
    groups = {}
    for entry in table:
        key = (entry["block"], entry["bench"], entry["at"], entry["crossing"])
        groups.setdefault(key, []).append(entry)
    lines = []
    for (block, bench, at, crossing), entries in groups.items():
        figures = {}
        for entry in entries:
            if entry["figure"] and entry["value"] is not None:
                figures.setdefault(entry["figure"], entry["value"])
        judged = [f"{entry['row']} ({entry['limit']}) {entry['verdict']}" for entry in entries if entry["row"]]
        judged += [entry["verdict"] for entry in entries if not entry["figure"]]
        verdicts = [entry["verdict"].split(",")[0] for entry in entries if entry["row"] or not entry["figure"]]
        if any(word.startswith(("failed", "not run")) for word in verdicts):
            state = "failed"
        elif "missed" in verdicts:
            state = "missed"
        elif "met" in verdicts:
            state = "met"
        else:
            state = "nothing judged"
        lines.append({"block": block, "bench": bench, "at": at, "crossing": crossing, "state": state,
                      "figures": ", ".join(f"{name} {value:.4g}" for name, value in figures.items()),
                      "rows": " ".join(f"{text}." for text in judged) if judged else "No row of this figure applies.",
                      "command": entries[0].get("command", ""), "netlists": entries[0].get("netlists", "")})
    return lines


def summary(runs):
    counts = {state: sum(run["state"] == state for run in runs) for state in ("met", "missed", "failed", "nothing judged")}
    words = {"met": "met every row that applies", "missed": "missed a row", "failed": "failed to give a figure",
             "nothing judged": "had no row to judge"}
    parts = [f"{count} {words[state]}" for state, count in counts.items() if count]
    listed = ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1] if parts else "none ran"
    return f"Of the {len(runs)} runs, {listed}."


def write_table(table, path=TABLE):
    runs = group_runs(table)
    lines = [
        "Crossing runs",
        "=============",
        "",
        "Each block's shortest bench is run once, outside CI, at the crossings that the specification's ranges allow.",
        "Every figure that the bench prints is compared with the limit of each row of the specification's limits or",
        "of the project's own rows that bears on it at the run's settings.",
        "A row that is stated at fewer corners, or that is a mismatch statistic, is printed and not judged.",
        "A run that gave no figure is listed as failed, with the reason that ``signoff sim`` printed.",
        "",
        "The corner models are the kit's. The drawn core (lpf_core) runs on its extraction from",
        "``build/gds/lpf_core.gds`` (``make layout``), and the other blocks run as schematics, as each run's",
        "netlist line under Runs says.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner",
        "     - Configuration and settings",
    ]
    for crossing, configuration, corner, extra, about in CROSSINGS:
        name = _shown(RUN / "crossings.toml") if configuration == GENERATED else str(configuration)
        run = f"``{name} --corner {corner}" + "".join(f" --at {key}={value:g}" for key, value in extra.items()) + "``"
        lines += [f"   * - {crossing}", f"     - {about}", f"     - {run}"]
    lines += [
        "",
        "The locked corners cannot take other passives, so the two passive crossings run in a configuration of kind",
        "models that the script writes into its run folder (``crossings.toml``) from ``signoff/haalf.toml``.",
        "It has these two corners, the project's library, drawn cell and benches, and no limits.",
        "",
        "Results",
        "-------",
        "",
        summary(runs),
        "A stretch row is printed and gates nothing.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
        "     - Settings",
        "     - Crossing",
        "     - Figures",
        "     - Rows",
        "     - Verdict",
    ]
    for run in runs:
        cells = [run["block"], run["bench"], run["at"] or "none", run["crossing"], run["figures"], run["rows"],
                 run["state"]]
        lines.append(f"   * - {_cell(cells[0])}")
        lines += [f"     - {_cell(cell)}" for cell in cells[1:]]
    commands = {}
    for run in runs:
        if run["command"]:
            commands.setdefault(run["command"], run["netlists"])
    lines += ["", "Runs", "----", "",
              "The table is generated by ``sweeps/crossings.py`` (``make crossings``), which ran these commands.", ""]
    lines += [f"- ``{command}``" + (f" ({netlists.rstrip('.')})" if netlists else "")
              for command, netlists in commands.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Runs the shortest bench of each block at the crossings "
                                                 "and writes doc/crossings.rst.")
    parser.add_argument("--out", type=Path, default=RUN, help=f"run folder (default {RUN})")
    parser.add_argument("--table", type=Path, default=TABLE, help=f"generated table (default {TABLE})")
    arguments = parser.parse_args()
    table = run_all(arguments.out.resolve(), load_rows())
    write_table(table, arguments.table)
    counts = {}
    for entry in table:
        word = entry["verdict"].split(",")[0].split(" ")[0]
        counts[word] = counts.get(word, 0) + 1
    print("crossings: " + ", ".join(f"{count} {word}" for word, count in sorted(counts.items())))
    bad = [entry for entry in table if entry["verdict"].startswith(("missed", "failed", "not run"))]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

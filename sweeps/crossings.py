"""Each block's shortest bench once at the crossings of the specification's ranges, written to doc/crossings.rst."""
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
BLOCKS = (
    ("ota", "ota", {}),
    ("lpf_core, tgate", "tune", {"vtune": [0.55], "slow": [0, 1]}),
    ("tunereg, erramp", "loop", {"vtune": [0.55], "slow": [0]}),
    ("rangebuf", "tune", {"vtune": [0.55], "slow": [1]}),
    ("qtune", "qloop", {"vtune": [0.55]}),
)

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[^\s:,]+)*): (?P<text>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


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
    """A kind-models configuration with the passive crossings as its corners and the project's benches.

    It is made from signoff/haalf.toml at every run, so a bench added there is run here too.
    It holds no limits, because the locked corners cannot be given other passives.
    """
    with open(ROOT / CONFIGURATION, "rb") as handle:
        project = tomllib.load(handle)
    lines = ['kind = "models"', 'kit = "sky130"', 'name = "crossings"', "",
             "[models]", 'no_liberty = "crossing runs of the project\'s benches, judged against its limits by the script"', ""]
    for table in ("library", "spice"):
        if table in project:
            lines.append(f"[{table}]")
            lines += [f"{key} = {_toml_value(value)}" for key, value in project[table].items()]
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


def simulate(configuration, bench, corner, at, folder):
    command = ["signoff", "sim", str(configuration), bench, "--corner", corner, "--samples", "0", "-j", "2",
               "--out", str(folder)]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    (folder.parent / (folder.name + ".out")).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"signoff sim exit {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}", command
    figures, reason = parse_output(result.stdout, bench, corner)
    return figures, reason, command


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
                base = {"block": block, "bench": bench, "at": shown, "crossing": crossing}
                if bench not in available:
                    table.append(dict(base, figure="", value=None, row="", limit="",
                                      verdict=f"not run, {configuration} has no bench {bench}"))
                    continue
                key = (crossing, bench, tuple(sorted(at.items())))
                if key not in runs:
                    label = "_".join([bench] + [f"{name}{value:g}" for name, value in sorted(at.items())])
                    folder = out / crossing / label
                    folder.parent.mkdir(parents=True, exist_ok=True)
                    runs[key] = simulate(configuration, bench, corner, at, folder)
                    print(f"{crossing} {label}: {runs[key][0] if runs[key][0] else runs[key][1]}", flush=True)
                figures, reason, _ = runs[key]
                if figures is None:
                    table.append(dict(base, figure="", value=None, row="", limit="", verdict=f"failed, {reason}"))
                    continue
                table += [dict(base, **entry) for entry in judge(rows, bench, at, figures)]
    return table


# TABLE

def _cell(text):
    text = str(text).replace("\n", " ")
    return text if len(text) <= 160 else text[:157] + "..."


def write_table(table, path=TABLE):
    lines = [
        "Crossing runs",
        "=============",
        "",
        "Each block's shortest bench is run once at the crossings that the specification's ranges allow.",
        "The figures are schematic, with the kit's corner models, and each is compared with the limit of its row",
        "in the specification's limits or the project's own rows.",
        "A row that is stated at fewer corners, or that is a mismatch statistic, is printed and not judged.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner",
        "     - Run",
    ]
    for crossing, configuration, corner, extra, about in CROSSINGS:
        run = f"``signoff sim {configuration if configuration != GENERATED else 'crossings.toml'} BENCH --corner {corner}"
        run += "".join(f" --at {key}={value:g}" for key, value in extra.items()) + "``"
        lines += [f"   * - {crossing}", f"     - {about}", f"     - {run}"]
    lines += [
        "",
        "The locked corners cannot take other passives, so the two passive crossings run in a configuration of kind",
        "models that the script writes into its run folder (``crossings.toml``) from ``signoff/haalf.toml``.",
        "It has these two corners, the project's library and benches, and no limits.",
        "",
        "Generated by ``sweeps/crossings.py`` (``make crossings``).",
        "",
        ".. list-table:: Results",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
        "     - Settings",
        "     - Crossing",
        "     - Figure",
        "     - Value",
        "     - Row",
        "     - Limit",
        "     - Verdict",
    ]
    for entry in table:
        value = "" if entry["value"] is None else f"{entry['value']:.4g}"
        cells = [entry["block"], entry["bench"], entry["at"], entry["crossing"], entry["figure"], value,
                 entry["row"], entry["limit"], entry["verdict"]]
        lines.append(f"   * - {_cell(cells[0])}")
        lines += [f"     - {_cell(cell)}" for cell in cells[1:]]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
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

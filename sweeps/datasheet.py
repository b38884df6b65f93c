import argparse
import csv
import fnmatch
import json
import math
import re
import string
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build/signoff/haalf/spec")
CONFIGURATION = Path("signoff/haalf.toml")
PENDING = Path("signoff/pending")
TEMPLATE = Path("doc/datasheet.md.in")
OUTPUT = Path("doc/datasheet.md")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
NETLIST_LABELS = ("schematic", "extracted")

# SOURCE OF EACH BENCH
# signoff labels every figure "schematic", even where it substitutes the extracted lpf_core for the
# schematic one, so the datasheet takes the source from this map. The decks tune.sp, loop.sp and
# cm.sp instantiate lpf_core and get the extracted netlist too. check_sources() holds the map to
# the cells.spice that each bench of the run included.
EXTRACTED_CORE = "extracted core"
SCHEMATIC_CELL = "schematic cell"
MODEL = "model against extracted core"
SOURCES = {
    "func": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "tune": (EXTRACTED_CORE, "deck tune.sp, lpf_core extracted, other blocks schematic"),
    "pass": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "thd": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "noise": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "loop": (EXTRACTED_CORE, "deck loop.sp, regulator with the extracted lpf_core as its load"),
    "startup": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "latch": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "power": (EXTRACTED_CORE, "whole circuit, lpf_core extracted, other blocks schematic"),
    "qloop": (EXTRACTED_CORE, "whole circuit with the Q loop cut, lpf_core extracted, other blocks schematic"),
    "cm": (EXTRACTED_CORE, "deck cm.sp, extracted lpf_core with schematic probe and load cells"),
    "ota": (SCHEMATIC_CELL, "deck ota.sp, schematic ota cells on a schematic qtune"),
    "model": (MODEL, "Python model, compared with the extracted core"),
}

# FIGURES
# file in doc, title, sentence used when the PNG carries no Description of its own
# The model's PNGs are listed once they exist, and their titles say that they come from the model.
FIGURES = (
    ("response_fast.png", "Tuned response at the five corners, fast range, transistors", None),
    ("response_slow.png", "Tuned response at the five corners, slow range, transistors", None),
    ("tuning.png", "Cutoff against vtune in both ranges, transistors", None),
    ("noise.png", "Output noise density at slow_hot, transistors", None),
    ("lpf_core.png", "The drawn core",
     "Drawing of lpf_core as written by `make layout` (layout/lpf_core.py)."),
    ("model_mismatch.png", "Passband error under mismatch, from the model",
     "From the Python model (haalf/model.py), not from a transistor run."),
    ("model_tuning.png", "Cutoff against vtune, from the model and the extracted core",
     "From the Python model (haalf/model.py), with the extracted core's cutoffs beside it."),
)

WHERE = re.compile(
    r"^(?P<corner>\w+)"
    r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples"
    r"|(?: sample (?P<sample>\d+))?(?P<at>(?: \w+=[^\s=,]+)*))$"
)
TABLE_LINE = re.compile(r"^\|(.*)\|$")
LOG_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")  # a bench's report, or an ngspice measure padded to its column


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    statistic: str = None
    samples: int = 0
    corners: tuple = CORNERS
    at: dict = field(default_factory=dict)
    reason: str = ""
    own: bool = False
    values: list = field(default_factory=list)  # (corner, where, value)
    measured_status: str = ""
    pending: str = None
    run_note: str = None  # what the run's report says of a row with no figure

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def worst(self, values):
        return min(values, key=lambda entry: self.margin(entry[2]))


# READING THE CONFIGURATION

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_configuration(path, root=ROOT):
    """Rows, in the order signoff prints them, and corners of a configuration and its included limits."""
    configuration = load_toml(path)
    includes = configuration.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(load_toml(root / include), False) for include in includes] + [(configuration, True)]

    corners = {}
    rows = []
    for part, own in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
    for part, own in parts:
        for entry in part.get("spec", []):
            rows.append(make_row(entry, own, corners))
    if not rows:
        raise DatasheetError(f"{path} and its includes hold no [[spec]] row")
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"rows given twice: {', '.join(repeated)}")
    name = configuration.get("name", Path(path).stem)
    return name, corners, rows


def make_row(entry, own, corners):
    try:
        name = entry["name"]
        figure = entry["figure"]
    except KeyError as missing:
        raise DatasheetError(f"a [[spec]] row has no {missing}") from None
    if "min" not in entry and "max" not in entry:
        raise DatasheetError(f"row {name} has neither min nor max")
    row_corners = tuple(entry.get("corners", corners.keys()))
    unknown = [corner for corner in row_corners if corner not in corners]
    if unknown:
        raise DatasheetError(f"row {name} names unknown corners {', '.join(unknown)}")
    return Row(
        name=name, figure=figure, unit=entry.get("unit", ""), about=entry.get("about", name),
        minimum=entry.get("min"), maximum=entry.get("max"), stretch=entry.get("stretch", False),
        statistic=entry.get("statistic"), samples=entry.get("samples", 0), corners=row_corners,
        at=entry.get("at", {}), reason=entry.get("reason", ""), own=own,
    )


def read_pending(path, name, rows):
    """Reasons of the pending list, set on the rows they cover; returns the other entries."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    others = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or line[0].isspace():
            raise DatasheetError(f"{path} line {number}: no key and reason in {line!r}")
        key, reason = parts[0], parts[1].strip()
        fields = key.split(":")
        if len(fields) < 3 or fields[1] != "spec":
            others.append((key, reason))
            continue
        if len(fields) > 4 or not fnmatch.fnmatchcase(name, fields[0]):
            raise DatasheetError(f"{path} line {number}: cannot read key {key!r}")
        matched = [row for row in rows if fnmatch.fnmatchcase(row.name, fields[2])]
        if not matched:
            raise DatasheetError(f"{path} line {number}: {key} names no row of the configuration")
        for row in matched:
            row.pending = reason
    return others


# READING THE RUN

def read_values(path, corners, rows):
    by_name = {row.name: row for row in rows}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    seen = set()
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for record in reader:
            line = reader.line_num
            if len(record) != 5:
                raise DatasheetError(f"{path} line {line}: {len(record)} fields in {record}")
            name, where, text, unit, netlist = record
            row = by_name.get(name)
            if row is None:
                raise DatasheetError(f"{path} line {line}: unknown row {name!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {line}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line}: value {text!r} is not finite")
            if unit != row.unit:
                raise DatasheetError(f"{path} line {line}: unit {unit!r}, row {name} is in {row.unit!r}")
            if netlist not in NETLIST_LABELS:
                raise DatasheetError(f"{path} line {line}: netlist {netlist!r} is not one of {NETLIST_LABELS}")
            corner = parse_where(where, row, corners, f"{path} line {line}")
            if (name, where) in seen:
                raise DatasheetError(f"{path} line {line}: {name} at {where!r} given twice")
            seen.add((name, where))
            row.values.append((corner, where, value))


def parse_where(where, row, corners, place):
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"{place}: cannot read where {where!r}")
    corner = match["corner"]
    if corner not in corners or corner not in row.corners:
        raise DatasheetError(f"{place}: corner {corner!r} is not one of row {row.name}")
    if match["statistic"] and (match["statistic"] != row.statistic or int(match["count"]) != row.samples):
        raise DatasheetError(f"{place}: {where!r} does not match the statistic of row {row.name}")
    if match["statistic"] is None and row.statistic:
        raise DatasheetError(f"{place}: row {row.name} takes a statistic, not {where!r}")
    if match["sample"] and not row.samples:
        raise DatasheetError(f"{place}: row {row.name} has no samples, not {where!r}")
    for setting in (match["at"] or "").split():
        key = setting.split("=")[0]
        if key not in row.at:
            raise DatasheetError(f"{place}: {key} is not a parameter of row {row.name}")
    return corner


def read_table(path, rows):
    """Status of each row as signoff printed it, matched to the rows in order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    cells = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = TABLE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path} line {number}: not a table line: {line!r}")
        # signoff writes a pipe inside a cell as \|, so only bare pipes split cells.
        cells.append([cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", match[1])])
    if len(cells) < 2 or cells[0][:2] != ["Row", "Limit"] or cells[0][-1] != "Status":
        raise DatasheetError(f"{path}: no table header of Row, Limit, ..., Status")
    body = cells[2:]
    if len(body) != len(rows):
        raise DatasheetError(f"{path}: {len(body)} rows against {len(rows)} in the configuration")
    for row, entry in zip(rows, body):
        if len(entry) != len(cells[0]) or entry[0] != row.about:
            raise DatasheetError(f"{path}: row {entry[0]!r} where {row.name} ({row.about!r}) was expected")
        row.measured_status = entry[-1]


def read_report(path, rows):
    """Notes of the run's report.json on rows left with no figure; the report is optional."""
    if not path.is_file():
        return
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the spec items ({error})") from None
    texts = {item.get("name"): item.get("text") for item in items}
    for row in rows:
        if not row.values and texts.get(row.name):
            row.run_note = texts[row.name]


def check_sources(run, rows):
    """Each bench's cells.spice in the run holds the extracted lpf_core exactly when the map says so."""
    for bench in sorted({row.bench for row in rows}):
        if bench not in SOURCES:
            raise DatasheetError(f"bench {bench} has no entry in the source map of sweeps/datasheet.py")
        netlists = sorted((run / bench).glob("*/cells.spice"))
        if not netlists:
            continue
        text = netlists[0].read_text()
        extracted = bool(re.search(r"^\* lpf_core, extracted", text, re.MULTILINE))
        if extracted != (SOURCES[bench][0] in (EXTRACTED_CORE, MODEL)):
            state = "includes" if extracted else "lacks"
            raise DatasheetError(f"{netlists[0]} {state} the extracted lpf_core, against the source map")


def read_log(path):
    """Figures printed as "name = value" in a bench's log; a value that is not a number fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = LOG_FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: cannot read {line!r}") from None
    return figures


def tuned_points(run, corners):
    points = []
    for corner in corners:
        figures = read_log(run / "pass" / corner / "command.log")
        missing = [key for key in ("vtune_v", "fc_mhz", "err_db") if key not in figures]
        if missing:
            raise DatasheetError(f"{run / 'pass' / corner / 'command.log'} lacks {', '.join(missing)}")
        points.append((corner, figures))
    return points


# JUDGING

def judge(row):
    """Per-corner worst, overall worst, margin and status of one row."""
    if not row.values:
        if row.pending is None:
            raise DatasheetError(f"row {row.name} has no value in the run and is not on the pending list")
        if row.measured_status != "not measured":
            raise DatasheetError(f"row {row.name} has no value, but the table says {row.measured_status!r}")
        return {}, None, None, "pending, no figure"

    if row.measured_status == "not measured":
        raise DatasheetError(f"row {row.name} has values, but the table says it was not measured")
    per_corner = {}
    for corner in row.corners:
        here = [entry for entry in row.values if entry[0] == corner]
        if here:
            per_corner[corner] = row.worst(here)
    worst = row.worst(row.values)
    margin = row.margin(worst[2])
    met = margin >= 0
    printed_met = row.measured_status.startswith("met")
    if met != printed_met:
        raise DatasheetError(f"row {row.name}: margin {margin:g} against the table's {row.measured_status!r}")

    if row.stretch:
        status = "stretch, met" if met else "stretch, missed"
    elif met:
        status = "met" if row.pending is None else "met, still on the pending list"
    else:
        status = "missed" if row.pending is None else "pending"
    return per_corner, worst, margin, status


# WRITING

def number(value):
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    return f"at most {row.maximum:g}{unit}"


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def results_table(rows, corners):
    lines = []
    for row in rows:
        per_corner, worst, margin, status = judge(row)
        cells = [f"`{row.name}`", limit_text(row)]
        cells += [number(per_corner[corner][2]) if corner in per_corner else "" for corner in corners]
        if worst is None:
            cells += ["no figure", "", f"{status} ({row.pending.split(';')[0]})"]
        else:
            cells += [number(margin), worst[1], status]
        cells.append(SOURCES[row.bench][0])
        lines.append(cells)
    header = ["Row", "Limit", *corners, "Margin", "Worst at", "Status", "Source"]
    return markdown_table(header, lines)


def conditions(row):
    parts = []
    if row.at:
        settings = []
        for key, value in row.at.items():
            values = value if isinstance(value, list) else [value]
            settings.append(f"{key} = {', '.join(str(item) for item in values)}")
        parts.append("at " + " and ".join(settings))
    if tuple(row.corners) != CORNERS:
        parts.append(", ".join(row.corners) + " only")
    else:
        parts.append("every corner")
    if row.samples:
        kind = row.statistic or "worst sample"
        parts.append(f"{row.samples} mismatch samples, {kind}")
    else:
        parts.append("without mismatch")
    if row.stretch:
        parts.append("stretch, gates nothing")
    return ", ".join(parts)


def definitions_table(rows):
    lines = [[f"`{row.name}`", row.about, f"`{row.figure}`", conditions(row)] for row in rows]
    return markdown_table(["Row", "Measured", "Figure", "Conditions"], lines)


def pending_list(rows, others):
    items = []
    for row in rows:
        if row.pending is None:
            continue
        note = f" The run reports: {row.run_note.rstrip('.')}." if row.run_note else ""
        items.append(f"- `{row.name}`: {row.pending.rstrip('.')}.{note}")
    items += [f"- `{key}`: {reason}" for key, reason in others]
    return "\n".join(items) if items else "Nothing is pending."


def corners_table(corners):
    lines = []
    for name, corner in corners.items():
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "typical, typical"
        lines.append([name, corner["process"], f"{corner['vdd']:.2f}", corner["temp"], passives])
    return markdown_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "res, cap"], lines)


def sources_table(rows):
    used = {row.bench for row in rows}
    benches = [bench for bench in SOURCES if bench in used]
    lines = [[f"`{bench}`", SOURCES[bench][0], SOURCES[bench][1]] for bench in benches]
    return markdown_table(["Bench", "Source", "What it runs"], lines)


def tuning_table(points):
    lines = []
    for corner, figures in points:
        vtune = figures["vtune_v"]
        lines.append([corner, f"{vtune:.4f}", f"{2.8 * vtune:.3f}", f"{figures['fc_mhz']:.2f}",
                      f"{figures['err_db']:.2f}"])
    return markdown_table(["Corner", "vtune (V)", "2.8 x vtune (V)", "fc (MHz)", "Passband error, no mismatch (dB)"],
                          lines)


def figure_description(path):
    with Image.open(path) as image:
        return image.info.get("Description")


def figures_list(doc):
    items = []
    for name, title, fallback in FIGURES:
        path = doc / name
        if not path.is_file():
            continue
        sentence = figure_description(path) or fallback
        if not sentence:
            raise DatasheetError(f"{path} carries no Description naming the run that made it")
        items.append(f"![{title}]({name})\n\n{sentence}")
    return "\n\n".join(items) if items else "No figure has been made yet."


def render(template, run, config_path, pending_path, doc):
    name, corners, rows = load_configuration(config_path)
    others = read_pending(pending_path, name, rows)
    read_values(run / "values.csv", corners, rows)
    read_table(run / "table.md", rows)
    read_report(run.parent / "report.json", rows)
    check_sources(run, rows)
    points = tuned_points(run, [corner for corner in CORNERS if corner in corners])
    names = list(corners)
    try:
        return string.Template(template).substitute(
            run=display(run), corners=corners_table(corners), sources=sources_table(rows),
            specification_rows=results_table([row for row in rows if not row.own], names),
            own_rows=results_table([row for row in rows if row.own], names),
            definitions=definitions_table(rows), pending=pending_list(rows, others),
            tuning=tuning_table(points), figures=figures_list(doc),
        )
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"template: {error}") from None


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from a sign-off run.")
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of the run (values.csv, table.md)")
    parser.add_argument("--config", type=Path, default=CONFIGURATION)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    run, config, pending, template, output = (
        path if path.is_absolute() else ROOT / path
        for path in (arguments.run, arguments.config, arguments.pending, arguments.template, arguments.output)
    )
    if (run / "spec" / "values.csv").is_file():
        run = run / "spec"
    try:
        if not run.is_dir():
            raise DatasheetError(f"no run folder {run}")
        try:
            text = template.read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {template}: {error.strerror}") from None
        datasheet = render(text, run, config, pending, output.parent)
        try:
            output.write_text(datasheet)
        except OSError as error:
            raise DatasheetError(f"cannot write {output}: {error.strerror}") from None
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {display(output)} from {display(run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

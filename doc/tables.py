"""Generates the datasheet's tables of rows from the spec/values.csv of the signoff runs given."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"
MODEL_BEGIN = "<!-- model: begin -->"
MODEL_END = "<!-- model: end -->"

# the model bench's figures in the datasheet, with their words
MODEL_FIGURES = [
    ("s21_db", "S21 at 4 GHz, model (dB)"),
    (None, "S21 at 4 GHz, whole amplifier on transistors (dB)"),
    ("s21_err_db", "model's error at 4 GHz (dB)"),
    ("s21_min_db", "S21, least in band, model (dB)"),
    ("nf_max_db", "noise figure, most in band, model (dB)"),
    ("iip3_dbm", "IIP3 at 4 GHz, model (dBm)"),
    ("stage1_iip3_dbm", "stage 1 alone, referred to the input (dBm)"),
    ("stage2_iip3_dbm", "stage 2 alone, referred to the input (dBm)"),
    ("slope_g2_db_per_v", "gain against g2 (dB/V)"),
    ("g2_tau_ns", "g2 time constant after release (ns)"),
    ("t_settle_ns", "tone within 1 dB after en, model (ns)"),
    ("s21_low_db", "low gain: S21 at 4 GHz, model (dB)"),
    ("s21_low_err_db", "low gain: model's error at 4 GHz (dB)"),
    ("nf_low_max_db", "low gain: noise figure, most in band, model (dB)"),
    ("iip3_low_dbm", "low gain: IIP3 at 4 GHz, model (dBm)"),
    ("stage1_iip3_low_dbm", "low gain: stage 1 alone, referred to the input (dBm)"),
    ("stage2_iip3_low_dbm", "low gain: stage 2 alone, referred to the input (dBm)"),
]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+) ")
REFERENCE_LINE = re.compile(r"^reference: whole amplifier on transistors, S21 at 4 GHz (\S+) dB,")

# the README's summary: the specification's rows, worst over their corners
README_BEGIN = "<!-- results: begin -->"
README_END = "<!-- results: end -->"
SUMMARY = [
    ("s21_band", "S21, least in band"),
    ("nf_band", "Noise figure, most in band"),
    ("s11_band", "S11, most in band"),
    ("mu_wide", "mu, least from 10 MHz to 20 GHz"),
    ("p_active", "Active supply power"),
    ("i_sleep", "Power-down current (vdd, iref, vddd)"),
    ("t_settle", "Tone within 1 dB after the enable edge"),
    ("t_settle_rewake", "The same after a one-cycle and a 16 us sleep"),
    ("t_ready", "ready after the enable edge"),
    ("ready_after_settle", "ready after the tone has settled"),
    ("model_s21", "Model's S21 at 4 GHz against the transistors"),
    ("iip3_model", "Model's IIP3 at 4 GHz (stretch)"),
    ("nf_typ_stretch", "Noise figure at tt (stretch)"),
    ("step", "Low gain: step below high gain at 4 GHz"),
    ("s21_low", "Low gain: S21, least in band"),
    ("s11_low", "Low gain: S11, most in band"),
    ("nf_low", "Low gain: noise figure, most in band"),
    ("iip3_model_low", "Low gain: model's IIP3 at 4 GHz"),
    ("compression_low", "Low gain: compression of a -20 dBm tone"),
    ("p_active_low", "Low gain: active power over the high gain's"),
    ("i_sleep_low", "Low gain: power-down current"),
    ("t_settle_low", "Low gain: tone within 1 dB after the enable edge"),
    ("t_change", "Tone within 1 dB of its new level after a gain change"),
]

# figures that come from elsewhere than the transistors
SOURCES = {
    "seq_bench": "RTL and kit-cell netlist (Icarus)",
    "seq_reset": "RTL and kit-cell netlist (Icarus)",
    "model": "Python model",
    "flow": "stock OpenROAD flow",
}
EXTRACTED = "transistors, blocks extracted"
KIT_CELLS = "transistors, blocks extracted, the kit's logic cells from their SPICE netlists"
PART_SCHEMATIC = "transistors, some blocks from schematics"


class TableError(Exception):
    pass


def ci_description(run):
    """Words naming a run of .ci/run, from the record it writes beside the sign-off folders."""
    record = run.parent / "ci.txt"
    if not record.is_file():
        raise TableError(f"{run}: no {record}, which .ci/run writes; only its runs go in the datasheet")
    fields = dict(line.split(None, 1) for line in record.read_text().splitlines() if line.strip())
    missing = [key for key in ("commit", "date") if key not in fields]
    if missing:
        raise TableError(f"{record}: no {' or '.join(missing)} line")
    return (f"`signoff run signoff/{run.name}.toml` in .ci/run of commit {fields['commit'][:7]} "
            f"({fields['date']})")


def shown(path):
    """A run's file as the project sees it, from build/ on."""
    parts = path.parts
    return Path(*parts[parts.index("build"):]) if "build" in parts else path


def run_files(run):
    """RUN/spec/values.csv and RUN/netlists, as signoff sim and signoff run leave them."""
    spec = run / "spec" if (run / "spec").is_dir() else run
    values = spec / "values.csv"
    if not values.is_file():
        raise TableError(f"{run}: no spec/values.csv")
    return values, spec.parent / "netlists"


def read_rows():
    limits = tomllib.loads((ROOT / "signoff" / "schwake.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "schwake.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    cells = config["library"]["cells"] + [cell["name"] for cell in config.get("cell", [])]
    return corners, sorted(set(cells)), limits["spec"], config.get("spec", [])


def read_pending():
    """Rows that signoff/pending lists as not met yet (schwake:spec:ROW)."""
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        match = re.match(r"schwake:spec:(\w+)\s", line)
        if match:
            rows.add(match.group(1))
    return rows


def read_values(path, run, corners):
    values = {}
    netlists = set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, 2):
            # a row run at a bench parameter (at = {low = 1}) reads "tt low=1.0"
            match = re.fullmatch(r"(\w+)((?: \w+=[-+.\w]+)*)(?: sample (\d+))?", entry["where"])
            if not match or match.group(1) not in corners:
                raise TableError(f"{path}:{line}: cannot read where = {entry['where']!r}")
            try:
                value = float(entry["value"])
                at = parameters(match.group(2))
            except ValueError:
                raise TableError(f"{path}:{line}: cannot read {entry['where']!r} = {entry['value']!r}") from None
            key = (entry["row"], match.group(1), at)
            values.setdefault(key, []).append((match.group(3) is not None, value, run,
                                               entry["netlist"]))
            netlists.add(entry["netlist"])
    if not values:
        raise TableError(f"{path}: no values")
    return values, netlists


def parameters(text):
    """The bench parameters of a run as a sorted tuple of (name, value), empty for the default run."""
    pairs = [item.split("=") for item in text.split()]
    return tuple(sorted((name, float(value)) for name, value in pairs))


def row_at(row):
    return tuple(sorted((name, float(value)) for name, value in row.get("at", {}).items()))


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_note(folder, cells):
    """Which library cells a run simulated from layout and which from schematic."""
    if not folder.is_dir():
        return None
    layout = [cell for cell in cells if (folder / f"{cell}.spice").is_file()]
    schematic = [cell for cell in cells if (folder / f"{cell}.schematic.spice").is_file()]
    parts = []
    if layout:
        owner = "its" if len(layout) == 1 else "their"
        parts.append(f"{listed(layout)} from {owner} extraction")
    if schematic:
        owner, plural = ("its", "") if len(schematic) == 1 else ("their", "s")
        parts.append(f"{listed(schematic)} from {owner} schematic{plural}")
    return ", ".join(parts) if parts else None


def model_logs(run, corners):
    """RUN/spec/model/CORNER/command.log, where the model bench printed its figures."""
    spec = run / "spec" if (run / "spec").is_dir() else run
    logs = {corner: spec / "model" / corner / "command.log" for corner in corners}
    missing = [str(path) for path in logs.values() if not path.is_file()]
    if missing:
        raise TableError(f"no model bench output: {', '.join(missing)}")
    return logs


def read_model(path):
    figures, reference = {}, None
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: cannot read {line!r}") from None
        match = REFERENCE_LINE.match(line)
        if match:
            reference = float(match.group(1))
    wanted = [name for name, _ in MODEL_FIGURES if name]
    missing = [name for name in wanted if name not in figures]
    if missing or reference is None:
        raise TableError(f"{path}: no {', '.join(missing) or 'reference line'}")
    return figures, reference


def model_table(run, description, corners):
    logs = model_logs(run, corners)
    read = {corner: read_model(path) for corner, path in logs.items()}
    lines = [MODEL_BEGIN,
             f"<!-- Generated by doc/tables.py from {shown(run)}; remake it, do not edit -->", "",
             f"From the model bench in {description}:", "",
             "| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name, words in MODEL_FIGURES:
        values = [read[corner][0][name] if name else read[corner][1] for corner in corners]
        lines.append(f"| {words} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    lines.append(MODEL_END)
    return "\n".join(lines)


def summary(rows, corners, values, description):
    """The README's table: each row at tt and at its worst corner."""
    by_name = {row["name"]: row for row in rows}
    lines = [README_BEGIN,
             "<!-- Generated by doc/tables.py; remake it, do not edit -->", "",
             f"From {description}. The datasheet gives every row at each corner.", "",
             "| Row | Limit | tt | Worst | Where |", "|---|---|---|---|---|"]
    for name, words in SUMMARY:
        if name not in by_name:
            raise TableError(f"no row {name} in signoff/")
        row = by_name[name]
        limits = [row[key] for key in ("min", "max") if key in row]
        found = [(corner, value) for corner in corners
                 for sampled, value, _, _ in values.get((name, corner, row_at(row)), [])
                 if not sampled]
        if not found:
            raise TableError(f"row {name} has no value in the run")
        worst_corner, worst = min(found, key=lambda entry: margin(row, entry[1]))
        typical = [value for corner, value in found if corner == "tt"]
        tt = number(typical[0], limits) if typical else ""
        where = worst_corner if len(found) > 1 else "tt only"
        unit = row.get("unit", "")
        lines.append(f"| {words} | {limit_text(row)} | {tt} {unit} | {number(worst, limits)} {unit} "
                     f"| {where} |".replace("  |", " |"))
    lines.append(README_END)
    return "\n".join(lines)


def replace_between(document, begin, end, text, path):
    if document.count(begin) != 1 or document.count(end) != 1:
        raise TableError(f"{path}: needs exactly one {begin} and one {end}")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return head + text + tail


# formatting

def number(value, limits):
    if value == round(value) and abs(value) < 1e9:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    if any(float(text) == limit for limit in limits):
        text = f"{value:.6g}"
    return text


def limit_text(row):
    unit = row.get("unit", "")
    if unit and unit != "%":
        unit = " " + unit
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def margin(row, value):
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


def cell(row, entries, several_runs, pending):
    limits = [row[key] for key in ("min", "max") if key in row]
    sampled = [entry for entry in entries if entry[0]]
    nominal = [entry for entry in entries if not entry[0]]
    chosen = sampled if row.get("samples") else nominal
    if not chosen:
        return "pending" if row["name"] in pending else "not run"
    _, value, run, _ = min(chosen, key=lambda entry: margin(row, entry[1]))
    text = number(value, limits)
    if row.get("samples"):
        text += f" (worst of {len(chosen)})"
    if several_runs:
        text += f" [{run}]"
    return text


def table(rows, corners, values, several_runs, pending, blocks_extracted):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | From |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        # mismatch rows run at the typical corner unless they name their own
        wanted = row.get("corners", ["tt"] if row.get("samples") else corners)
        key = (row["name"], row_at(row))
        cells = [cell(row, values.get((key[0], corner, key[1]), []), several_runs, pending)
                 if corner in wanted else "" for corner in corners]
        bench = row["figure"].split(".")[0]
        kinds = {entry[3] for corner in corners
                 for entry in values.get((key[0], corner, key[1]), [])}
        if kinds <= {"layout", "configured"}:
            source = SOURCES.get(bench, EXTRACTED)
        else:
            source = SOURCES.get(bench, KIT_CELLS if blocks_extracted else PART_SCHEMATIC)
        lines.append(f"| {row['about']} (`{row['name']}`) | {limit_text(row)} | "
                     + " | ".join(cells) + f" | {source} |")
    return lines


def generate(runs, corners, cells, locked, own):
    values = {}
    described = []
    extracted = True
    for index, (folder, description) in enumerate(runs, 1):
        path, netlists = run_files(folder)
        extracted &= all((netlists / f"{cell}.spice").is_file() for cell in cells)
        found, kinds = read_values(path, index, corners)
        for key, entries in found.items():
            if key in values:
                raise TableError(f"{path}: row {key[0]} at {key[1]} {key[2]} is also in an earlier run")
            values[key] = entries
        note = netlist_note(netlists, cells)

        # command benches print "configured"; every other row simulated the library's cells
        if note is None and kinds - {"configured"}:
            raise TableError(f"{folder}: no netlists/ that tells which cells were extracted")
        text = f"{description} (`{shown(path)}`)"
        if note:
            text += f", with {note}"
        described.append(text)

    several = len(runs) > 1
    files = ", ".join(str(shown(run_files(folder)[0])) for folder, _ in runs)
    lines = [BEGIN, f"<!-- Generated by doc/tables.py from {files}; remake it, do not edit -->",
             ""]
    if several:
        lines.append("The figures come from these runs, named by the number after each figure:")
        lines.append("")
        lines += [f"{index}. {text}." for index, text in enumerate(described, 1)]
    else:
        lines.append(f"The figures come from {described[0]}.")
    lines += ["", "Rows of the schwake specification and of the sign-off:", ""]
    pending = read_pending()
    lines += table(locked, corners, values, several, pending, extracted)
    lines += ["", "The project's own rows:", ""]
    lines += table(own, corners, values, several, pending, extracted)
    lines.append(END)
    return "\n".join(lines), values, described[0]


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--run", action="append", required=True, type=Path, metavar="FOLDER",
                           help="a signoff run folder that .ci/run left")
    arguments.add_argument("--model", type=Path, metavar="FOLDER",
                           help="a run whose model bench ran at every corner, for the model's table")
    arguments.add_argument("--doc", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments.add_argument("--readme", type=Path, default=ROOT / "README.md")
    options = arguments.parse_args(argv)

    try:
        corners, cells, locked, own = read_rows()
        runs = [(folder, ci_description(folder)) for folder in options.run]
        text, values, description = generate(runs, corners, cells, locked, own)
        document = replace_between(options.doc.read_text(), BEGIN, END, text, options.doc)
        readme = replace_between(options.readme.read_text(), README_BEGIN, README_END,
                                 summary(locked + own, corners, values, description),
                                 options.readme)
        if options.model:
            document = replace_between(document, MODEL_BEGIN, MODEL_END,
                                       model_table(options.model, ci_description(options.model),
                                                   corners), options.doc)
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    options.doc.write_text(document)
    options.readme.write_text(readme)
    print(f"wrote the rows into {options.doc} and the summary into {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

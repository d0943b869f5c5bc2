import json
import math
import subprocess
from pathlib import Path

import jinja2
import pandas as pd

from . import kit
from .kit import corner_tables
from .spice import value as spice_value

TEMPLATE = Path(__file__).resolve().parent / "templates" / "datasheet.md.j2"
TYPICAL = "tt_1v80_27"
# Paths whose last commit is the design that a sign-off run judged
DESIGN_PATHS = ("designs/csa/csa.spice", "designs/csa/layout", "designs/layout", "benches/csa", "signoff/csa.toml",
                "signoff/csa.limits.toml", "lef/csa.lef", "tests/faults")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
CHARACTERISATION = ("commit", "baseline", "linear_range", "pileup", "plots")


class DatasheetError(Exception):
    pass


# INPUTS

def read_json(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{what} {path} is not JSON ({error})") from None


def read_toml(path, what):
    return kit.read_toml(path, what, DatasheetError)


def number(value, where):
    """A finite float from a report, or one line naming where it stood."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return result


def read_report(path):
    report = read_json(path, "report")
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"report {path} has no verdict")
    if report["verdict"] != "PASS":
        raise DatasheetError(f"report {path} has the verdict SIGNOFF {report['verdict']}, not SIGNOFF PASS")
    for key in ("figures", "version"):
        if key not in report:
            raise DatasheetError(f"report {path} has no {key} section")
    figures = report["figures"]
    if not isinstance(figures, dict):
        raise DatasheetError(f"report {path}: figures is not a table")
    for key in ("csa.area_um2", "csa.wiring_fF"):
        if key not in figures:
            raise DatasheetError(f"report {path} has no figure {key}")
        figures[key] = number(figures[key], f"report {path}, figure {key}")
    return report


def read_table(path):
    """The sign-off's spec/table.md as a frame, one row per line of the table."""
    try:
        frame = pd.read_csv(path, sep="|", skipinitialspace=True, dtype=str, keep_default_na=False)
    except OSError as error:
        raise DatasheetError(f"cannot read table {path}: {error.strerror}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise DatasheetError(f"table {path} is not a markdown table ({str(error).splitlines()[0]})") from None
    frame = frame.loc[:, [column for column in frame.columns if not column.startswith("Unnamed")]]
    frame.columns = [column.strip() for column in frame.columns]
    missing = [column for column in TABLE_COLUMNS if column not in frame.columns]
    if missing:
        raise DatasheetError(f"table {path} has no column {', '.join(missing)}")
    frame = frame.apply(lambda column: column.str.strip())
    return frame[~frame["Row"].str.fullmatch(r"-+")].reset_index(drop=True)


def read_values(path):
    try:
        frame = pd.read_csv(path, dtype={"row": str, "where": str, "unit": str})
    except OSError as error:
        raise DatasheetError(f"cannot read values {path}: {error.strerror}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise DatasheetError(f"values {path} is not CSV ({str(error).splitlines()[0]})") from None
    for column in ("row", "where", "value"):
        if column not in frame.columns:
            raise DatasheetError(f"values {path} has no column {column}")
    frame["value"] = [number(value, f"values {path}, row {row} at {where}")
                      for value, row, where in zip(frame["value"], frame["row"], frame["where"])]
    return frame


# ROWS

def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"≥ {spec['min']:g} {unit}".strip()
    return f"≤ {spec['max']:g} {unit}".strip()


def headroom(value, spec):
    """Share of the limit left, the least of both sides for a window."""
    left = []
    if "min" in spec:
        left.append((value - spec["min"]) / abs(spec["min"]))
    if "max" in spec:
        left.append((spec["max"] - value) / abs(spec["max"]))
    return min(left)


def row_figures(spec, table, values, path):
    """Worst with its corner, typical and best of one row."""
    matches = table[table["Row"] == spec.get("about", spec["name"])]
    if len(matches) != 1:
        raise DatasheetError(f"table {path} has no row for {spec['name']}")
    line = matches.iloc[0]
    worst = number(line["Worst"], f"table {path}, row {spec['name']}, worst")
    runs = values[values["row"] == spec["name"]]
    if runs.empty:
        raise DatasheetError(f"values of the sign-off have no row {spec['name']}")
    typical = runs[runs["where"].str.match(rf"{TYPICAL}( |$)") & ~runs["where"].str.contains("sample")]
    best_value = None
    if "statistic" not in spec and ("min" in spec or "max" in spec):
        best_value = max(runs["value"], key=lambda value: headroom(value, spec))
    return {
        "name": spec["name"], "about": spec.get("about", ""), "limit": limit_text(spec) if ("min" in spec or "max" in spec) else "",
        "unit": spec.get("unit", ""), "worst": worst, "where": line["Where"], "status": line["Status"],
        "typical": [(where.removeprefix(TYPICAL).strip(), value) for where, value in zip(typical["where"], typical["value"])],
        "best": best_value,
    }


def spec_rows(limits, table, values, path, sizing):
    binding, stretch = [], []
    for spec in limits.get("spec", []):
        figures = row_figures(spec, table, values, path)
        corner = figures["where"].split()[0].rstrip(",")
        predicted = sizing["rows"].get(spec["name"], {}).get("corners", {})
        figures["predicted"] = number(predicted[corner], f"sizing, row {spec['name']} at {corner}") \
            if corner in predicted else None
        (stretch if spec.get("stretch") else binding).append(figures)
    if not binding:
        raise DatasheetError("the limits hold no binding row")
    return binding, stretch


# DESIGN COMMIT

def design_commit(root):
    """Short hash and date of the last commit that changed what the sign-off judged, and whether
    the tree holds changes to it that are not committed."""
    def git(*args):
        try:
            result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise DatasheetError(f"git did not answer ({error})") from None
        if result.returncode != 0:
            raise DatasheetError(f"git {' '.join(args[:2])} failed: {result.stderr.strip().splitlines()[:1]}")
        return result.stdout.strip()

    line = git("log", "-1", "--format=%h %cs", "--", *DESIGN_PATHS)
    if not line:
        raise DatasheetError("git knows no commit of the design")
    commit, date = line.split()
    modified = bool(git("status", "--porcelain", "--untracked-files=no", "--", *DESIGN_PATHS))
    return {"commit": commit, "date": date, "modified": modified}


# CHARACTERISATION

def read_characterisation(path):
    record = read_json(path, "characterisation")
    if not isinstance(record, dict):
        raise DatasheetError(f"characterisation {path} is not a table")
    for key in CHARACTERISATION:
        if key not in record:
            raise DatasheetError(f"characterisation {path} has no {key} section")
    return record


# OUTPUT

def render(context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False, trim_blocks=True, lstrip_blocks=True)
    environment.filters["figure"] = lambda value, digits=4: f"{value:.{digits}g}"
    try:
        return environment.get_template(TEMPLATE.name).render(context)
    except jinja2.TemplateError as error:
        raise DatasheetError(f"template {TEMPLATE.name}: {error}") from None


def write(path, text):
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    partial.replace(path)


def build(report_path, spec_folder, limits_path, sizing_path, characterisation_path, run):
    """The datasheet's text from a sign-off run; RUN names the design's commit, date and state."""
    report = read_report(report_path)
    table = read_table(Path(spec_folder) / "table.md")
    values = read_values(Path(spec_folder) / "values.csv")
    limits = read_toml(limits_path, "limits")
    corners = corner_tables(limits, limits_path, DatasheetError)
    sizing = read_json(sizing_path, "sizing")
    for key in ("bias", "load", "window", "rows"):
        if key not in sizing:
            raise DatasheetError(f"sizing {sizing_path} has no {key} section")
    binding, stretch = spec_rows(limits, table, values, Path(spec_folder) / "table.md", sizing)
    characterisation = read_characterisation(characterisation_path)
    titles = {"step_response": "Step response at tt and at the corners of the worst peak and return",
              "loop_gain": "Loop gain and phase at tt", "noise_density": "Noise at the shaper's output at tt",
              "supply_gain": "Gain from vdd to out at 10 and 50 fF, tt"}
    for plot in characterisation["plots"]:
        if not isinstance(plot, dict) or not {"name", "path", "caption"} <= set(plot):
            raise DatasheetError(f"characterisation {characterisation_path}: a plot lacks its name, path or caption")
        plot["title"] = titles.get(plot["name"], plot["name"].replace("_", " "))
        plot["link"] = Path(plot["path"]).relative_to("designs/csa").as_posix()
    window_rows = [spec for spec in limits.get("spec", []) if spec["name"].endswith("_ikrum_window")]
    try:
        bandgap = sorted({spice_value(value) for spec in window_rows for value in
                          (spec["at"]["ik"] if isinstance(spec["at"]["ik"], list) else [spec["at"]["ik"]])})
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"limits {limits_path}: a window row holds Ikrum at no SPICE current") from None
    if not bandgap:
        raise DatasheetError(f"limits {limits_path} hold no row at the bandgap's Ikrum window")
    context = {
        "run": run, "signoff_version": report["version"], "corners": corners, "binding": binding, "stretch": stretch,
        "sizing": sizing, "bandgap": bandgap, "area": report["figures"]["csa.area_um2"],
        "wiring": report["figures"]["csa.wiring_fF"], "characterisation": characterisation,
        "supply": (min(c["vdd"] for c in corners), max(c["vdd"] for c in corners)),
        "temperature": (min(c["temp"] for c in corners), max(c["temp"] for c in corners)),
    }
    return render(context)


def check_inputs(report, root):
    """The run must have judged the files of this tree: each input the report hashes that the
    tree holds outside build/ must hash the same."""
    import hashlib
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the report names no inputs, so its tree cannot be told")
    for name, digest in inputs.items():
        if name.startswith("build/"):
            continue
        path = Path(root) / name
        if not path.is_file():
            raise DatasheetError(f"the report judged {name}, which this tree does not hold")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"the report judged another {name} than this tree holds; run signoff again")


def run(report, spec, limits, sizing, characterisation, out, record=None, replay=None, root="."):
    """cobsizer datasheet csa: write the datasheet and return the line to print.

    RECORD is a folder that receives the run's files and the design's commit, from which REPLAY
    writes the same datasheet again without the run's tree."""
    import shutil
    if replay:
        folder = Path(replay)
        report, spec, characterisation = folder / "report.json", folder, folder / "characterisation.json"
        stamp = read_json(folder / "stamp.json", "stamp")
        if not isinstance(stamp, dict) or not {"commit", "date", "modified"} <= set(stamp):
            raise DatasheetError(f"stamp {folder / 'stamp.json'} lacks the commit, its date or its state")
    else:
        check_inputs(read_report(report), root)
        stamp = design_commit(root)
    write(out, build(report, spec, limits, sizing, characterisation, stamp))
    if record:
        folder = Path(record)
        folder.mkdir(parents=True, exist_ok=True)
        sources = {"report.json": report, "table.md": Path(spec) / "table.md", "values.csv": Path(spec) / "values.csv",
                   "characterisation.json": characterisation}
        for name, source in sources.items():
            shutil.copyfile(source, folder / name)
        write(folder / "stamp.json", json.dumps(stamp, indent=1) + "\n")
    return f"datasheet: wrote {out} from the sign-off of commit {stamp['commit']}{' (modified)' if stamp['modified'] else ''}"

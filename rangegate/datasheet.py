# ----------------------------------------------------------------
# datasheet.py
# Characteristics tables and plots of the datasheet
# ----------------------------------------------------------------
"""python3 -m rangegate.datasheet SPEC_FOLDER MODEL_FOLDER RUN_NAME MODEL_RUN_NAME"""
import csv
import fnmatch
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from . import model
from .trim import chain_delay
from .waves import WaveError, column, read_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/rangegate.toml"
PENDING = ROOT / "signoff/pending"
CONFIG_NAME = "rangegate"

# Configurations whose rows join the range gate's. signoff writes each one's
# spec folder beside the range gate's.
OTHER_CONFIGS = [(ROOT / "signoff/recalibration.toml", "recalibration")]
OUTPUT = ROOT / "doc/characteristics.rst"
PLOTS = ROOT / "doc/plots"

TYPICAL = "tt"
PROCESSES = {"tt": "typical", "ss": "slow", "ff": "fast"}
UNTRIMMED_TRIM = 32
TRIM_CODES = 64

# Rows added after the CI run at 9eae654, now in the recalibration
# configuration. Until a run holds them they print as not in this run.
NEW_SINCE_RUN = ["recal_delay_code0", "recal_trim_step", "recal_cycles", "recal_acknowledge",
                 "recal_function"]

# ---------------------------------------------------------------- row presentation

GROUPS = [
    ("Delay after calibration", ["top", "recal"]),
    ("Trim",                    ["trim", "trim_dac", "settle"]),
    ("Ring",                    ["ring"]),
    ("Mismatch",                ["mismatch"]),
    ("Noise and drift",         ["jitter", "drift"]),
    ("Supply",                  ["supply"]),
    ("Headroom",                ["headroom"]),
    ("Model",                   ["model"]),
    ("Logic and flow",          ["logic", "flow"]),
]

# signoff labels every analog figure "schematic". The benches below run the
# drawn starved cells and code DAC from their extracted layouts.
SOURCES = {
    "top":      "extracted core",
    "recal":    "extracted core",
    "trim":     "extracted core",
    "ring":     "extracted core",
    "settle":   "extracted core",
    "cell":     "extracted core",
    "kick":     "extracted core",
    "mismatch": "extracted core",
    "drift":    "extracted core",
    "headroom": "extracted core",
    "supply":   "extracted core",
    "jitter":   "estimate from .noise",
    "trim_dac": "schematic",
    "model":    "model",
    "logic":    "RTL",
    "flow":     "routed block",
}

ROWS = {
    "function_typical":   ("Edge errors, typical corner", "calibration and code sweep"),
    "function":           ("Edge errors",                 "calibration and code sweep"),
    "delay_code0":        ("Delay, code 0",               "after calibration, 60 fF load"),
    "cal_cycles":         ("Calibration time",            "reset release to CAL_DONE"),
    "monotonic":          ("Smallest fall per code step", "codes 0 to 31"),
    "delay_code31":       ("Delay, code 31",              "after calibration, 60 fF load"),
    "recal_delay_code0":  ("Delay after recalibration",   "code 0, CODE_IN 31 before CAL_REQ"),
    "recal_trim_step":    ("Trim change on recalibration", "steps either way"),
    "recal_cycles":       ("Recalibration time",          "CAL_REQ rise to CAL_DONE rise"),
    "recal_acknowledge":  ("Recalibration acknowledge",   "CAL_REQ rise to CAL_DONE fall"),
    "recal_function":     ("Edge errors on recalibration", "triggers around CAL_REQ"),
    "trim_step":          ("Largest trim step",           "code-0 delay, adjacent trims"),
    "trim_range_slow":    ("Delay at least trim current", "code 0, trim 0"),
    "trim_range_fast":    ("Delay at most trim current",  "code 0, trim 63"),
    "count_resolution":   ("Trim step over count step",   "ring period, 400 ns window"),
    "trim_current_step":  ("Largest trim current step",   "VNM diode, code 0"),
    "trim_current_range": ("Trim current range",          "trim 63 over trim 0, code 0"),
    "trim_monotonic":     ("Trim current reversals",      "adjacent trims, code 0"),
    "trim_settle_lsb":    ("VSTARVE settling error",      "trim steps of 16, code 0"),
    "ring_startup":       ("Ring start-up",               "enable to period within 1%"),
    "mismatch":           ("Calibrated delay sigma/mean", "code 0, 30 samples"),
    "mismatch_ss_cold":   ("Calibrated delay sigma/mean", "code 0, 30 samples"),
    "jitter":             ("RMS jitter",                  "code 0, 1 kHz to 500 MHz"),
    "jitter_stretch":     ("RMS jitter",                  "code 0, 1 kHz to 500 MHz"),
    "drift_stretch":      ("Delay drift",                 "code 0, 40 C step, no recalibration"),
    "supply_current":     ("Supply current",              "code 31, 20 MHz trigger, ring off"),
    "headroom_starve":    ("Starving device margin",      "Vds over Vdsat, code 31, trim 63"),
    "headroom_switch":    ("Pull-up switch drop",         "at trip point, code 31, trim 63"),
    "headroom_dac":       ("DAC unit margin",             "Vds over Vdsat, code 31, trim 63"),
    "model_agreement":    ("Model delay error",           "largest of 32 codes, calibrated trim"),
    "logic_bench":        ("Logic testbench failures",    "RTL in Icarus"),
    "logic_reset":        ("Unknown outputs after reset", "RTL in Icarus"),
    "flow_setup":         ("Setup slack",                 "flow slow and fast corners, 5% derate"),
    "flow_hold":          ("Hold slack",                  "flow slow and fast corners, 5% derate"),
    "flow_violations":    ("Route violations",            "routed block"),
}


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------- configuration

def load_config(path=CONFIG):
    """Corners, benches and figure rows of the configuration and its locked limits."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = [row for row in limits.get("spec", []) + config.get("spec", []) if "figure" in row]
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no {TYPICAL} corner")
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches:
            raise DatasheetError(f"row {row['name']}: no bench {bench}")
        row["bench"] = bench
        row["corners"] = row.get("corners", list(corners))
    return corners, benches, rows


def pending_rows(path=PENDING, names=(CONFIG_NAME, *(name for _, name in OTHER_CONFIGS))):
    """Row patterns that signoff/pending holds open for these configurations."""
    patterns = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key = line.split()[0].split(":")
        if len(key) == 3 and any(fnmatch.fnmatch(name, key[0]) for name in names) and key[1] == "spec":
            patterns.append(key[2])
    return patterns


def merged(into, more, what):
    """Joins the tables of two configurations, which must not share a key."""
    shared = sorted(set(into) & set(more))
    if shared:
        raise DatasheetError(f"{what}: {', '.join(shared)} in two configurations")
    return {**into, **more}


def may_be_absent(name, pending, new_rows=NEW_SINCE_RUN):
    return name in new_rows or any(fnmatch.fnmatch(name, pattern) for pattern in pending)


# ---------------------------------------------------------------- run results

def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """values.csv as {row: {corner: (value, unit)}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header must hold row, where, value and unit")
        values = {}
        for line_number, line in enumerate(reader, start=2):
            where = f"{path}:{line_number}"
            if None in line.values() or None in line:
                raise DatasheetError(f"{where}: wrong number of fields")
            corner = line["where"].split(",")[0].strip()
            corners = values.setdefault(line["row"], {})
            if corner in corners:
                raise DatasheetError(f"{where}: {line['row']} at {corner} given twice")
            corners[corner] = (parse_number(line["value"], where), line["unit"])
    return values


def read_key_values(path):
    """Lines of name = number, as the benches print them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        if not equals or not name.strip():
            raise DatasheetError(f"{path}:{line_number}: not a line of name = value")
        found[name.strip()] = parse_number(text.strip(), f"{path}:{line_number}")
    return found


def read_statuses(path):
    """signoff's verdict on each row of table.md, by the row's label."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: header must hold Row and Status")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: {len(cells)} cells in a row of {len(header)} columns")
        row = dict(zip(header, cells))
        if statuses.get(row["Row"], row["Status"]) != row["Status"]:
            raise DatasheetError(f"{path}: two verdicts for {row['Row']}")
        statuses[row["Row"]] = row["Status"]
    return statuses


def verdict(status, where):
    """pass or miss from signoff's status text."""
    if status.startswith("met"):
        return "pass"
    if status.startswith("missed"):
        return "miss"
    raise DatasheetError(f"{where}: no value behind the verdict {status!r}")


def model_values(folder, row, corners):
    """A model bench figure at each corner, from its own command.log."""
    figure = row["figure"].split(".", 1)[1]
    values = {}
    for corner in corners:
        found = read_key_values(Path(folder) / corner / "command.log")
        if figure not in found:
            raise DatasheetError(f"{Path(folder) / corner / 'command.log'}: no {figure}")
        values[corner] = (found[figure], row.get("unit", ""))
    return values


# ---------------------------------------------------------------- figures

def corner_summary(values):
    """Least value, typical value and greatest value over the corners of one row."""
    if not values:
        raise DatasheetError("no corner values")
    numbers = [value for value, _ in values.values()]
    typical = values[TYPICAL][0] if TYPICAL in values else None
    return min(numbers), typical, max(numbers)


def sigma_over_mean(numbers):
    numbers = np.asarray(numbers, dtype=float)
    if numbers.size < 2:
        raise DatasheetError("sigma/mean needs two samples or more")
    mean = numbers.mean()
    if not mean > 0:
        raise DatasheetError("sigma/mean needs a positive mean")
    return float(numbers.std(ddof=1) / mean)


def untrimmed_delay(params, code, trim=UNTRIMMED_TRIM):
    """Model delay in seconds at a fixed trim."""
    try:
        return float(model.delay(params, code, trim))
    except (KeyError, model.ModelError) as error:
        raise DatasheetError(f"the model parameters cannot give the untrimmed delay: {error}") from None


def read_model_params(path):
    try:
        return model.read_params(path)
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None


def chain_samples(folder, corner, samples):
    """Chain delays in ns at trim 32 of every mismatch sample at one corner."""
    delays = []
    for sample in range(1, samples + 1):
        path = Path(folder) / "mismatch" / f"{corner}_sample_{sample}" / "post.log"
        found = read_key_values(path)
        if "chain_ns" not in found:
            raise DatasheetError(f"{path}: no chain_ns")
        delays.append(found["chain_ns"])
    return delays


def trim_sweep(folder, vdd):
    """Code-0 delay in ns at every trim code, from the trim testbench's waveforms."""
    delays = []
    for trim in range(TRIM_CODES):
        try:
            table = read_table(Path(folder) / f"chain_{trim}")
            delays.append(chain_delay(column(table, "time"), column(table, "v(trig_source)"),
                                      column(table, "v(out)"), vdd) * 1e9)
        except WaveError as error:
            raise DatasheetError(f"trim {trim}: {error}") from None
    return np.array(delays)


def read_columns(path, names, codes=model.CODES):
    """Columns of a per-code CSV, which must list codes 0 to 31 in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"code", *names} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header must hold code, {', '.join(names)}")
        lines = list(reader)
    found = {name: [] for name in ["code", *names]}
    for line_number, line in enumerate(lines, start=2):
        for name in found:
            found[name].append(parse_number(line[name], f"{path}:{line_number}"))
    if found["code"] != list(range(codes)):
        raise DatasheetError(f"{path}: codes must run from 0 to {codes - 1}")
    return {name: np.array(values) for name, values in found.items()}


# ---------------------------------------------------------------- text

def number(value):
    if value == 0:
        return "0"
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="k")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"max {row['max']:g}{unit}"
    return f"min {row['min']:g}{unit}"


def grid_table(header, rows):
    """A grid table. A row given as a string spans every column."""
    widths = [len(cell) for cell in header]
    for row in rows:
        if not isinstance(row, str):
            widths = [max(width, len(cell)) for width, cell in zip(widths, row)]
    inner = sum(widths) + 3 * (len(widths) - 1)
    longest = max((len(row) for row in rows if isinstance(row, str)), default=0)
    if longest > inner:
        widths[0] += longest - inner
        inner = longest

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    lines = [rule("-"), line(header), rule("=")]
    for row in rows:
        lines.append("| " + row.ljust(inner) + " |" if isinstance(row, str) else line(row))
        lines.append(rule("-"))
    return lines


# ---------------------------------------------------------------- characteristics table

def row_values(row, values, model_folder, pending):
    """The row's values by corner, or None for a row that this run does not hold."""
    if row["bench"] == "model":
        return model_values(model_folder, row, row["corners"])
    found = values.get(row["name"])
    if found is None:
        if may_be_absent(row["name"], pending):
            return None
        raise DatasheetError(f"row {row['name']} is not in values.csv, nor pending, nor new since the run")
    missing = [corner for corner in row["corners"] if corner not in found]
    extra = [corner for corner in found if corner not in row["corners"]]
    if missing or extra:
        raise DatasheetError(f"row {row['name']}: values.csv lacks {missing} and adds {extra}")
    unit = row.get("unit", "")
    for _, given in found.values():
        if given != unit:
            raise DatasheetError(f"row {row['name']}: unit {given!r} in values.csv, {unit!r} in the configuration")
    return found


def characteristics_rows(rows, benches, values, statuses, model_statuses, model_folder, pending):
    grouped = {bench for _, group in GROUPS for bench in group}
    for row in rows:
        if row["bench"] not in grouped or row["bench"] not in SOURCES:
            raise DatasheetError(f"row {row['name']}: bench {row['bench']} has no group or source in rangegate.datasheet")
        if row["name"] not in ROWS:
            raise DatasheetError(f"row {row['name']} has no parameter text in rangegate.datasheet")

    lines, summary = [], {}
    for heading, group in GROUPS:
        members = [row for row in rows if row["bench"] in group]
        if not members:
            continue
        lines.append(f"**{heading}**")
        for row in members:
            parameter, conditions = ROWS[row["name"]]
            if row.get("stretch"):
                parameter += " (stretch)"
            found = row_values(row, values, model_folder, pending)
            if found is None:
                lines.append([parameter, conditions, "-", "not in this run", "-", limit_text(row),
                              SOURCES[row["bench"]], "not in this run"])
                continue

            label = row.get("about", row["name"])
            table = model_statuses if row["bench"] == "model" else statuses
            if label not in table:
                raise DatasheetError(f"row {row['name']}: no verdict in table.md for {label!r}")
            result = verdict(table[label], row["name"])
            if row.get("stretch"):
                result += " (stretch)"

            least, typical, greatest = corner_summary(found)
            summary[row["name"]] = (least, typical, greatest, result)
            if len(found) == 1:
                corner = next(iter(found))
                if "no_corners" not in benches[row["bench"]]:
                    conditions += f", {corner}"
                cells = ["-", number(found[corner][0]), "-"]
            else:
                cells = [number(least), number(typical) if typical is not None else "-", number(greatest)]
            lines.append([parameter, conditions, *cells, limit_text(row), SOURCES[row["bench"]], result])
    return lines, summary


# ---------------------------------------------------------------- untrimmed spread

def untrimmed_rows(spec, model_folder, corners, rows, values):
    """Calibrated figures beside the same figures at the fixed mid trim."""
    by_name = {row["name"]: row for row in rows}
    names = list(corners)

    def nominal(name):
        row = by_name[name]
        return 0.5 * (row["min"] + row["max"])

    def calibrated(name):
        found = values.get(name)
        if found is None or sorted(found) != sorted(names):
            raise DatasheetError(f"row {name} must hold every corner in values.csv")
        return {corner: found[corner][0] for corner in names}

    code0 = {corner: trim_sweep(Path(spec) / "trim" / corner, corners[corner]["vdd"])[UNTRIMMED_TRIM]
             for corner in names}
    code31 = {corner: untrimmed_delay(read_model_params(Path(model_folder) / corner / "model.params"),
                                      model.CODES - 1) * 1e9 for corner in names}

    def delay_line(quantity, source, by_corner, target):
        errors = [100 * (by_corner[corner] / target - 1) for corner in names]
        return [quantity, source, *(number(by_corner[corner]) for corner in names),
                f"{min(errors):+.1f} to {max(errors):+.1f}"]

    lines = [
        delay_line("Delay, code 0, calibrated (ns)", "extracted core", calibrated("delay_code0"),
                   nominal("delay_code0")),
        delay_line(f"Delay, code 0, trim {UNTRIMMED_TRIM} (ns)", "extracted core", code0,
                   nominal("delay_code0")),
        delay_line("Delay, code 31, calibrated (ns)", "extracted core", calibrated("delay_code31"),
                   nominal("delay_code31")),
        delay_line(f"Delay, code 31, trim {UNTRIMMED_TRIM} (ns)", "model", code31, nominal("delay_code31")),
    ]

    mismatch = [row for row in rows if row["bench"] == "mismatch"]
    calibrated_sigma, chain_sigma = {}, {}
    for row in mismatch:
        (corner,) = row["corners"]
        calibrated_sigma[corner] = values[row["name"]][corner][0]
        chain_sigma[corner] = sigma_over_mean(chain_samples(spec, corner, row["samples"]))
    for quantity, by_corner in [("Delay sigma/mean, calibrated", calibrated_sigma),
                                (f"Chain sigma/mean, trim {UNTRIMMED_TRIM}", chain_sigma)]:
        cells = [number(by_corner[corner]) if corner in by_corner else "not run" for corner in names]
        lines.append([quantity, "extracted core", *cells, "-"])
    return lines


# ---------------------------------------------------------------- plots

def _axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6.0, 4.0), dpi=100)


def _save(figure, axis, xlabel, ylabel, title, path):
    import matplotlib.pyplot as plt
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def delay_plot(spec, corners, rows, path):
    by_name = {row["name"]: row for row in rows}
    figure, axis = _axes()
    for corner in corners:
        sweep = read_columns(Path(spec) / "top" / corner / "sweep.csv", ["delay_ns"])
        axis.plot(sweep["code"], sweep["delay_ns"], marker=".", label=corner)
    for code, name in [(0, "delay_code0"), (model.CODES - 1, "delay_code31")]:
        row = by_name[name]
        axis.errorbar([code], [0.5 * (row["min"] + row["max"])], yerr=[0.5 * (row["max"] - row["min"])],
                      color="black", capsize=5, linewidth=1.2, label="limit" if code == 0 else None)
    _save(figure, axis, "code", "delay (ns)", "Delay after calibration, extracted core", path)


def trim_plot(spec, corners, target, path):
    figure, axis = _axes()
    for corner, settings in corners.items():
        axis.plot(range(TRIM_CODES), trim_sweep(Path(spec) / "trim" / corner, settings["vdd"]),
                  label=corner)
    axis.axhline(target, color="black", linewidth=0.8, label=f"target {target:g} ns")
    _save(figure, axis, "trim code", "code-0 delay (ns)", "Code-0 delay against trim, extracted core", path)


def model_plot(model_folder, corners, limit, path):
    figure, axis = _axes()
    for corner in corners:
        sweep = read_columns(Path(model_folder) / corner / "model_sweep.csv",
                             ["transistor_ns", "model_ns", "error_pct"])
        axis.plot(sweep["code"], sweep["error_pct"], marker=".", label=corner)
    for sign in (1, -1):
        axis.axhline(sign * limit, color="black", linewidth=0.8, label="limit" if sign > 0 else None)
    _save(figure, axis, "code", "model error (%)", "Model against the extracted core", path)


# ---------------------------------------------------------------- document

def document(spec, model_folder, run_name, model_run_name, config=CONFIG, pending_path=PENDING,
             others=OTHER_CONFIGS):
    corners, benches, rows = load_config(config)
    values = read_values(Path(spec) / "values.csv")
    statuses = read_statuses(Path(spec) / "table.md")
    for other, name in others:
        _, other_benches, other_rows = load_config(other)
        other_spec = Path(spec).parent.parent / name / "spec"
        benches = merged(benches, other_benches, "benches")
        rows = rows + other_rows
        values = merged(values, read_values(other_spec / "values.csv"), "values.csv rows")
        statuses = merged(statuses, read_statuses(other_spec / "table.md"), "table.md rows")
    pending = pending_rows(pending_path)

    # signoff writes its table beside the bench's corner folders
    model_statuses = read_statuses(Path(model_folder).parent / "table.md")

    known = {row["name"] for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")

    table, summary = characteristics_rows(rows, benches, values, statuses, model_statuses,
                                          model_folder, pending)
    spread = untrimmed_rows(spec, model_folder, corners, rows, values)

    corner_text = ", ".join(
        f"{name} ({PROCESSES.get(settings['process'], settings['process'])}, {settings['vdd']:.2f} V, "
        f"{settings['temp']} C)" for name, settings in corners.items())

    def paragraph(text):
        return [*textwrap.wrap(" ".join(text.split()), 76, break_on_hyphens=False), ""]

    lines = [
        ".. ----------------------------------------------------------------",
        ".. characteristics.rst",
        ".. Electrical characteristics from sign-off runs",
        ".. ----------------------------------------------------------------",
        ".. Generated by make datasheet (python3 -m rangegate.datasheet SPEC_FOLDER",
        ".. MODEL_FOLDER RUN_NAME MODEL_RUN_NAME). Do not edit.",
        "",
        f".. |run| replace:: {run_name}",
        f".. |model run| replace:: {model_run_name}",
        "",
        *paragraph(f"""
            The electrical characteristics are listed below. The figures come from the
            |run|, except the model's, which come from the |model run|. Minimum and
            maximum are taken over the corners that a row runs at, and the typical
            value is the one at {TYPICAL}. A row run at one corner gives its value as
            typical and names the corner. The result is the verdict of signoff on the
            row. The corners are {corner_text}."""),
        *paragraph("""
            The extracted core is the analog core with the drawn starved cells and
            code DAC simulated from their extracted layouts (capacitance only) and
            every other block from its schematic with estimated wire loads. signoff
            labels these figures schematic. The trim current rows simulate the trim
            DAC and bias mirror alone, on the schematic. The jitter rows are an
            estimate from .noise on the extracted core, not a transient jitter.
            Delays run from the trigger's falling edge at the 50 ohm source to the
            output's falling edge."""),
        *grid_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Source", "Result"], table),
        "",
        *paragraph(f"""
            The untrimmed spread is listed below beside the calibrated figures, at
            the fixed mid trim {UNTRIMMED_TRIM}. The code-0 delay at trim {UNTRIMMED_TRIM} comes from
            the trim testbench. The code-31 delay at trim {UNTRIMMED_TRIM} comes from the model's
            delay law with the parameters fitted at each corner in the |model run|.
            The chain's sigma/mean at trim {UNTRIMMED_TRIM} is the sample standard deviation of
            the chain delay over the mismatch samples, before the ratio to the ring
            is taken. The error is the delay's departure from 3.0 ns at code 0 and
            from 1.0 ns at code 31."""),
        *grid_table(["Quantity", "Source", *corners, "Error (%)"], spread),
    ]
    return "\n".join(lines), summary, corners, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec, model_folder, run_name, model_run_name = Path(argv[0]), Path(argv[1]), argv[2], argv[3]
    try:
        text, summary, corners, rows = document(spec, model_folder, run_name, model_run_name)
        by_name = {row["name"]: row for row in rows}
        PLOTS.mkdir(exist_ok=True)
        delay_plot(spec, corners, rows, PLOTS / "delay_vs_code.png")
        code0 = by_name["delay_code0"]
        trim_plot(spec, corners, 0.5 * (code0["min"] + code0["max"]), PLOTS / "trim_sweep.png")
        model_plot(model_folder, corners, by_name["model_agreement"]["max"], PLOTS / "model_error.png")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    for name, (least, typical, greatest, result) in summary.items():
        typical_text = number(typical) if typical is not None else "-"
        print(f"{name:<20} {number(least):>10} {typical_text:>10} {number(greatest):>10}  {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

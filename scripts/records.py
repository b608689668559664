#!/usr/bin/env python3
# Tables of the recorded runs
import argparse
import csv
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lna.modes import FINE, LABELS, MODES, SPECIFIED, UNUSED  # noqa: E402
from tables import (CORNERS, LARGEST_INPUT_CORNERS, RECORDS, holds, largest_input_limits,  # noqa: E402
                    limit_text, list_table, load_corners, load_rows, printed_figures,
                    printed_values, record_begin, record_end, row_values, significant, worst,
                    write_between)

CONFIG = ROOT / "runs" / "records.toml"
CROSSINGS = ["ss_cold_passives_low", "ss_hot_passives_low", "ff_hot_1v62_passives_low",
             "ff_hot_1v62_passives_high", "ff_cold_passives_high", "tt_passives_high",
             "tt_passives_low"]

# Files that the record and datasheet targets write
GENERATED = {"doc/records.rst", "doc/datasheet.md", "doc/datasheet_s21.png", "doc/datasheet_s11.png",
             "doc/datasheet_nf.png"}

# Make target of each run
TARGETS = {
    "crossings": "make crossings",
    "largest_input": "make largest-input",
    "feedback": "make feedback",
    "powerup_late": "make powerup-late",
    "powerup_pmirror": "make powerup-pmirror",
    "settling": "make settling",
    "power_no_ls_drop": "make power-no-ls-drop",
    "two_tone": "make two-tone",
    "fn_open": "make fn-open",
    "ladder": "make ladder",
    "bias": "make bias",
}


# cells of signoff/lna.toml, each simulated as its extraction or its schematic
BLOCKS = ["lna_macro"]


def spec_folder(run):
    return ROOT / "build" / "runs" / run / "spec"


def figures_of(run, bench, corner):
    """Figures that a bench and its post script printed at one corner."""
    return printed_figures(spec_folder(run), bench, corner)


def records_netlists(run):
    """Which blocks the run simulated extracted and which as schematics, from the netlists signoff wrote."""
    folder = ROOT / "build" / "runs" / run / "netlists"
    extracted = [cell for cell in BLOCKS if (folder / f"{cell}.spice").is_file()]
    schematic = [cell for cell in BLOCKS if (folder / f"{cell}.schematic.spice").is_file()]
    missing = [cell for cell in BLOCKS if cell not in extracted + schematic]
    if missing:
        raise ValueError(f"build/runs/{run}/netlists has no netlist of {', '.join(missing)}")
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def commit_text():
    """Short hash of HEAD, marked when tracked files other than the generated docs differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.splitlines()
    changed = [line[3:] for line in changes if line[3:] not in GENERATED]
    return f"{commit} with uncommitted changes" if changed else commit


def run_corners(run, benches):
    """Corners that a run holds for any of its benches, the signoff corners first."""
    found = {path.name for bench in benches for path in (spec_folder(run) / bench).glob("*")
             if path.is_dir()}
    return [corner for corner in CORNERS if corner in found] + sorted(
        found - set(CORNERS))


# Crossings
def crossings_table(run):
    source = records_netlists(run)
    values_csv = spec_folder(run) / "values.csv"
    values = row_values([values_csv] if values_csv.exists() else [])

    header = ["Row", "Limit"] + [corner.replace("_", " ") for corner in CROSSINGS] + ["From"]
    rows = []
    misses = []
    for row in load_rows(CONFIG):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if bench not in ("sp", "noise", "supply", "overdrive", "ripple", "top") or row.get("samples"):
            continue
        cells = []
        for corner in CROSSINGS:
            found = values[name].get(corner)
            if not found:
                cells.append("no figure")
                misses.append(f"{name} has no figure at {corner}")
                continue
            value = worst(row, found)
            if holds(row, value):
                cells.append(significant(value))
            else:
                cells.append(f"**{significant(value)} missed**")
                misses.append(f"{name} at {corner}: {significant(value)} {row.get('unit', '')} "
                              f"against {limit_text(row)}".strip())
        label = f"{name} (stretch)" if row.get("stretch") else name
        unit = f" {row['unit']}" if row.get("unit") else ""
        rows.append([label, limit_text(row) + unit] + cells
                    + [source if values[name] else "none"])

    lines = list_table(header, rows)
    lines.append("")
    if misses:
        lines.append("Rows missed or without a figure at a crossing:")
        lines.append("")
        lines.extend(f"- {miss}" for miss in misses)
    else:
        lines.append("Every row of these benches is met at every crossing.")
    return lines


# Largest input
def largest_input_table(run):
    corners = LARGEST_INPUT_CORNERS
    header = ["Mode"]
    for corner in corners:
        header += [f"largest input at {corner} (dBm)", f"limited by at {corner}",
                   f"at -20 dBm, {corner}"]
    rows = []
    missing = []
    limits = largest_input_limits(spec_folder(run))
    for mode in MODES:
        cells = [LABELS[mode]]
        for corner in corners:
            limit, by, start = limits[mode][corner]
            if limit is None or start is None:
                missing.append(f"{LABELS[mode]} at {corner}")
            cells += [limit or "no figure", by or "no figure", start or "no figure"]
        rows.append(cells)
    lines = list_table(header, rows)
    if missing:
        lines += ["", "No figure for: " + ", ".join(missing) + "."]

    # Peaks of the cascodes and steering pairs at -20 dBm
    devices = ["m2", "m41a", "m42a", "m41b", "m42b", "m61a", "m62a", "m61b", "m62b"]
    peaks = []
    for mode in MODES:
        for corner in corners:
            figures = figures_of(run, "largest_input", corner)
            peaks.append([LABELS[mode], corner]
                         + [significant(figures.get(f"peak_{mode}_{device}_minus20dbm_v"))
                            for device in devices])
    lines += ["", "Largest of \\|Vgs\\|, \\|Vgd\\| and \\|Vds\\| at -20 dBm, worst form of each mode (V):", ""]
    lines += list_table(["Mode", "Corner"] + [device.upper() for device in devices], peaks)
    return lines


# Feedback
def feedback_table(run):
    header = ["Mode", "Corner", "least mu", "least mu with 5 fF", "at (GHz)",
              "S21 (dB)", "S21 with 5 fF (dB)"]
    rows = []
    for mode in list(MODES) + [f"unused{code}" for code in UNUSED]:
        label = LABELS.get(mode, f"unused {mode[-4:]}")
        for corner in ["tt", "ff_cold"]:
            plain = figures_of(run, "sp", corner)
            coupled = figures_of(run, "sp_feedback", corner)
            frequency = coupled.get(f"mu_{mode}_ghz")
            rows.append([label, corner, significant(plain.get(f"mu_{mode}"), 5),
                         significant(coupled.get(f"mu_{mode}"), 5),
                         "not printed" if mode.startswith("unused") else significant(frequency, 3),
                         significant(plain.get(f"s21_{mode}_db")), significant(coupled.get(f"s21_{mode}_db"))])
    return list_table(header, rows)


# Runs whose table is one corner's figures, each with its bench, corner, meaning and unit
FIGURE_LISTS = {
    # Power-up with IBIAS late
    "powerup_late": ("powerup_late", "tt", [
        ("vcasc_v", "vcasc settled, end of the run", "V"),
        ("vcasc_settle_err_pct", "vcasc 300 ns after the IBIAS ramp starts, off its settled value", "%"),
        ("gate_v", "gate settled, end of the run", "V"),
        ("gate_settle_err_pct", "gate 300 ns after the IBIAS ramp starts, off its settled value", "%"),
        ("gain_hgfp_db", "HG-FP transient gain, window at 725 to 750 ns", "dB"),
        ("time_points", "time points", "")]),

    # Power-up with IBIAS from a pfet_01v8 mirror
    "powerup_pmirror": ("powerup_pmirror", "ss_cold", [
        ("core_current_ideal_ma", "HG-FP VDD current, IBIAS from the ideal source", "mA"),
        ("core_current_mirror_ma", "HG-FP VDD current, IBIAS from the pfet_01v8 mirror", "mA"),
        ("mirror_error_pct", "second against first", "%"),
        ("ibias_copy_ua", "current that the mirror delivers into the pin", "uA"),
        ("pin_ideal_v", "IBIAS pin, ideal source", "V"),
        ("pin_mirror_v", "IBIAS pin, mirror", "V"),
        ("mirror_vds_v", "room left across the mirror's output device", "V")]),
}


def figure_list_table(run):
    bench, corner, names = FIGURE_LISTS[run]
    figures = figures_of(run, bench, corner)
    rows = [[name, text, significant(figures.get(name)), unit] for name, text, unit in names]
    return list_table(["Figure", "Meaning", corner, "Unit"], rows)


# HG-FP power without LS's DC drop
def power_no_ls_drop_table(run):
    plain = figures_of(run, "supply", "tt")
    bypassed = figures_of(run, "supply_no_ls_drop", "tt")
    rows = [["LS with its 1.92 ohm in the DC path (supply bench)",
             significant(plain.get("power_hgfp_mw")), significant(plain.get("core_current_ma"))],
            ["LS with its loss bypassed at DC (supply_no_ls_drop bench)",
             significant(bypassed.get("power_hgfp_mw")), significant(bypassed.get("core_current_ma"))]]
    return list_table(["Case at tt", "power_hgfp_mw (mW)", "core_current_ma (mA)"], rows)


# Two-tone IIP3 against the model
def two_tone_table(run):
    rows, slopes = [], []
    for corner in run_corners(run, ["two_tone", "model"]):
        measured = figures_of(run, "two_tone", corner)
        model = figures_of(run, "model", corner)
        cells = [corner]
        for mode in ("lgfp", "hgfp"):
            transistors = measured.get(f"iip3_tran_{mode}_dbm")
            predicted = model.get(f"model_iip3_{mode}_dbm")
            error = None if transistors is None or predicted is None else predicted - transistors
            cells += [significant(transistors), significant(predicted),
                      "no figure" if error is None else f"{error:+.2f}"]
            slopes.append([LABELS[mode], corner]
                          + [significant(measured.get(f"im3_slope_{mode}_{side}"), 3)
                             for side in ("lower", "upper")])
        rows.append(cells)
    if not rows:
        return ["The run holds no corner of the two_tone or model bench."]
    header = ["Corner"]
    for mode in ("lgfp", "hgfp"):
        header += [f"{LABELS[mode]} on transistors (dBm)", f"{LABELS[mode]} from the model (dBm)",
                   f"{LABELS[mode]} model minus transistors (dB)"]
    lines = list_table(header, rows)
    lines += ["", "IM3 slope of the transistors from -30 to -24 dBm:", ""]
    lines += list_table(["Mode", "Corner", "lower product", "upper product"], slopes)
    return lines


# Bias operating point of the bias_point bench
def bias_table(run):
    corners = load_corners(CONFIG)
    own, ends = [], []
    for corner in CORNERS:
        figures = figures_of(run, "bias_point", corner)
        vdd = corners.get(corner, {}).get("vdd")
        own.append([corner, significant(vdd, 3)]
                   + [significant(figures.get(name)) for name in
                      ("vcasc_v", "vcasc_copy_ua", "mp2_vsd_v", "mp2_vdsat_v", "mp2_margin_v")])
        ends.append([corner]
                    + [significant(figures.get(name)) for name in
                       ("vcasc_low_supply_v", "vcasc_high_supply_v", "vcasc_supply_slope",
                        "vcasc_copy_low_supply_ua", "vcasc_copy_high_supply_ua",
                        "mp2_margin_low_supply_v", "mp2_margin_high_supply_v")])
    lines = list_table(["Corner", "VDD (V)", "vcasc (V)", "copy in MQ (uA)", "MP2 Vsd (V)",
                        "MP2 Vdsat (V)", "margin (V)"], own)
    lines += ["", "The same operating point with VDD at 1.62 and at 1.98 V, each corner's "
              "transistors and temperature:", ""]
    lines += list_table(["Corner", "vcasc at 1.62 V (V)", "vcasc at 1.98 V (V)", "slope (V/V)",
                         "copy at 1.62 V (uA)", "copy at 1.98 V (uA)", "margin at 1.62 V (V)",
                         "margin at 1.98 V (V)"], ends)
    return lines


# Settling after power-up and after mode changes
TIME_POINTS = ("time_points", "time points of the run", "")
POWER_UP = [("vcasc_settle_err_pct", "vcasc 300 ns after power-up", "%"),
            ("gate_settle_err_pct", "gate 300 ns after power-up", "%"),
            ("vcasc_v", "vcasc settled in HG-FP", "V"),
            ("gate_v", "gate settled in HG-FP", "V"),
            ("supply_lglp_settle_err_pct", "supply current 150 ns after the change to LG-LP", "%"),
            ("vcasc_lglp_settle_err_pct", "vcasc 150 ns after the change to LG-LP", "%"),
            ("gate_lglp_settle_err_pct", "gate 150 ns after the change to LG-LP", "%"),
            TIME_POINTS]
MODE_GAINS = [(f"gain_{mode}_db", f"{LABELS[mode]} transient gain, worst form", "dB") for mode in SPECIFIED]


def fine_changes():
    """Gain and settling of each new mode after its change in the top_fine bench."""
    entries = [("gain_hgfp_db", "HG-FP transient gain from the operating point, 75 to 100 ns", "dB")]
    for mode in FINE:
        label = LABELS[mode]
        entries += [(f"gain_{mode}_db", f"{label} transient gain, last 25 ns of its 400 ns", "dB"),
                    (f"vcasc_{mode}_settle_err_pct", f"vcasc 150 ns after the change to {label}", "%"),
                    (f"gate_{mode}_settle_err_pct", f"gate 150 ns after the change to {label}", "%"),
                    (f"supply_{mode}_settle_err_pct", f"supply current 150 ns after the change to {label}", "%")]
    return entries


def corner_table(run, bench, caption, entries):
    """One bench's figures at the signoff corners under a caption, each entry a name, meaning and unit."""
    rows = [[name + (f" ({unit})" if unit else ""), text]
            + [significant(figures_of(run, bench, corner).get(name)) for corner in CORNERS]
            for name, text, unit in entries]
    return [caption, ""] + list_table(["Figure", "Meaning"] + CORNERS, rows)


def settling_tables(run):
    # The README takes each mode's transient gain from the first table that has
    # it, so top_modes must come before top_fine.
    return (corner_table(run, "supply_settling", "Every code of the specified modes in turn "
                         "(supply_settling bench):",
                         [("settling_error_pct", "supply current 150 ns after a mode change, worst code", "%")])
            + [""] + corner_table(run, "top", "Power-up in HG-FP and one change to LG-LP (top bench):", POWER_UP)
            + [""] + corner_table(run, "top_modes", "Every specified mode in turn from power-up (top_modes bench):",
                                  MODE_GAINS + [TIME_POINTS])
            + [""] + corner_table(run, "top_fine", "New modes from the HG-FP operating point (top_fine bench):",
                                  fine_changes() + [TIME_POINTS]))


# FN1 and FN2 open
FN_OPEN_BENCHES = {"sp": "sp_fn_open", "supply": "supply_fn_open"}


def fn_open_rows():
    """Rows of the sp and supply benches that the open-pin decks can judge, locked rows first.

    Rows of the new modes are left out, because no code of theirs can be applied
    with FN1 and FN2 open, and so are rows over mismatch samples.
    """
    locked = {row["name"] for row in load_rows(ROOT / "signoff" / "lna.limits.toml")}
    rows = [row for row in load_rows(CONFIG)
            if row["figure"].split(".")[0] in FN_OPEN_BENCHES and not row.get("samples")
            and not any(f"_{mode}" in row["figure"] for mode in FINE)]
    return sorted(rows, key=lambda row: row["name"] not in locked), locked


def fn_open_table(run):
    rows, locked = fn_open_rows()
    corners = run_corners(run, FN_OPEN_BENCHES.values())
    header = ["Row", "Locked", "Figure", "Limit"] + corners
    cells = []
    misses = []
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        bench = FN_OPEN_BENCHES[bench]
        held = row.get("corners", CORNERS)
        line = [row["name"], "yes" if row["name"] in locked else "no", f"{bench}.{name}",
                limit_text(row) + (f" {row['unit']}" if row.get("unit") else "")]
        for corner in corners:
            values = printed_values(spec_folder(run), bench, corner).get(name)
            if not values:
                line.append("no figure")
                misses.append(f"{row['name']} has no figure at {corner}")
                continue
            value = worst(row, values)
            if corner not in held:
                line.append(f"{significant(value)} (not held here)")
            elif holds(row, value):
                line.append(significant(value))
            else:
                line.append(f"**{significant(value)} missed**")
                misses.append(f"{row['name']} at {corner}: {significant(value)} against {limit_text(row)}")
        cells.append(line)
    if not corners:
        return ["The run holds no corner of the sp_fn_open or supply_fn_open bench."]
    lines = list_table(header, cells)
    lines.append("")
    if misses:
        lines += ["Rows missed or without a figure with FN1 and FN2 open:", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("Every row in the table is met with FN1 and FN2 open at every corner of the run.")
    return lines


# Source-bus ladder
LADDER_CASES = {"ideal": "every input piece on one src node", "before": "ladder of commit 01e1558's drawing",
                "after": "ladder of the drawing at the run's commit"}
LADDER_SOURCE = ("schematic lna_core, each input piece's source on a hand resistor ladder of the drawn src bus, "
                 "and every other block its schematic; the macro's routes from build/gds/lna_macro.gds")


def ladder_table(run):
    path = ROOT / "build" / "runs" / run / "ladder.csv"
    if not path.is_file():
        return [f"The run wrote no {path.relative_to(ROOT)}."]
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    rows = []
    for record in records:
        ideal = next((other for other in records
                      if other["corner"] == record["corner"] and other["case"] == "ideal"), None)
        current = float(record["core_current_ma"])
        change = None if ideal is None else 100 * (current / float(ideal["core_current_ma"]) - 1)
        rows.append([record["corner"], LADDER_CASES.get(record["case"], record["case"]),
                     significant(current), "no figure" if change is None else f"{change:+.2f}",
                     significant(float(record["s21_db"])), significant(float(record["far_near_ratio"]), 4)])
    header = ["Corner", "Source bus", "HG-FP core current (mA)", "against one src node (%)",
              "S21 at 2.44 GHz (dB)", "far over near M1 half"]
    lines = list_table(header, rows)

    # Hand resistances of the macro's routes
    path = ROOT / "build" / "runs" / run / "routes.csv"
    lines.append("")
    if not path.is_file():
        return lines + [f"The run wrote no {path.relative_to(ROOT)}."]
    with open(path, newline="") as handle:
        routes = list(csv.DictReader(handle))
    lines += ["Hand resistances of the routes of the assembled macro:", ""]
    rows = [[route["route"], route["layer"], route["between"], significant(float(route["resistance_ohm"]))]
            for route in routes]
    return lines + list_table(["Route", "Layer", "Between", "Resistance (ohm)"], rows)


TABLES = {
    "crossings": crossings_table,
    "largest_input": largest_input_table,
    "feedback": feedback_table,
    "powerup_late": figure_list_table,
    "powerup_pmirror": figure_list_table,
    "settling": settling_tables,
    "power_no_ls_drop": power_no_ls_drop_table,
    "two_tone": two_tone_table,
    "fn_open": fn_open_table,
    "ladder": ladder_table,
    "bias": bias_table,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a recorded run's tables into doc/records.rst.")
    parser.add_argument("run", choices=sorted(TABLES))
    parser.add_argument("--seconds", type=int, required=True, help="wall time of the run")
    parser.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
    parser.add_argument("--commit", default=None, help="commit that the run was made on (default HEAD)")
    parser.add_argument("--date", default=None, help="day of the run (default today)")
    parser.add_argument("--command", default=None,
                        help="command that made the run (default the run's make target)")
    options = parser.parse_args(argv)

    # Build the run's block
    print(f"records: reading build/runs/{options.run}")
    if not (spec_folder(options.run).is_dir() or options.run == "ladder"):
        print(f"records: build/runs/{options.run} holds no run", file=sys.stderr)
        return 1
    outcome = "completed" if options.status == 0 else f"ended with status {options.status}"
    try:
        source = LADDER_SOURCE if options.run == "ladder" else records_netlists(options.run)
    except ValueError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    block = ["", f"Run with ``{options.command or TARGETS[options.run]}`` on commit "
             f"{options.commit or commit_text()}, {options.date or datetime.date.today().isoformat()}, "
             f"{options.seconds} s, {outcome}. Netlists: {source}.", ""]
    block += TABLES[options.run](options.run) + [""]

    # Replace the old block
    try:
        write_between(RECORDS, record_begin(options.run), record_end(options.run), "\n".join(block))
    except ValueError:
        print(f"records: {RECORDS.relative_to(ROOT)} has no place for {options.run}", file=sys.stderr)
        return 1
    print(f"records: wrote {options.run} into {RECORDS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Datasheet table tests

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
import datasheet_tables  # noqa: E402
import records  # noqa: E402
import results_table  # noqa: E402
import tables  # noqa: E402
from lna.modes import CODES, FINE, LABELS, MODES, SPECIFIED, mode_of  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ORDER = list(SPECIFIED) + list(FINE)

# Steps against HG-FP of each full-power mode's first form, the largest between FP25 and LG-FP
STEPS = {"fp35": -1.05, "fp30": -2.27, "fp25": -3.71, "lgfp": -5.47}
VDD = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_cold": 1.98}
DUMP_VDS = {"tt": 1.962, "ss_hot": 1.958, "ss_cold": 1.955, "ff_cold": 1.971}

# Figures of a settling run at tt, each bench with values of its own. Every
# other corner reads them plus its index over 1000.
SETTLING = {
    "supply_settling": {"settling_error_pct": 1.156},
    "top": {"vcasc_settle_err_pct": 0.08196, "gate_settle_err_pct": 0.008184, "vcasc_v": 1.379, "gate_v": 0.7662,
            "supply_lglp_settle_err_pct": 0.5123, "vcasc_lglp_settle_err_pct": 0.04121,
            "gate_lglp_settle_err_pct": 0.003512, "gain_hgfp_db": 12.31, "gain_lglp_db": 9.051,
            "time_points": 38811},
    "top_modes": {"gain_hgfp_db": 12.28, "gain_mgmp_db": 11.07, "gain_lglp_db": 9.02, "gain_lgmp_db": 7.86,
                  "gain_lgfp_db": 6.88, "vcasc_settle_err_pct": 0.09, "gate_settle_err_pct": 0.009,
                  "time_points": 90123},
    "top_fine": {"gain_hgfp_db": 12.27, "time_points": 85032}
    | {f"gain_{mode}_db": 11.28 - index for index, mode in enumerate(FINE)}
    | {f"{node}_{mode}_settle_err_pct": 0.0111 * (index + 1) for index, mode in enumerate(FINE)
       for node in ("vcasc", "gate", "supply")},
}


def write_log(folder, bench, corner, figures):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def append_log(folder, bench, corner, pattern, lists):
    """Add one line a value, as a bench prints a figure of every form."""
    with open(folder / "spec" / bench / corner / "run.log", "a") as log:
        for mode, values in lists.items():
            log.write("".join(f"{pattern.format(mode=mode)} = {value}\n" for value in values))


def write_run(folder, model=True):
    """A finished run in which every figure is known."""
    for corner in CORNERS:
        sp, noise, supply, model_figures = {}, {}, {}, {"iip3_lgfp_dbm": -7.5, "s21_error_db": 0.2}
        for index, mode in enumerate(ORDER):
            sp |= {f"s21_{mode}_db": 12.5 - index, f"s11_{mode}_db": -20 + index, f"mu_{mode}": 1.2}
            noise[f"nf_{mode}_db"] = 2.0 + index + (1.0 if corner == "ss_hot" else 0.0)
            model_figures |= {f"model_s21_{mode}_db": 12.0 - index, f"model_s11_{mode}_db": -19.0,
                              f"model_nf_{mode}_db": 2.5, f"model_iip3_{mode}_dbm": -12.0 + index,
                              f"tran_s21_{mode}_db": 12.5 - index, f"step_error_{mode}_db": 0.1}
            for code in datasheet_tables.SUPPLY_CODES:
                if mode_of(code) == mode:
                    supply[f"current_{code}_ma"] = 4.0 - 0.5 * index
        supply["power_hgfp_mw"] = VDD[corner] * (4.0 + 0.1)
        supply["ibias_headroom_v"] = 0.9
        supply["disabled_dump_vds_v"] = DUMP_VDS[corner]

        # Every code's supply current with IBIAS, and each form's step against HG-FP
        codes = {f"current_{code}_ma": 4.1 + 0.01 * int(code, 2) for code in CODES}
        steps = {mode: [step - 0.05 * form for form in range(len(MODES[mode]))]
                 for mode, step in STEPS.items()}
        write_log(folder, "sp", corner, sp)
        append_log(folder, "sp", corner, "step_{mode}_db", steps)
        write_log(folder, "noise", corner, noise)
        write_log(folder, "supply", corner, supply)
        write_log(folder, "codes", corner, codes)
        if model:
            write_log(folder, "model", corner, model_figures)
    (folder / "report.json").write_text(json.dumps({"name": "lna", "verdict": "OPEN", "figures": {}}))


def write_gds(path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("lna_core")
    cell.add(gdstk.rectangle((0, 0), (10, 5), layer=68, datatype=20))
    cell.add(gdstk.Label("far", (100, 100), layer=68, texttype=5))
    library.write_gds(str(path))


def block(text, name):
    return text.split(datasheet_tables.begin_marker(name), 1)[1].split(datasheet_tables.end_marker(name), 1)[0]


# Budget arithmetic, known answers

def test_noise_floor_and_allowed_noise_figure():
    print("kTB at 290 K in 1 Hz and 2 MHz, and the receiver's noise figure")
    assert datasheet_tables.noise_floor_dbm(1) == pytest.approx(-173.975, abs=1e-3)
    assert datasheet_tables.noise_floor_dbm(2e6) == pytest.approx(-110.965, abs=1e-3)
    assert datasheet_tables.allowed_nf_db(-85, 2e6, 10.5) == pytest.approx(15.465, abs=1e-3)
    assert datasheet_tables.allowed_nf_db(-85, 4e6, 10.5) == pytest.approx(15.465 - 3.010, abs=1e-3)


def test_needed_iip3_is_10_db_above_the_largest_input():
    print("IIP3 for a -20 dBm input")
    assert datasheet_tables.needed_iip3_dbm(-20) == -10


def test_bad_bandwidth_fails():
    print("zero bandwidth")
    with pytest.raises(ValueError):
        datasheet_tables.noise_floor_dbm(0)


# Supply figures

@pytest.mark.parametrize("first, second", [(3.3, 3.1), (3.1, 3.3)])
def test_mode_current_takes_the_highest_form(first, second):
    print(f"LG-LP forms at {first} and {second} mA")
    figures = {"current_000000_ma": first, "current_010010_ma": second}
    assert datasheet_tables.mode_current_ma(figures, "lglp") == 3.3


@pytest.mark.parametrize("high", ["110000", "110010", "000110", "010110"])
def test_mode_current_finds_the_highest_of_four_forms(high):
    print(f"MG-MP with code {high} highest")
    figures = {f"current_{code}_ma": 3.4 if code == high else 3.0 + 0.01 * index
               for index, code in enumerate(datasheet_tables.mode_codes("mgmp", datasheet_tables.SUPPLY_CODES))}
    assert datasheet_tables.mode_current_ma(figures, "mgmp") == 3.4


def test_mode_current_with_a_form_missing_fails():
    print("LG-LP with one form missing")
    with pytest.raises(KeyError):
        datasheet_tables.mode_current_ma({"current_000000_ma": 3.0}, "lglp")


def test_mode_current_not_finite_fails():
    print("LG-LP with a NaN form")
    with pytest.raises(ValueError):
        datasheet_tables.mode_current_ma({"current_000000_ma": 3.0, "current_010010_ma": float("nan")}, "lglp")


def test_power_counts_the_bias():
    print("HG-FP power at tt from 3.942 mA")
    assert datasheet_tables.power_mw(3.942, 1.8) == pytest.approx(7.2756)
    with pytest.raises(ValueError):
        datasheet_tables.power_mw(0.0, 1.8)


def test_power_that_disagrees_with_the_bench_fails():
    print("bench power 10 % off its own current")
    datasheet_tables.check_power({"current_110110_ma": 4.0, "power_hgfp_mw": 7.38}, 1.8)
    with pytest.raises(ValueError):
        datasheet_tables.check_power({"current_110110_ma": 4.0, "power_hgfp_mw": 8.1}, 1.8)


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_worst_over_corners_in_both_orders(order):
    print(f"corners in the order {order}")
    values = {corner: {"tt": 2.3, "ss_hot": 3.0}[corner] for corner in order}
    assert datasheet_tables.worst_over(values, lowest=False) == ("ss_hot", 3.0)
    assert datasheet_tables.worst_over(values, lowest=True) == ("tt", 2.3)


@pytest.mark.parametrize("values", [[0.05, 0.3, 0.1], [0.3, 0.1, 0.05]])
def test_step_error_takes_the_worst_form_in_either_order(tmp_path, values):
    print(f"step errors printed in the order {values}")
    spec = tmp_path / "spec" / "model" / "tt"
    spec.mkdir(parents=True)
    (spec / "command.log").write_text("".join(f"step_error_lgmp_db = {value}\n" for value in values))
    run = tables.Run([tmp_path], "test run", sim=True)
    assert run.largest("model", "tt", "step_error_lgmp_db") == 0.3
    assert run.largest("model", "tt", "step_error_lgfp_db") is None


# Run folders

def test_run_without_report_fails(tmp_path):
    print("run folder with no report.json")
    write_run(tmp_path)
    (tmp_path / "report.json").unlink()
    with pytest.raises(ValueError, match="report.json"):
        tables.Run([tmp_path], "a run")
    tables.Run([tmp_path], "a run", sim=True)


def test_garbled_report_fails(tmp_path):
    print("report.json that is not JSON")
    write_run(tmp_path)
    (tmp_path / "report.json").write_text("{verdict")
    with pytest.raises(ValueError, match="unreadable"):
        tables.Run([tmp_path], "a run")


def test_folder_without_spec_fails(tmp_path):
    print("empty folder")
    with pytest.raises(ValueError, match="spec"):
        tables.Run([tmp_path], "a run", sim=True)


def test_garbled_figure_reads_as_missing(tmp_path):
    print("noise figure printed as text")
    write_log(tmp_path, "noise", "tt", {"nf_hgfp_db": "abc"})
    run = tables.Run([tmp_path], "a run", sim=True)
    assert run.figure("noise", "tt", "nf_hgfp_db") is None
    assert run.figure("noise", "ss_hot", "nf_hgfp_db") is None
    assert run.missing == ["noise bench at tt: no figure nf_hgfp_db", "noise bench: not run at ss_hot"]


# Records

RECORD = """.. begin settling: generated by scripts/records.py, do not edit by hand

Run with ``make settling`` on commit abc1234, 2026-12-24, 10 s, completed. Core netlist: extracted core. Every
other block is its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - ss_hot
   * - gate_v
     - gate settled (V)
     - 0.7666
     - {cell}

.. end settling
"""


def test_records_block_reads():
    print("settling block of two corners")
    line, found = tables.read_block("settling", RECORD.format(cell="0.7709"))
    assert line["target"] == "make settling" and line["commit"] == "abc1234"
    assert tables.records_row(found, "gate_v") == {"tt": "0.7666", "ss_hot": "0.7709"}


def test_garbled_records_fail():
    print("settling block with a word for a figure, a short row and no run line")
    _, found = tables.read_block("settling", RECORD.format(cell="n/a"))
    with pytest.raises(ValueError, match="n/a"):
        tables.records_row(found, "gate_v")
    with pytest.raises(ValueError, match="n/a"):
        tables.records_row(found, "gate_v", gaps=True)
    with pytest.raises(ValueError, match="no row"):
        tables.records_row(found, "vcasc_v")
    with pytest.raises(ValueError, match="unequal"):
        tables.read_block("settling", RECORD.replace("     - {cell}\n", ""))
    with pytest.raises(ValueError, match="run line"):
        tables.read_block("settling", RECORD.replace("Run with", "Ran").format(cell="1"))
    with pytest.raises(ValueError, match="no block"):
        tables.read_block("crossings", RECORD.format(cell="1"))


def test_records_row_with_gaps():
    print("settling block with 'no figure' at ss_hot, and a row it lacks")
    _, found = tables.read_block("settling", RECORD.format(cell="no figure"))
    with pytest.raises(ValueError, match="no figure"):
        tables.records_row(found, "gate_v")
    assert tables.records_row(found, "gate_v", gaps=True) == {"tt": "0.7666", "ss_hot": "no figure"}
    assert tables.records_row(found, "vcasc_v", gaps=True) is None


def test_records_row_takes_the_first_table_that_has_it():
    print("HG-FP gain in two tables, FP35 gain in the second")
    first = [["Figure", "Meaning", "tt"], ["gain_hgfp_db (dB)", "from power-up", "12.28"]]
    second = [["Figure", "Meaning", "tt"], ["gain_hgfp_db (dB)", "from the operating point", "12.27"],
              ["gain_fp35_db (dB)", "FP35", "11.28"]]
    assert tables.records_row([first, second], "gain_hgfp_db") == {"tt": "12.28"}
    assert tables.records_row([second, first], "gain_hgfp_db") == {"tt": "12.27"}
    assert tables.records_row([first, second], "gain_fp35_db") == {"tt": "11.28"}


def test_committed_records_hold_the_rows_of_the_datasheet():
    print("settling and powerup_pmirror blocks of doc/records.rst")
    _, found = tables.read_block("settling")
    for name in ("gate_v", "vcasc_settle_err_pct", "gate_settle_err_pct", "settling_error_pct"):
        assert set(tables.records_row(found, name)) == set(CORNERS)
    _, found = tables.read_block("powerup_pmirror")
    assert set(tables.records_row(found, "mirror_error_pct")) == {"ss_cold"}


def test_largest_input_from_the_committed_records():
    print("largest input block of doc/records.rst")
    _, found = tables.read_block("largest_input")
    limits = tables.largest_input_from_records(found[0])
    assert set(limits) == set(MODES)
    for mode, corners in limits.items():
        for limit, by, _ in corners.values():
            assert (limit and by) if mode in SPECIFIED else (limit is None) == (by is None)


def test_garbled_largest_input_fails():
    print("largest input that reads as a word, and a mode left out")
    header = ["Mode", "largest input at tt (dBm)", "limited by at tt",
              "largest input at ff_cold (dBm)", "limited by at ff_cold"]
    rows = [[label, "-14", "M2 Vds", "-19", "M2 Vds"] for label in ["HG-FP", "MG-MP", "LG-LP", "LG-MP", "LG-FP"]]
    tables.largest_input_from_records([header] + rows)
    with pytest.raises(ValueError, match="word"):
        tables.largest_input_from_records([header] + rows + [["FP35", "word", "M2 Vds", "-19", "M2 Vds"]])
    rows[0][1] = "lots"
    with pytest.raises(ValueError, match="lots"):
        tables.largest_input_from_records([header] + rows)
    with pytest.raises(ValueError, match="LG-FP"):
        tables.largest_input_from_records([header] + rows[:4])


def test_largest_input_folder_without_a_run_fails(tmp_path):
    print("largest input folder with no largest_input run")
    with pytest.raises(ValueError):
        datasheet_tables.largest_input_table(str(tmp_path))


# Layout

def test_core_size_leaves_labels_out(tmp_path):
    print("10 by 5 um rectangle with a label far off")
    write_gds(tmp_path / "core.gds")
    assert datasheet_tables.core_size_um(tmp_path / "core.gds") == pytest.approx((10.0, 5.0))
    with pytest.raises(FileNotFoundError):
        datasheet_tables.core_size_um(tmp_path / "none.gds")


def test_area_table_sums_the_instances(tmp_path):
    print("10 by 5 um blocks, the driver four times as the top netlist places it, and their sum")
    for name in ("lna_core", "lna_match", "lna_drive"):
        write_gds(tmp_path / f"{name}.gds")
    lines = datasheet_tables.area_table([tmp_path / f"{name}.gds" for name in ("lna_core", "lna_match", "lna_drive")])
    assert "| lna_core | 10.00 | 5.00 | 50 | 1 |" in lines
    assert "| lna_match | 10.00 | 5.00 | 50 | 1 |" in lines
    assert "| lna_drive | 10.00 | 5.00 | 50 | 4 |" in lines
    assert "| sum of the block instances |  |  | 300 |  |" in lines


# Whole datasheet

@pytest.fixture
def datasheet(tmp_path):
    path = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "doc" / "datasheet.md", path)
    write_gds(tmp_path / "core.gds")
    return path


def five_mode_block(block):
    """A records block with the rows of the new modes taken out."""
    labels = {f"   * - {LABELS[mode]}\n" for mode in FINE}
    lines = block.splitlines(keepends=True)
    kept, skipping = [], False
    for line in lines:
        if line.startswith("   * - "):
            skipping = line in labels
        elif not line.startswith("     "):
            skipping = False
        if not skipping:
            kept.append(line)
    return "".join(kept)


def write_settling_run(root, benches=SETTLING):
    """A settling run at the four corners, each corner's figures its index over 1000 above those at tt."""
    netlists = root / "build" / "runs" / "settling" / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in records.BLOCKS:
        (netlists / f"{cell}.spice").write_text(f"* {cell}, extracted\n")
    for bench, figures in benches.items():
        for index, corner in enumerate(CORNERS):
            write_log(root / "build" / "runs" / "settling", bench, corner,
                      {name: value if name == "time_points" else value + index / 1000
                       for name, value in figures.items()})


def write_settling(root, benches=SETTLING):
    """Write a settling run and its block into the records, as make settling does."""
    write_settling_run(root, benches)
    assert records.main(["settling", "--seconds", "10", "--status", "0", "--commit", "abc1234",
                         "--date", "2026-12-24"]) == 0


def settling_text(path):
    text = path.read_text()
    return text.split(tables.record_begin("settling"), 1)[1].split(tables.record_end("settling"), 1)[0]


@pytest.fixture
def records_copy(tmp_path, monkeypatch):
    """The committed records under tmp_path/doc, where records.py writes and every table reads them."""
    path = tmp_path / "doc" / "records.rst"
    path.parent.mkdir()
    shutil.copy(ROOT / "doc" / "records.rst", path)
    monkeypatch.setattr(tables, "RECORDS", path)
    monkeypatch.setattr(records, "RECORDS", path)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    return path


def write_records(path, nine):
    """The records cut to the five specified modes, or with LG-FP's rows copied to the new ones."""
    text = path.read_text()
    head, rest = text.split(tables.record_begin("largest_input"), 1)
    block, tail = rest.split(tables.record_end("largest_input"), 1)
    block = five_mode_block(block)
    if nine:
        first, others = block.split("\n\n.. list-table::", 2)[1:]
        lgfp = "   * - LG-FP\n" + first.split("   * - LG-FP\n", 1)[1]
        added = "".join(lgfp.rstrip("\n").replace("LG-FP", LABELS[mode], 1) + "\n" for mode in FINE)
        block = block.replace(first, first.rstrip("\n") + "\n" + added, 1)
    path.write_text(head + tables.record_begin("largest_input") + block
                    + tables.record_end("largest_input") + tail)
    return path


@pytest.fixture
def nine_mode_records(tmp_path, records_copy):
    write_settling(tmp_path)
    return write_records(records_copy, nine=True)


@pytest.fixture
def five_mode_records(tmp_path, records_copy):
    write_settling(tmp_path)
    return write_records(records_copy, nine=False)


# Settling block of the records

def test_settling_block_takes_each_figure_from_its_bench(tmp_path, records_copy):
    print("settling run of the supply_settling, top, top_modes and top_fine benches")
    write_log(tmp_path / "build" / "runs" / "settling", "supply", "tt", {"settling_error_pct": 9.99})
    write_settling(tmp_path)
    line, found = tables.read_block("settling")
    assert line["target"] == "make settling" and line["commit"] == "abc1234"
    text = settling_text(records_copy)
    for caption in ("(supply_settling bench):", "(top bench):", "(top_modes bench):", "(top_fine bench):"):
        assert caption in text
    assert tables.NO_FIGURE not in text
    assert "9.99" not in text and "12.31" not in text
    assert tables.records_row(found, "settling_error_pct") == {"tt": "1.156", "ss_hot": "1.157",
                                                              "ss_cold": "1.158", "ff_cold": "1.159"}
    assert tables.records_row(found, "supply_lglp_settle_err_pct")["tt"] == "0.5123"
    assert tables.records_row(found, "vcasc_lglp_settle_err_pct")["tt"] == "0.04121"
    assert tables.records_row(found, "gate_lglp_settle_err_pct")["ff_cold"] == "0.006512"
    assert tables.records_row(found, "vcasc_settle_err_pct")["tt"] == "0.08196"
    assert tables.records_row(found, "gain_hgfp_db")["tt"] == "12.28"
    assert tables.records_row(found, "gain_mgmp_db")["ss_hot"] == "11.07"
    assert tables.records_row(found, "gain_lgfp_db")["tt"] == "6.88"
    assert tables.records_row(found, "gain_fp35_db")["tt"] == "11.28"
    assert tables.records_row(found, "supply_mp25_settle_err_pct")["tt"] == "0.0444"
    times = [row[2] for table in found for row in table[1:] if row[0] == "time_points"]
    assert times == ["38811", "90123", "85032"]


def test_settling_block_names_the_netlists(tmp_path, records_copy):
    print("settling run on the extracted macro, then on its schematic")
    write_settling(tmp_path)
    line, _ = tables.read_block("settling")
    assert line["netlists"] == "extracted lna_macro"
    netlists = tmp_path / "build" / "runs" / "settling" / "netlists"
    (netlists / "lna_macro.spice").rename(netlists / "lna_macro.schematic.spice")
    assert records.records_netlists("settling") == "schematic lna_macro"
    (netlists / "lna_macro.schematic.spice").unlink()
    with pytest.raises(ValueError):
        records.records_netlists("settling")


def test_settling_block_without_a_bench_reads_no_figure(tmp_path, records_copy):
    print("settling run without the top_modes bench")
    write_settling(tmp_path, {bench: figures for bench, figures in SETTLING.items() if bench != "top_modes"})
    _, found = tables.read_block("settling")
    assert tables.records_row(found, "gain_mgmp_db", gaps=True) == {corner: tables.NO_FIGURE for corner in CORNERS}
    assert tables.records_row(found, "gain_hgfp_db", gaps=True)["tt"] == tables.NO_FIGURE
    assert tables.records_row(found, "gain_fp35_db")["tt"] == "11.28"
    assert tables.records_row(found, "supply_lglp_settle_err_pct")["tt"] == "0.5123"


def test_records_without_a_run_fail(tmp_path, records_copy, capsys):
    print("settling block with no run folder")
    before = records_copy.read_text()
    assert records.main(["settling", "--seconds", "10", "--status", "0", "--commit", "abc1234"]) == 1
    assert records_copy.read_text() == before
    assert "holds no run" in capsys.readouterr().err


def test_nine_mode_records_read(nine_mode_records):
    print("largest input block with a row for every mode")
    _, found = tables.read_block("largest_input")
    limits = tables.largest_input_from_records(found[0])
    assert limits["fp30"] == limits["lgfp"]


def test_five_mode_records_write_not_run_and_fail(tmp_path, datasheet, five_mode_records, capsys):
    print("largest input block of the five specified modes only")
    write_run(tmp_path / "run")
    status = datasheet_tables.main(["a test run", str(tmp_path / "run"), "--datasheet", str(datasheet),
                                    "--gds", str(tmp_path / "core.gds")])
    assert status == 1
    largest = block(datasheet.read_text(), "largest input")
    assert "| MP25 | not run | not run | not run | not run |" in largest
    assert "| LG-FP | -10 |" in largest
    assert "largest input: no figure for FP35 at tt" in capsys.readouterr().err


def test_whole_run_fills_every_cell(tmp_path, datasheet, nine_mode_records):
    print("run with every bench at every corner")
    write_run(tmp_path / "run")
    status = datasheet_tables.main(["a test run", str(tmp_path / "run"), "--datasheet", str(datasheet),
                                    "--gds", str(tmp_path / "core.gds")])
    assert status == 0
    text = datasheet.read_text()
    for name in ["figures", "model", "budget"]:
        assert tables.NOT_RUN not in block(text, name)
    figures = block(text, "figures")
    assert "| power, IBIAS included (mW), HG-FP | 7.38 | 6.64 | 6.64 | 8.12 |" in figures
    assert "| VDD current, IBIAS excluded (mA), LG-LP | 3.00 |" in figures
    assert "| IIP3 at 2.44 GHz (dBm), LG-FP | -8.00 |" in figures
    assert "From a test run (verdict SIGNOFF OPEN)." in figures
    assert "| noise figure at 2.44 GHz (dB), FP35 | 7.00 | 8.00 | 7.00 | 7.00 |" in figures
    assert "| gain step from FP35 to FP30 at 2.44 GHz, largest over forms (dB) | 1.22 |" in figures
    assert "| largest gain step between adjacent full-power modes (dB) | 1.81 | 1.81 | 1.81 | 1.81 |" in figures
    assert "| VDD current, IBIAS excluded (mA), FP35 | 4.62 |" in figures
    assert "| VDD current, IBIAS excluded (mA), FP30 | 4.63 |" in figures
    assert "| FP25 | -10 |" in block(text, "largest input")
    budget = block(text, "budget")
    assert "| HG-FP noise figure | at most 4.5 dB | 3.00 dB at ss_hot |" in budget
    assert "| HG-FP S21 at 2.44 GHz | at least 10 dB | 12.50 dB at tt |" in budget
    assert "| 10.00 | 5.00 | 50 |" in block(text, "area")
    bias = block(text, "bias")
    assert ("| largest Vds of a disabled half's dump cascode, LG-LP and MG-MP at VDD = 1.98 V with no input, "
            "disabled_dump_vds_v (V) | 1.962 | 1.958 | 1.955 | 1.971 | supply bench, extracted macro |") in bias
    assert ("| VDD current 150 ns after a mode change that enables at most one branch, "
            "off its settled value, worst code (%) "
            "| 1.156 | 1.157 | 1.158 | 1.159 | supply_settling bench, `make settling` |") in bias
    assert "| IBIAS pin, settled (V) | 0.7662 | 0.7672 | 0.7682 | 0.7692 | top bench, `make settling` |" in bias
    assert "| gate 300 ns after power-up, off its settled value (%) | 0.008184 |" in bias
    assert "The ibias_headroom and dump cascode rows come from a test run." in bias
    assert "recorded run `make settling` on commit abc1234" in bias


def test_run_without_the_dump_stress_writes_not_run_and_fails(tmp_path, datasheet, nine_mode_records, capsys):
    print("supply bench without disabled_dump_vds_v at ff_cold")
    write_run(tmp_path / "run")
    log = tmp_path / "run" / "spec" / "supply" / "ff_cold" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("disabled_dump_vds_v")))
    status = datasheet_tables.main(["a test run", str(tmp_path / "run"), "--datasheet", str(datasheet),
                                    "--gds", str(tmp_path / "core.gds")])
    assert status == 1
    assert "disabled_dump_vds_v (V) | 1.962 | 1.958 | 1.955 | not run |" in block(datasheet.read_text(), "bias")
    assert "supply bench at ff_cold: no figure disabled_dump_vds_v" in capsys.readouterr().err


def test_run_without_the_model_writes_not_run_and_fails(tmp_path, datasheet, capsys):
    print("run before the model bench exists")
    write_run(tmp_path / "run", model=False)
    status = datasheet_tables.main(["a test run", str(tmp_path / "run"), "--datasheet", str(datasheet),
                                    "--gds", str(tmp_path / "core.gds")])
    assert status == 1
    assert "model figures are missing" in capsys.readouterr().out
    text = datasheet.read_text()
    assert "| IIP3 at 2.44 GHz (dBm), LG-FP | not run | not run | not run | not run |" in text
    assert "| LG-FP IIP3 | at least -10 dBm | not run |" in text
    assert "| S21 at 2.44 GHz (dB), HG-FP | 12.50 |" in text


def test_garbled_run_leaves_the_datasheet_alone(tmp_path, datasheet):
    print("run whose report.json is garbled")
    write_run(tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text("[")
    before = datasheet.read_text()
    status = datasheet_tables.main(["a test run", str(tmp_path / "run"), "--datasheet", str(datasheet),
                                    "--gds", str(tmp_path / "core.gds")])
    assert status == 1
    assert datasheet.read_text() == before


def test_plots_need_the_noise_of_every_corner(tmp_path):
    print("noise bench missing at ff_cold")
    write_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "noise" / "ff_cold")
    with pytest.raises(ValueError, match="ff_cold"):
        datasheet_plots.noise_figures(tables.Run([tmp_path], "a run"))


def write_sweeps(folder, code, gain):
    """Wide and band sweeps of one code, 50 ohm, flat S21 and a dip in S11 at 2.44 GHz."""
    for name, points in (("wide", [0.1e9 * 1.1 ** step for step in range(49)]),
                         ("band", [2.40e9 + 1e9 * step / 1000 for step in range(81)])):
        lines = ["# HZ S RI R 50"]
        for frequency in points:
            s11 = 0.05 + 0.5 * min(1.0, abs(frequency - 2.44e9) / 2e9)
            lines.append(f"{frequency:.9e} {s11} 0 {gain} 0 0.01 0 0.2 0")
        (folder / f"sp_{code}_{name}.s2p").write_text("\n".join(lines) + "\n")


def test_plots_of_every_mode_stay_small(tmp_path):
    print("S21, S11 and noise plots of the nine modes")
    for index, mode in enumerate(datasheet_plots.ORDER):
        write_sweeps(tmp_path, MODES[mode][0], 4.0 - 0.3 * index)
    write_run(tmp_path / "run")
    datasheet_plots.plot_sweeps(tmp_path, (1, 0), "S21 (dB)", tmp_path / "s21.png")
    datasheet_plots.plot_sweeps(tmp_path, (0, 0), "S11 (dB)", tmp_path / "s11.png", limit=-8)
    figures = datasheet_plots.noise_figures(tables.Run([tmp_path / "run"], "a run"))
    assert figures["fp25"] == [9.0, 10.0, 9.0, 9.0]
    datasheet_plots.plot_noise(figures, tmp_path / "nf.png")
    for name in ("s21.png", "s11.png", "nf.png"):
        assert (tmp_path / name).stat().st_size <= datasheet_plots.LARGEST_PNG


# README's tables of modes

def test_mode_table_of_a_whole_run(tmp_path, five_mode_records):
    print("tables of modes at tt from a run with every bench, and the settling records")
    write_run(tmp_path)
    write_log(tmp_path, "top", "tt", {"gain_hgfp_db": 12.4, "gain_lglp_db": 9.1, "vcasc_settle_err_pct": 0.08,
                                      "gate_settle_err_pct": 0.01, "supply_lglp_settle_err_pct": 0.512})
    with open(tmp_path / "spec" / "supply" / "tt" / "run.log", "a") as log:
        log.write("settling_error_pct = 1.134\n")
    text = results_table.mode_table([tmp_path / "empty", tmp_path / "spec"])
    line, found = tables.read_block("largest_input")
    hgfp = tables.largest_input_from_records(found[0])["hgfp"]
    tt, ff_cold = hgfp["tt"][0], hgfp["ff_cold"][0]
    assert f"| HG-FP | 12.50 | -20.00 | not run | 1.200 | 2.00 | 12.28 | {tt} | {ff_cold} |" in text
    assert "| LG-LP | 10.50 | -18.00 | not run | 1.200 | 4.00 | 9.02 |" in text
    assert "| FP35 | 7.50 | -15.00 | not run | 1.200 | 7.00 | 11.28 | not run | not run |" in text
    assert "| MP25 | 4.50 | -12.00 | not run | 1.200 | 10.00 | 8.28 | not run | not run |" in text
    assert ("Transient gains from the recorded run `make settling` on commit abc1234, largest inputs from the "
            f"recorded run `make largest-input` on commit {line['commit']}.") in text
    assert "| FP25 to LG-FP | 1.81 |" in text
    assert "| largest between adjacent full-power modes | 1.81 |" in text
    assert "| VDD current 150 ns after the change from HG-FP to LG-LP, off its settled value | 0.512 |" in text
    assert "1.134" not in text and "worst code" not in text
    assert "| gate 300 ns after power-up, off its settled value | 0.010 |" in text


def test_mode_table_without_benches_reads_not_run(tmp_path, five_mode_records, capsys):
    print("tables of modes from an empty folder")
    text = results_table.mode_table(tmp_path)
    assert "| MP25 | not run | not run | not run | not run | not run | 8.28 | not run | not run |" in text
    assert "| largest between adjacent full-power modes | not run |" in text
    assert "| vcasc 300 ns after power-up, off its settled value | not run |" in text
    errors = capsys.readouterr().err
    assert "the top bench did not run at tt" in errors
    assert "printed no supply_lglp_settle_err_pct at tt" in errors


def test_mode_table_without_recorded_gains_reads_not_run(tmp_path, records_copy, capsys):
    print("tables of modes from settling records without the top_modes bench")
    write_settling(tmp_path, {bench: figures for bench, figures in SETTLING.items() if bench != "top_modes"})
    write_run(tmp_path)
    text = results_table.mode_table(tmp_path / "spec")
    assert "| HG-FP | 12.50 | -20.00 | not run | 1.200 | 2.00 | not run |" in text
    assert "| MG-MP | 11.50 | -19.00 | not run | 1.200 | 3.00 | not run |" in text
    assert "| FP35 | 7.50 | -15.00 | not run | 1.200 | 7.00 | 11.28 |" in text
    errors = capsys.readouterr().err
    assert "no transient gain of HG-FP at tt" in errors
    assert "no transient gain of FP35" not in errors


def test_mode_table_without_the_settling_block_fails(tmp_path, records_copy):
    print("records without a settling block")
    head, rest = records_copy.read_text().split(tables.record_begin("settling"), 1)
    records_copy.write_text(head + rest.split(tables.record_end("settling"), 1)[1])
    with pytest.raises(ValueError, match="no block for settling"):
        results_table.mode_table(tmp_path)


def test_garbled_recorded_gain_fails(tmp_path, records_copy):
    print("settling records whose MG-MP gain reads as a word")
    write_settling(tmp_path)
    text = records_copy.read_text()
    cell = "MG-MP transient gain, worst form\n     - 11.07\n"
    assert cell in text
    records_copy.write_text(text.replace(cell, cell.replace("11.07", "lots")))
    with pytest.raises(ValueError, match="lots"):
        results_table.mode_table(tmp_path)


@pytest.mark.parametrize("steps", [{"fp35": [-1.0, -1.2], "fp30": [-2.3], "fp25": [-3.7, -3.9], "lgfp": [-5.5]},
                                   {"fp35": [-1.2, -1.0], "fp30": [-2.3], "fp25": [-3.9, -3.7], "lgfp": [-5.5]}])
def test_full_power_steps_take_the_widest_forms(steps):
    print(f"full-power steps of forms {steps}")
    found = tables.full_power_steps({f"step_{mode}_db": values for mode, values in steps.items()})
    assert found["hgfp", "fp35"] == pytest.approx(1.2)
    assert found["fp35", "fp30"] == pytest.approx(1.3)
    assert found["fp30", "fp25"] == pytest.approx(1.6)
    assert found["fp25", "lgfp"] == pytest.approx(1.8)
    with pytest.raises(ValueError):
        tables.step_between_db([-1.0], [float("nan")])

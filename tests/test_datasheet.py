# ---------------------------------------------------------------------------
# test_datasheet.py   Inputs and tables of the datasheet generator
# ---------------------------------------------------------------------------

import json
import os
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CORNERS, ROWS = datasheet.read_config()
OFFSETS = [(-1) ** index * 0.1 * index for index in range(40)]
LABELS = {"run": "test run", "model": "test model", "records": "test records"}

# Converter runs: folder, then vout_mean, ripple_mv, eff_pct, iin_ua, fires_per_burst, landed_pct
CONV = {
    "tt_iload_1m": (1.19957, 21.6191, 65.048, 559.237, 1, 96.9621),
    "tt_iload_1m_vdd_3.0": (1.20148, 24.91, 69.5095, 576.4, 2, 88.5),
    "tt_iload_0.1m_vdd_3.6": (1.21198, 26.9, 52.9, 63.7, 1, 100.0),
    "ss_cold_iload_0.1m_vdd_3.0": (1.2049, 12.8, 62.1, 64.7, 1, 100.0),
}
VALUES = [
    ("typ_vout", "tt iload=1m", 1.19957, "V"),
    ("vout_mean", "tt iload=0.1m vdd=3.6", 1.21198, "V"),
    ("vout_mean", "ss_cold iload=0.1m vdd=3.0", 1.2049, "V"),
    ("startup_time", "tt", 1.291879, "us"),
    ("startup_peak", "tt", 1.232289, "V"),
    ("step_vout", "ss_cold", 1.18499, "V"),
    ("step_vout", "ss_cold", 1.216927, "V"),
]
COMPARE = ("model {corner}: param_cfly=6.0238e-11, param_rout=70.96, param_landed=0.9893, "
           "param_offset=7.257e-05, param_cout=5.3489e-09, param_qdrive=5.3971e-12, "
           "param_iq_vin=4.4631e-06, param_iq_vout=9.418e-06, model_vout=1.2015, "
           "model_ripple_mv=21.015, model_eff_pct=65.288, transistor_vout=1.1996, "
           "transistor_ripple_mv=21.619, transistor_eff_pct=65.048, err_mv=1.918\n")
EXTRACTED = "* The cells of bench {bench}\n* power, extracted by the project\n"
SCHEMATIC = "* The cells of bench {bench}\n* cmp\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def table_md(measured):
    lines = ["| " + " | ".join(datasheet.TABLE_COLUMNS) + " |",
             "|" + "---|" * len(datasheet.TABLE_COLUMNS)]
    for name, row in ROWS.items():
        status = "met on the schematic" if name in measured else "not measured"
        lines.append(f"| {row['about']} | at most 1 |  |  |  |  |  | {status} |")
    return "\n".join(lines) + "\n"


@pytest.fixture
def run(tmp_path):
    root = tmp_path / "run"
    measured = {name for name, *_ in VALUES} | {"cmp_offset"}
    items = [{"name": name, "status": "pass" if name in measured else "fail",
              "text": "", "pending": f"{name} is waiting"} for name in ROWS]
    write(root / "report.json", json.dumps(
        {"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    write(root / "spec" / "table.md", table_md(measured))

    mean, sigma = statistics.mean(OFFSETS), statistics.stdev(OFFSETS)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{where},{value},{unit},schematic" for name, where, value, unit in VALUES]
    for corner in CORNERS:
        for bound in (mean - 3 * sigma, mean + 3 * sigma):
            lines.append(f'cmp_offset,"{corner}, 3sigma of 40 samples",{bound},mV,schematic')
        for index, offset in enumerate(OFFSETS, start=1):
            sample = root / "spec" / "cmpofs" / f"{corner}_sample_{index}"
            write(sample / "run.log", f"vout_trip = 1.2\noffset_mv           =  {offset}\n")
            write(sample / "cells.spice", SCHEMATIC.format(bench="cmpofs"))
    write(root / "spec" / "values.csv", "\n".join(lines) + "\n")

    for folder, figures in CONV.items():
        post = "".join(f"{name} = {value}\n"
                       for name, value in zip(datasheet.CONV_FIGURES, figures))
        write(root / "spec" / "conv" / folder / "post.log", post)
        write(root / "spec" / "conv" / folder / "cells.spice", EXTRACTED.format(bench="conv"))
    for bench, folder in (("startup", "tt"), ("step", "ss_cold")):
        write(root / "spec" / bench / folder / "cells.spice", EXTRACTED.format(bench=bench))
    return root


@pytest.fixture
def records(tmp_path):
    root = tmp_path / "records"
    lines = [",".join(datasheet.SWEEP_COLUMNS)]
    for vin in (3.0, 3.3, 3.6):
        for load in (1e-4, 1e-3):
            lines.append(f"{vin},{load},1.2,1.19,1.21,20.0,600.0,65.0,100")
    write(root / "load_sweep.csv", "\n".join(lines) + "\n")
    load = ["t_us,vout,iload,vin,fire"] + [
        f"{time:.4f},1.2,{1e-3 if (time // 100) % 2 else 1e-4:.4e},3.3000,0"
        for time in range(0, 400, 20)]
    write(root / "load_steps.csv", "\n".join(load) + "\n")
    line = ["t_us,vout,iload,vin,fire"] + [
        f"{time:.4f},1.2,1.0000e-03,{3.6 if (time // 10) % 2 else 3.0:.4f},0"
        for time in range(0, 40, 2)]
    write(root / "line_steps.csv", "\n".join(line) + "\n")
    write(root / "records.txt",
          "sweep vin=3.0 iload=1e-05: vout_mean 1.2065 V, ripple 13.2 mV, eff 25.67 %\n"
          "load_steps: vout_min 1.1899 V, vout_max 1.2188 V, mean 1.2053 V\n"
          "line_steps: vout_min 1.1894 V, vout_max 1.2208 V, mean 1.2015 V\n")
    return root


@pytest.fixture
def compare(tmp_path):
    path = tmp_path / "compare.txt"
    write(path, COMPARE.format(corner="tt") + COMPARE.format(corner="ss_cold").replace(
        "err_mv=1.918", "err_mv=1.085") + "row model_err, met on the schematic: 1.918 mV\n")
    return path


@pytest.fixture
def iq_run(tmp_path):
    root = tmp_path / "iq"
    lines = ["row,where,value,unit,netlist"]
    for corner, value in zip(CORNERS, (8.1, 7.2, 9.0, 12.4, 8.8)):
        lines.append(f"iq_noload,{corner},{value},uA,extracted")
        write(root / "spec" / "iq" / corner / "cells.spice", EXTRACTED.format(bench="iq"))
    write(root / "spec" / "values.csv", "\n".join(lines) + "\n")
    return root


def generated(run, records, compare, pending=()):
    parsed = datasheet.read_run(str(run), CORNERS, ROWS)
    lines = {"lines": datasheet.read_compare(str(compare), CORNERS), "netlist": "extracted"}
    model = datasheet.read_records(str(records), str(records / "records.txt"))
    return datasheet.blocks(parsed, CORNERS, ROWS, lines, model, list(pending), LABELS)


def cells(block):
    """Rows of a generated list-table as lists of cell texts."""
    rows = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


# ---- Known inputs, known tables ----

def test_characteristics(run):
    table = datasheet.characteristics(datasheet.read_run(str(run), CORNERS, ROWS), CORNERS, ROWS)
    assert table[0] == ["Mean output voltage", "3.3 V, 1 mA, tt", "", "1.1996", "", "V",
                        "1.14 to 1.26", "extracted"]
    assert table[1] == ["Mean output voltage", "3.0 to 3.6 V, 0.1 to 1 mA, tt, ss_cold",
                        "1.2049 (ss_cold, 0.1 mA, 3.0 V)", "1.2120",
                        "1.2120 (tt, 0.1 mA, 3.6 V)", "V", "1.14 to 1.26", "extracted"]
    efficiency = [row for row in table if row[0] == "Efficiency"]
    assert efficiency[0][1:5] == ["3.0 V, 1 mA, tt", "", "69.5", ""]
    assert efficiency[0][6] == "65 min at tt, stretch"
    assert efficiency[1][2:5] == ["52.9 (tt, 0.1 mA, 3.6 V)", "52.9",
                                  "62.1 (ss_cold, 0.1 mA, 3.0 V)"]
    offset = table[-1]
    assert offset[0] == "Comparator offset at the output"
    assert offset[2].startswith("-") and offset[4].startswith("+") and offset[7] == "schematic"
    assert [row[0] for row in table if row[0].startswith("Lowest output")] == []


def test_no_load_current_at_every_corner(run, iq_run):
    parsed = datasheet.read_run(str(run), CORNERS, ROWS)
    parsed["iq_corners"] = datasheet.read_iq_corners(str(iq_run), CORNERS)
    table = datasheet.characteristics(parsed, CORNERS, ROWS)
    rows = [row for row in table if row[1].startswith("each corner")]
    assert len(rows) == 1
    low, typ, high = rows[0][2:5]
    assert typ == "8.10" and low.startswith("7.20 (ss_cold") and high.startswith("12.40 (ff_hot")
    assert rows[0][6].endswith("at tt") and rows[0][7] == "extracted"


def test_no_load_current_needs_every_corner(run, iq_run):
    values = iq_run / "spec" / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="ff_cold"):
        datasheet.read_iq_corners(str(iq_run), CORNERS)


def test_blocks(run, records, compare):
    out = generated(run, records, compare, [("ci_time", "took too long")])
    assert cells(out["converter-runs"])[1] == ["tt", "3.0", "1", "1.2015", "24.9", "69.5",
                                               "576.4", "2", "88.5"]
    assert cells(out["startup"])[1:] == [["tt", "3.3", "1.29", "1.2323"]]
    assert cells(out["load-steps"])[1:] == [["ss_cold", "3.0", "1.1850", "1.2169"]]
    mean, sigma = statistics.mean(OFFSETS), statistics.stdev(OFFSETS)
    assert cells(out["offset"])[1] == ["tt", "40", f"{mean:+.2f}", f"{sigma:.2f}", "-3.90",
                                       "+3.80", f"{mean - 3 * sigma:+.2f}",
                                       f"{mean + 3 * sigma:+.2f}"]
    assert cells(out["model-parameters"])[0] == ["Parameter", "Unit", "tt", "ss_cold"]
    assert cells(out["model-parameters"])[1] == ["CFLY", "pF", "60.2", "60.2"]
    assert cells(out["model-agreement"])[2] == ["ss_cold", "3.0", "1.2015", "1.1996", "1.085",
                                                "21.0, 21.6", "65.3, 65.0"]
    assert cells(out["model-steps"])[1] == ["Load steps", "0.1 to 1 mA every 100 us, 3.3 V, 380 us",
                                            "1.1899", "1.2188", "1.2053"]
    assert cells(out["model-steps"])[2][1] == "3.0 to 3.6 V every 10 us, 1 mA, 38 us"
    open_rows = {row[0]: row for row in cells(out["open-rows"])[1:]}
    assert open_rows["ripple"][3:] == ["not measured", "ripple is waiting"]
    assert "typ_vout" not in open_rows
    assert cells(out["pending"])[1] == ["ci_time", "took too long"]
    assert out["characteristics"].startswith(".. list-table:: Electrical characteristics, test run")


def test_tables_file(run, records, compare):
    text = datasheet.tables_file(generated(run, records, compare), [("sign-off run", "test run")])
    head = text.splitlines()[:5]
    assert "Generated" in head[1] and "make datasheet" in head[3] and "test run" in head[4]
    names = [line[len(".. begin "):-len(" ..")] for line in text.splitlines()
             if line.startswith(".. begin ")]
    assert len(names) == len(set(names)) == 10
    for name in names:
        begin, end = f".. begin {name} ..", f".. end {name} .."
        assert text.count(begin) == 1 and text.index(begin) < text.index(end)
    assert "The pending list (signoff/pending) is empty." in text


# ---- Parsing ----

def test_folder_names():
    assert datasheet.parse_point("ss_cold_iload_0.1m_vdd_3.0", CORNERS) == (
        "ss_cold", {"iload": "0.1m", "vdd": "3.0"})
    with pytest.raises(DatasheetError, match="no known corner"):
        datasheet.parse_point("typical_iload_1m", CORNERS)
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.parse_point("tt_iload", CORNERS)


def test_figure_lines(tmp_path):
    path = tmp_path / "run.log"
    write(path, "vout_low            =  1.187319e+00 at=  3.039945e-06\n"
                "Total analysis time (seconds) = 2.99\n")
    assert datasheet.figures(str(path)) == {"vout_low": [1.187319]}
    write(path, "offset_mv = 1.2.3\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.figures(str(path))


def test_pending_list(tmp_path):
    path = tmp_path / "pending"
    write(path, "ci_time        took 383.5 CPU minutes\n\n")
    assert datasheet.read_pending(str(path)) == [("ci_time", "took 383.5 CPU minutes")]
    write(path, "")
    assert datasheet.read_pending(str(path)) == []
    write(path, "ci_time\n")
    with pytest.raises(DatasheetError, match="gives no reason"):
        datasheet.read_pending(str(path))
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_pending(str(tmp_path / "absent"))


# ---- Missing and garbled inputs ----

@pytest.mark.parametrize("part", ["report.json", "spec/values.csv", "spec/table.md",
                                  "spec/conv/tt_iload_1m/post.log",
                                  "spec/conv/tt_iload_1m/cells.spice",
                                  "spec/step/ss_cold/cells.spice",
                                  "spec/cmpofs/tt_sample_7/run.log"])
def test_missing_run_file(run, part):
    os.remove(run / part)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_run(str(run), CORNERS, ROWS)


@pytest.mark.parametrize("part, text, message", [
    ("report.json", "{verdict", "Expecting"),
    ("report.json", '{"verdict": "OPEN", "checks": {}}', "no items"),
    ("spec/values.csv", "row,where,value\ntyp_vout,tt,1.2\n", "header"),
    ("spec/values.csv", "row,where,value,unit,netlist\ntyp_vout,tt,nan,V,schematic\n",
     "not finite"),
    ("spec/values.csv", "row,where,value,unit,netlist\n", "no rows"),
    ("spec/table.md", "no table\n", "not the sign-off table"),
    ("spec/conv/tt_iload_1m/post.log", "vout_mean = 1.2\n", "no figure"),
    ("spec/cmpofs/tt_sample_3/run.log", "offset_mv = -\n", "no figure offset_mv"),
])
def test_garbled_run_file(run, part, text, message):
    write(run / part, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_run(str(run), CORNERS, ROWS)


def test_row_met_without_values(run):
    text = (run / "spec" / "table.md").read_text()
    about = ROWS["force_2ma"]["about"]
    blank = "| at most 1 |  |  |  |  |  |"
    write(run / "spec" / "table.md", text.replace(f"| {about} {blank} not measured |",
                                                  f"| {about} {blank} met |"))
    parsed = datasheet.read_run(str(run), CORNERS, ROWS)
    with pytest.raises(DatasheetError, match="holds no row force_2ma"):
        datasheet.characteristics(parsed, CORNERS, ROWS)


def test_missing_offset_sample(run):
    folder = run / "spec" / "cmpofs" / "tt_sample_40"
    for name in os.listdir(folder):
        os.remove(folder / name)
    os.rmdir(folder)
    with pytest.raises(DatasheetError, match="39 samples, expected 40"):
        datasheet.read_run(str(run), CORNERS, ROWS)


@pytest.mark.parametrize("name, text, message", [
    ("load_sweep.csv", "vin,iload\n3.0,1e-3\n", "header"),
    ("load_sweep.csv", ",".join(datasheet.SWEEP_COLUMNS) + "\n3.0,1e-3,1.2,1.19,1.21,20,600,65,9\n",
     "fewer than two loads"),
    ("load_steps.csv", "t_us,vout,iload,vin,fire\n1.0,1.2,1e-4,3.3,0\n0.5,1.2,1e-4,3.3,0\n",
     "does not increase"),
    ("load_steps.csv", "t_us,vout,iload,vin,fire\n1.0,1.2,1e-4,3.3,0\n2.0,1.2,1e-4,3.3,0\n",
     "steps fewer than twice"),
    ("line_steps.csv", "t_us,vout,iload,vin,fire\n1.0,high,1e-3,3.0,0\n", "not a number"),
    ("line_steps.csv", "", "is empty"),
    ("records.txt", "load_steps: vout_min 1.1899 V, vout_max 1.2188 V, mean 1.2053 V\n",
     "no line for line_steps"),
    ("records.txt", "load_steps: vout_min 1.1899 V, vout_max x V, mean 1.2053 V\n"
                    "line_steps: vout_min 1.1894 V, vout_max 1.2208 V, mean 1.2015 V\n",
     "not a number"),
])
def test_garbled_records(records, name, text, message):
    write(records / name, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_records(str(records), str(records / "records.txt"))


def test_missing_records(records):
    os.remove(records / "load_steps.csv")
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_records(str(records), str(records / "records.txt"))


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("row model_err, met on the schematic: 1.918 mV\n", "holds no model line"),
    ("model tt: model_vout=1.2015\n", "has no"),
    ("model typical: " + COMPARE.split(": ", 1)[1], "unknown corner"),
    (COMPARE.format(corner="tt").replace("err_mv=1.918", "err_mv="), "is not a number"),
])
def test_garbled_comparison(tmp_path, text, message):
    path = tmp_path / "compare.txt"
    write(path, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_compare(str(path), CORNERS)


def test_command_fails_before_writing(tmp_path, records, compare, capsys):
    out = tmp_path / "doc"
    code = datasheet.main(["--run", str(tmp_path / "absent"), "--run-label", "test",
                           "--compare", str(compare), "--compare-run", str(tmp_path),
                           "--model-label", "test", "--records", str(records),
                           "--records-log", str(records / "records.txt"),
                           "--records-label", "test", "--iq-run", str(tmp_path / "absent"),
                           "--iq-label", "test", "--out", str(out)])
    assert code == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not out.exists()

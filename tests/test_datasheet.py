# ----------------------------------------------------------------------
# test_datasheet.py  Datasheet tables from small sign-off run trees
# ----------------------------------------------------------------------
import json

import pytest

from towerwordram import datasheet
from towerwordram.datasheet import DatasheetError

CORNERS = {
    "tt": ("* run at tt, 1.2 V, 27 C", "typ"),
    "ss": ("* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs", "wcs"),
    "ss_temp_105": ("* run at ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs", "wcs"),
    "ff": ("* run at ff, 1.32 V, 27 C, res bcs, cap bcs, hbt bcs", "bcs"),
}


def deck(corner):
    title, models = CORNERS[corner]
    libraries = [f".lib /kit/corner{kind.upper()}.lib {kind}_{models}" for kind in ("res", "cap", "hbt")]
    return "\n".join([title] + libraries + [".include cells.spice"]) + "\n"

# access time and wake time a corner, unequal so that a wrong pick shows
ACCESS = {"tt": 2.5, "ss": 4.6, "ss_temp_105": 4.2, "ff": 1.7}
WAKE = {"tt": 13.0, "ss": 11.0, "ff": 16.0}


def write_run(folder, corner, figures, extracted=True, log=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(corner))
    (folder / "cells.spice").write_text("* twr_core, extracted by Magic\n" if extracted else "* schematic\n")
    if log is None:
        lines = [f"{name} = {value}" for name, values in figures.items()
                 for value in (values if isinstance(values, list) else [values])]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    else:
        (folder / "run.log").write_text(log)


def access_figures(corner):
    return {"t_access_ns": ACCESS[corner], "t_restart_ns": ACCESS[corner] - 0.1,
            "pulse_ratio": [1.9, 2.1, 2.0], "access_missing": 0, "restart_errors": 0, "read_errors": 0,
            "glitch_errors": 0, "q_glitches": 0, "restart_fraction": [0.2, 0.4]}


def sense_figures(margin, offset):
    return {"margin_mv": margin, "split_mv": 240, "bitline_split_mv": 300, "offset_mv": offset,
            "stage1_gain": 8.5, "wrong_way": 0, "amplifier_wrong_way": 0, "read_errors": 0,
            "latch_dip_mv": 3, "le_delay_needed_ps": 0, "wrong_output_min_mv": 850}


MODEL_LOG = """# macro.sp: 73.16 s CPU, 66.2 s analysis, 518 points, 2428 iterations
access_error_pct = {error}
t_access_model_ns = 2.572
t_access_macro_ns = 2.65811
act_width_model_ns = 5.3698
act_width_macro_ns = 5.4403
pulse_ratio_model = 2.08779
model_t_atd_ns = 0.253431
model_t_eq_ns = 0.728054
model_t_decode_ns = 1.00792
model_t_swl_ns = 0.46404
model_c_bl_ff = 26.0037
model_dv_sense_mv = 100
model_i_cell_ua = 59.0097
model_t_sense_ns = 0.530932
model_t_out_ns = 0.272107
model_t_restart_ns = 0.0221227
model_e_access_pj = 6.20258
model_i_idle_ua = 0.395576
model_i_sleep_ua = 0.0390197
cpu_s = 136.595
"""


def write_model_run(folder, error):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(MODEL_LOG.format(error=error))


def make_tree(root, model=False, logic=False):
    """A macro, core and noise run tree whose values.csv agrees with its run folders."""
    macro = root / "towerwordram" / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner in ("tt", "ss", "ss_temp_105", "ff"):
        write_run(macro / "access" / corner, corner, access_figures(corner))
    rows += ["access_time,ss temp=105,4.2,ns,schematic", "access_typical,tt,2.5,ns,schematic"]
    rows += [f"pulse_ratio,tt,{ratio},,schematic" for ratio in (1.9, 2.1, 2.0)]
    for corner in ("tt", "ss", "ff"):
        write_run(macro / "pattern" / corner, corner, {"errors": 0, "reads": 37})
        write_run(macro / "sleep" / corner, corner,
                  {"sleep_ua": 0.05, "wake_ns": WAKE[corner], "retention_errors": 0, "wake_glitches": 0})
        rows.append(f"function,{corner},0,bits,schematic")
        rows.append(f"wake_time,{corner},{WAKE[corner]},ns,schematic")
    for corner, energy in (("tt", 5.5), ("ff", 7.0)):
        write_run(macro / "read_power" / corner, corner, {"energy_pj": energy, "idle_ua": 0.3})
    rows.append("read_energy,tt,5.5,pJ,schematic")
    for sample, (margin, offset) in enumerate([(180.0, -40.0), (150.0, 30.0)], start=1):
        write_run(macro / "sense" / f"ss_sample_{sample}", "ss", sense_figures(margin, offset), extracted=False)
        rows.append(f"sense_margin,ss sample {sample},{margin},mV,schematic")
    for sample, snm in enumerate([210.0, 190.0], start=1):
        write_run(macro / "snm" / f"ss_temp_105_sample_{sample}", "ss_temp_105", {"read_snm_mv": snm},
                  extracted=False)
        rows.append(f"read_snm,ss temp=105 sample {sample},{snm},mV,configured")
    if model:
        rows += ["model_agreement,tt,3.5,%,model", "model_agreement,ss,6.25,%,model"]
        for corner, error in (("tt", 3.5), ("ss", 6.25)):
            write_model_run(macro / "model" / corner, error)
    if logic:
        rows += ["logic_bench,tt,0,,model", "logic_reset,tt,0,,model", "flow_violations,tt,0,,configured",
                 "flow_slack_slow,tt,0.2807,ns,configured", "flow_slack_fast,tt,0.1179,ns,configured"]
    (macro / "values.csv").write_text("\n".join(rows) + "\n")

    core = root / "core" / "spec"
    for corner, split in (("tt", 650.0), ("ss", 300.0)):
        write_run(core / "core" / corner, corner, {}, extracted=False,
                  log=f"split               =  {split / 1000}\nsplit_mv = {split}\nTotal iterations = 9\n")
    (core / "values.csv").write_text("row,where,value,unit,netlist\nfar_cell_split,tt,650,mV,layout\n"
                                     "far_cell_split,ss,300,mV,layout\n")
    (root / "core" / "report.json").write_text(json.dumps({
        "figures": {"twr_core.area_um2": 2825.86},
        "checks": {"drc": {"status": "pass", "items": [{"name": "twr_core", "text": "no violation"}],
                           "notes": ["antenna rules are not run"]},
                   "lvs": {"status": "pass", "items": [{"name": "twr_core", "text": "12 devices match"}],
                           "notes": []}}}))

    noise = root / "noise"
    for corner, input_uv in (("tt", 350.0), ("ss", 150.0)):
        write_run(noise / "spec" / "sense_noise" / corner, corner, {}, extracted=False, log=(
            f"oa_mv = 700\no2_mv = 730\nout_mv = 0.01\nnoise_gain = 127\nnoise_output_mv = 44\nnoise_input_uv = {input_uv}\n"
            "noise_density_1mhz_nv = 74\nnoise_density_nv = 22.2\nnoise_density_mhz = 100\n"))
    (noise / "commit").write_text("abc1234\n")
    return macro, core, noise


def document():
    names = ["source", "corners", "timing", "electrical", "mismatch", "core", "noise", "logic", "model"]
    lines = ["# Datasheet", "", "Hand-written text stays."]
    for name in names:
        lines += [f"<!-- BEGIN towerwordram.datasheet {name} -->", "old text",
                  f"<!-- END towerwordram.datasheet {name} -->", ""]
    return "\n".join(lines)


def build(root, **options):
    macro, core, noise = make_tree(root, **options)
    return datasheet.fill(document(), datasheet.regions(macro, core, noise, "the test run"))


def region(text, name):
    return text.split(f"datasheet {name} -->")[1]


def row_of(text, first_cell):
    for line in text.splitlines():
        if line.startswith(f"| {first_cell} |"):
            return [cell.strip() for cell in line.strip().strip("|").split("|")]
    raise AssertionError(f"no row {first_cell}")


# ---------------------------------------------------------------- known answers
def test_tables_take_each_corner_and_the_worst(tmp_path):
    text = build(tmp_path)
    assert "old text" not in text
    assert "Hand-written text stays." in text
    assert "from the test run" in text

    access = row_of(text, "Access time, worst read")
    assert access[2:6] == ["2.50", "4.60", "4.20", "1.70"]
    assert "extracted core (C), other blocks from schematics" in access[-1]

    # worst access at ss (-40 C) over ss 105 C, worst wake at ff over tt
    assert row_of(text, "t_AA")[3:5] == ["2.5", "4.6 (ss)"]
    assert row_of(text, "t_WAKE")[3:5] == ["13", "16 (ff)"]
    assert row_of(text, "ACT width over access time")[2] == "1.90 to 2.10"
    assert row_of(text, "Read energy per access, alternating words")[2:6] == ["5.50", "-", "-", "7.00"]


def test_mismatch_gives_least_and_most_in_either_order(tmp_path):
    text = build(tmp_path)
    assert row_of(text, "Read static noise margin of the cell")[3:6] == ["2", "190.0", "210.0"]
    margin = row_of(text, "Sense margin: bit-line split 0.4 ns after SWL, less the offset")
    assert margin[4:6] == ["150.0", "180.0"]
    assert row_of(text, "Sense amplifier input offset")[4:6] == ["-40.0", "30.0"]


def test_core_and_noise(tmp_path):
    text = build(tmp_path)
    core = region(text, "core")
    assert row_of(core, "ss, 1.08 V, -40 C")[1:] == ["300", "core, extracted layout"]
    assert "2,825.9 um2" in core
    noise = region(text, "noise")
    assert row_of(noise, "tt, 1.20 V, 27 C")[1:] == ["127", "350", "22.2", "74.0"]
    assert row_of(noise, "ss, 1.08 V, -40 C")[2] == "150"
    assert "`make sense-noise` on abc1234" in noise
    # noisiest corner tt, 0.35 mV, against the least sense margin, 150 mV
    assert "0.35 mV rms at tt, is 429 times smaller than" in noise
    assert "DRC in the PDK's KLayout decks: pass (twr_core: no violation). Note: antenna rules" in core
    assert "LVS: pass (twr_core: 12 devices match)." in core


def test_model_rows_shown_when_present(tmp_path):
    text = build(tmp_path, model=True, logic=True)
    assert row_of(region(text, "model"), "Model error")[1:] == ["%", "3.50", "6.25"]
    assert row_of(region(text, "model"), "t_EQ, decode timer")[1:] == ["ns", "0.728", "0.728"]
    assert "Not built" not in text


def test_model_row_without_its_run_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path, model=True)
    (macro / "model" / "ss" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no command.log"):
        datasheet.regions(macro, core, noise, "the test run")


def test_model_row_against_another_run_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path, model=True)
    (macro / "model" / "ss" / "command.log").write_text(MODEL_LOG.format(error=4.0))
    with pytest.raises(DatasheetError, match="access_error_pct is 4.0"):
        datasheet.regions(macro, core, noise, "the test run")


def test_model_log_with_a_garbled_line_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path, model=True)
    log = macro / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("t_access_model_ns = 2.572", "t_access_model_ns = 2.5x"))
    with pytest.raises(DatasheetError, match="not a number|line not read"):
        datasheet.regions(macro, core, noise, "the test run")


def test_logic_rows_shown_when_present(tmp_path):
    logic = region(build(tmp_path, logic=True), "logic")
    assert row_of(logic, "Worst setup or hold slack, slow corner, 5 % derate, 200 MHz")[1:] == ["ns", "0.281"]
    assert "Not built. The sign-off run has no logic or flow row." in region(build(tmp_path / "bare"), "logic")


def test_logic_rows_in_part_fail(tmp_path):
    macro, core, noise = make_tree(tmp_path, logic=True)
    values = macro / "values.csv"
    values.write_text(values.read_text().replace("flow_slack_fast,tt,0.1179,ns,configured\n", ""))
    with pytest.raises(DatasheetError, match="no flow_slack_fast row"):
        datasheet.regions(macro, core, noise, "the test run")


def test_model_not_built_without_rows(tmp_path):
    assert "Not built. The sign-off run has no model_agreement row." in region(build(tmp_path), "model")


def test_corner_table_names_the_passive_models(tmp_path):
    corners = region(build(tmp_path), "corners")
    assert row_of(corners, "ss, 105 C")[1:5] == ["ss", "1.08", "105", "wcs/wcs/wcs"]
    assert row_of(corners, "tt")[4] == "typ/typ/typ"


def test_deck_without_corner_line_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    run = macro / "sleep" / "ff" / "run.sp"
    run.write_text(run.read_text().replace("* run at ff", "* ff"))
    with pytest.raises(DatasheetError, match="does not name the corner"):
        datasheet.regions(macro, core, noise, "the test run")


def test_schematic_core_is_labelled_schematic(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    (macro / "access" / "tt" / "cells.spice").write_text("* schematic\n")
    text = datasheet.fill(document(), datasheet.regions(macro, core, noise, "the test run"))
    assert row_of(text, "Access time, worst read")[-1] == (
        "access, extracted core (C), other blocks from schematics and schematic")


# ---------------------------------------------------------------- inputs that must stop it
def test_missing_values_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    (macro / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no values.csv"):
        datasheet.regions(macro, core, noise, "the test run")


def test_unknown_row_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    with (macro / "values.csv").open("a") as handle:
        handle.write("brand_new_row,tt,1,ns,schematic\n")
    with pytest.raises(DatasheetError, match="unknown row brand_new_row"):
        datasheet.regions(macro, core, noise, "the test run")


@pytest.mark.parametrize("line", ["access_time,ss,fast,ns,schematic", "access_time,ss,4.2", "x"])
def test_unparsed_values_line_fails(tmp_path, line):
    macro, core, noise = make_tree(tmp_path)
    with (macro / "values.csv").open("a") as handle:
        handle.write(line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.regions(macro, core, noise, "the test run")


@pytest.mark.parametrize("line", ["t_access_ns: 2.5", "t_access_ns = nan", "brand_new = 1", "Traceback"])
def test_unparsed_post_line_fails(tmp_path, line):
    macro, core, noise = make_tree(tmp_path)
    with (macro / "access" / "ff" / "post.log").open("a") as handle:
        handle.write(line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.regions(macro, core, noise, "the test run")


def test_value_that_its_run_did_not_print_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    text = (macro / "values.csv").read_text().replace("access_time,ss temp=105,4.2", "access_time,ss temp=105,2.4")
    (macro / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match="t_access_ns"):
        datasheet.regions(macro, core, noise, "the test run")


def test_missing_bench_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    for path in sorted((macro / "read_power").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (macro / "read_power").rmdir()
    rows = (macro / "values.csv").read_text().replace("read_energy,tt,5.5,pJ,schematic\n", "")
    (macro / "values.csv").write_text(rows)
    with pytest.raises(DatasheetError, match="no runs of bench read_power"):
        datasheet.regions(macro, core, noise, "the test run")


def test_noise_not_a_number_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    log = noise / "spec" / "sense_noise" / "ss" / "run.log"
    log.write_text(log.read_text().replace("noise_input_uv = 150.0", "noise_input_uv = nan"))
    with pytest.raises(DatasheetError, match="not a finite number"):
        datasheet.regions(macro, core, noise, "the test run")


def test_noise_figure_missing_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    log = noise / "spec" / "sense_noise" / "tt" / "run.log"
    log.write_text(log.read_text().replace("noise_gain = 127\n", ""))
    with pytest.raises(DatasheetError, match="no noise_gain"):
        datasheet.regions(macro, core, noise, "the test run")


def test_missing_region_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    parts = datasheet.regions(macro, core, noise, "the test run")
    text = document().replace("<!-- BEGIN towerwordram.datasheet noise -->\nold text\n"
                              "<!-- END towerwordram.datasheet noise -->\n", "")
    with pytest.raises(DatasheetError, match="no region for noise"):
        datasheet.fill(text, parts)


def test_unclosed_region_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    parts = datasheet.regions(macro, core, noise, "the test run")
    text = document().replace("<!-- END towerwordram.datasheet model -->", "")
    with pytest.raises(DatasheetError, match="not closed"):
        datasheet.fill(text, parts)


def test_main_leaves_the_document_on_failure(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    (macro / "values.csv").unlink()
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(document())
    assert datasheet.main(["--macro", str(macro), "--core", str(core), "--noise", str(noise),
                           "--run", "the test run", str(sheet)]) == 1
    assert sheet.read_text() == document()


def test_report_without_lvs_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    report = core.parent / "report.json"
    data = json.loads(report.read_text())
    del data["checks"]["lvs"]
    report.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="not a sign-off report"):
        datasheet.regions(macro, core, noise, "the test run")


def test_two_runs_of_one_corner_must_agree(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    figures = access_figures("ss")
    figures["t_access_ns"] = 4.0
    write_run(macro / "access" / "ss_temp_-40", "ss", figures)
    with pytest.raises(DatasheetError, match="same corner, other figures"):
        datasheet.regions(macro, core, noise, "the test run")


def test_noise_with_the_output_latch_undecided_fails(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    log = noise / "spec" / "sense_noise" / "tt" / "run.log"
    log.write_text(log.read_text().replace("out_mv = 0.01", "out_mv = 615.7"))
    with pytest.raises(DatasheetError, match="output latch is not cleared"):
        datasheet.regions(macro, core, noise, "the test run")


def test_every_extracted_block_is_named(tmp_path):
    macro, core, noise = make_tree(tmp_path)
    for folder in (macro / "access").iterdir():
        (folder / "cells.spice").write_text(
            "* The cells of bench access\n* twr_core, extracted by Magic\n* twr_read_path, extracted by Magic\n"
            "* twr_row_decoder, extracted by Magic\n* twr_atd\n")
    text = datasheet.fill(document(), datasheet.regions(macro, core, noise, "the test run"))
    assert row_of(text, "Access time, worst read")[-1] == (
        "access, extracted core, read paths and row decoder (C), other blocks from schematics")


def test_every_row_of_the_macro_and_core_configurations_has_its_place():
    # values.csv lists every row of a configuration, so a row left out here stops make datasheet
    from towerwordram.run_tables import load_config
    macro = {spec["name"] for spec in load_config("signoff/towerwordram.toml")["spec"]}
    core = {spec["name"] for spec in load_config("signoff/core.toml")["spec"]}
    assert macro - set(datasheet.MACRO_ROWS) == set()
    assert core - set(datasheet.CORE_ROWS) == set()

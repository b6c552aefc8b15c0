# ----------------------------------------------------------------
# test_datasheet.py
# Figures of the datasheet's characteristics tables
# ----------------------------------------------------------------
import pytest

from rangegate import datasheet
from rangegate.datasheet import DatasheetError

PARAMS = {"fixed_ns": 0.30, "charge_fc": 100.0, "unit_ua": 3.0, "base_units": 11.0,
          "trim_exponent": 0.90, "overhead_ns": 0.25, "rise_ns": 0.20, "jitter_ps": 4.0,
          "ring_scale": 1.0}

ROW = {"name": "delay_code0", "figure": "top.delay_code0_ns", "bench": "top", "unit": "ns",
       "corners": ["tt", "ss_cold", "ff_hot"]}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


# ---------------------------------------------------------------- min, typical, max

@pytest.mark.parametrize("order", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]])
def test_summary_over_corners(order):
    given = {"tt": 3.05, "ss_cold": 2.93, "ff_hot": 3.07}
    values = {corner: (given[corner], "ns") for corner in order}
    assert datasheet.corner_summary(values) == (2.93, 3.05, 3.07)


def test_summary_of_one_corner():
    assert datasheet.corner_summary({"ss_cold": (46.1, "mV")}) == (46.1, None, 46.1)


# ---------------------------------------------------------------- values.csv

def test_read_values(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "delay_code0,tt,3.04585,ns,schematic",
        "mismatch,\"tt, sigma/mean of 30 samples\",0.0112,,schematic",
    ])
    values = datasheet.read_values(path)
    assert values["delay_code0"] == {"tt": (3.04585, "ns")}
    assert values["mismatch"] == {"tt": (0.0112, "")}


@pytest.mark.parametrize("value", ["", "nan", "3.0x", "inf"])
def test_garbled_value_fails(tmp_path, value):
    path = write_values(tmp_path / "values.csv", [f"delay_code0,tt,{value},ns,schematic"])
    with pytest.raises(DatasheetError, match="values.csv:2"):
        datasheet.read_values(path)


def test_short_line_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["delay_code0,tt,3.0"])
    with pytest.raises(DatasheetError, match="fields"):
        datasheet.read_values(path)


def test_corner_given_twice_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["delay_code0,tt,3.0,ns,schematic"] * 2)
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


# ---------------------------------------------------------------- absent rows

def test_missing_row_fails():
    with pytest.raises(DatasheetError, match="delay_code0 is not in values.csv"):
        datasheet.row_values(ROW, {}, None, pending=[])


def test_pending_row_may_be_absent():
    assert datasheet.row_values(ROW, {}, None, pending=["delay_code*"]) is None


def test_new_row_may_be_absent():
    row = dict(ROW, name=datasheet.NEW_SINCE_RUN[0])
    assert datasheet.row_values(row, {}, None, pending=[]) is None


def test_missing_corner_fails():
    values = {"delay_code0": {"tt": (3.05, "ns"), "ss_cold": (2.93, "ns")}}
    with pytest.raises(DatasheetError, match="ff_hot"):
        datasheet.row_values(ROW, values, None, pending=[])


def test_wrong_unit_fails():
    values = {"delay_code0": {corner: (3.0, "ps") for corner in ROW["corners"]}}
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.row_values(ROW, values, None, pending=[])


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("rangegate:spec:delay_code31   reason\n"
                    "code_dac:spec:dnl             reason\n"
                    "model                         reason\n")
    assert datasheet.pending_rows(path) == ["delay_code31"]


def test_pending_keys_of_recalibration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("recalibration:spec:recal_cycles   reason\n"
                    "code_dac:spec:recal_acknowledge  reason\n")
    assert datasheet.pending_rows(path) == ["recal_cycles"]


def test_merged_tables():
    joined = datasheet.merged({"delay_code0": 1}, {"recal_cycles": 2}, "rows")
    assert joined == {"delay_code0": 1, "recal_cycles": 2}


def test_row_in_two_configurations_fails():
    with pytest.raises(datasheet.DatasheetError, match="recal_cycles"):
        datasheet.merged({"recal_cycles": 1}, {"recal_cycles": 1}, "rows")


# ---------------------------------------------------------------- verdicts and model figures

def test_verdicts(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n"
                    "| code 0 | at most 3 | met on the schematic |\n"
                    "| jitter_stretch | at most 4 | missed on the schematic (stretch) |\n")
    statuses = datasheet.read_statuses(path)
    assert datasheet.verdict(statuses["code 0"], "x") == "pass"
    assert datasheet.verdict(statuses["jitter_stretch"], "x") == "miss"
    with pytest.raises(DatasheetError, match="not measured"):
        datasheet.verdict("not measured", "model_agreement")


def test_model_figure_missing_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("worst_code = 31\n")
    row = {"figure": "model.max_error_pct", "unit": "%"}
    with pytest.raises(DatasheetError, match="no max_error_pct"):
        datasheet.model_values(tmp_path, row, ["tt"])


def test_model_figure_garbled_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("max_error_pct = 0.69 %\n")
    with pytest.raises(DatasheetError, match="command.log:1"):
        datasheet.model_values(tmp_path, {"figure": "model.max_error_pct"}, ["tt"])


# ---------------------------------------------------------------- untrimmed spread

def test_untrimmed_code31_known_answer():
    # trim 32: (188 + 32) / (252 - 32) = 1, so g = (252 / 188) ^ 0.9 = 1.301723
    # and the delay is 0.30 ns + 100 fC / (3 uA x 42 x 1.301723) = 0.909693 ns
    assert datasheet.untrimmed_delay(PARAMS, 31) == pytest.approx(0.909693e-9, rel=1e-5)
    assert datasheet.untrimmed_delay(PARAMS, 0) == pytest.approx(2.627918e-9, rel=1e-5)


def test_untrimmed_code31_needs_exponent():
    params = {name: value for name, value in PARAMS.items() if name != "trim_exponent"}
    with pytest.raises(DatasheetError, match="trim_exponent"):
        datasheet.untrimmed_delay(params, 31)


def test_sigma_over_mean_known_answer():
    assert datasheet.sigma_over_mean([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    with pytest.raises(DatasheetError):
        datasheet.sigma_over_mean([2.0])


def test_chain_samples(tmp_path):
    for sample, chain in enumerate([2.7, 2.8, 2.9], start=1):
        folder = tmp_path / "mismatch" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"chain_ns = {chain}\nperiod_ns = 3.0\n")
    assert datasheet.chain_samples(tmp_path, "tt", 3) == [2.7, 2.8, 2.9]
    with pytest.raises(DatasheetError, match="tt_sample_4"):
        datasheet.chain_samples(tmp_path, "tt", 4)


def test_trim_sweep_missing_waveform_fails(tmp_path):
    with pytest.raises(DatasheetError, match="trim 0"):
        datasheet.trim_sweep(tmp_path, 1.2)


def test_per_code_columns(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("code,delay_ns\n" + "".join(f"{code},{3.0 - code / 16}\n" for code in range(32)))
    sweep = datasheet.read_columns(path, ["delay_ns"])
    assert sweep["delay_ns"][31] == pytest.approx(1.0625)
    path.write_text("code,delay_ns\n" + "".join(f"{code},1.0\n" for code in range(31)))
    with pytest.raises(DatasheetError, match="codes"):
        datasheet.read_columns(path, ["delay_ns"])

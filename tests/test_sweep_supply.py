import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sweep_supply  # noqa: E402


def point(spec, corner, vdd, model_text, settle_text):
    model = spec / "model_point" / f"{corner}_vdd_{vdd}"
    settle = spec / "settle" / f"{corner}_vdd_{vdd}"
    model.mkdir(parents=True)
    settle.mkdir(parents=True)
    if model_text is not None:
        (model / "command.log").write_text(model_text)
    if settle_text is not None:
        (settle / "post.log").write_text(settle_text)


MODEL = "code_model = 6\ncode_best_model = 6\ncal_fail_model = 0\nratio_model = 1.5981\n"


def test_working_point(tmp_path):
    point(tmp_path, "tt", 3.3, MODEL, "sg_ns = 38\nstrobe_ns = 150.5\nstrobe_ns = 120\n")
    row = sweep_supply.judge(tmp_path, "tt", 3.3)
    assert row["works"] == 1 and row["code"] == 6 and row["ratio_model"] == pytest.approx(1.5981)
    assert row["strobe_ns"] == pytest.approx(150.5)


@pytest.mark.parametrize("strobes", [(120.0, 210.0), (210.0, 120.0)])
def test_slowest_strobe_in_either_order(tmp_path, strobes):
    text = "".join(f"strobe_ns = {value}\n" for value in strobes)
    point(tmp_path, "tt", 3.3, MODEL, text)
    row = sweep_supply.judge(tmp_path, "tt", 3.3)
    assert row["strobe_ns"] == pytest.approx(210.0)
    assert row["works"] == 1


def test_code_off_best_and_ratio_out_of_range(tmp_path):
    model = "code_model = 15\ncode_best_model = 12\ncal_fail_model = 0\nratio_model = 1.72\n"
    point(tmp_path, "ss_cold", 2.8, model, "strobe_ns = 90\n")
    row = sweep_supply.judge(tmp_path, "ss_cold", 2.8)
    assert row["works"] == 0
    assert "code 15 against best 12" in row["reason"] and "ratio 1.720" in row["reason"]


def test_cal_fail_stops_the_point(tmp_path):
    point(tmp_path, "tt", 3.3, MODEL.replace("cal_fail_model = 0", "cal_fail_model = 1"), "strobe_ns = 90\n")
    assert "CAL_FAIL" in sweep_supply.judge(tmp_path, "tt", 3.3)["reason"]


def test_missing_and_garbled_logs_do_not_work(tmp_path):
    point(tmp_path, "tt", 3.3, None, "strobe_ns = ninety\n")
    row = sweep_supply.judge(tmp_path, "tt", 3.3)
    assert row["works"] == 0
    assert "model: no figures" in row["reason"] and "settle: no figures" in row["reason"]


def test_missing_run_folder_fails(tmp_path):
    point(tmp_path, "tt", 3.3, MODEL, "strobe_ns = 90\n")
    with pytest.raises(sweep_supply.SweepError):
        sweep_supply.judge(tmp_path, "tt", 3.0)


def test_record_rows_read_back_from_the_csv(tmp_path):
    rows = [{"corner": "tt", "temp": 27, "vdd2": 3.3, "code": 6, "best_code": 6, "cal_fail": 0,
             "ratio_model": 1.5983, "strobe_ns": 192.3, "works": 1, "reason": "", "run": "build/sweep/tt_0"}]
    sweep_supply.write_csv(rows, tmp_path / "sweep.csv")
    back = sweep_supply.read_csv(tmp_path / "sweep.csv")
    assert back[0]["code"] == 6 and back[0]["vdd2"] == pytest.approx(3.3)
    assert back[0]["ratio_model"] == pytest.approx(1.5983) and "ratio_tr" not in back[0]


def test_empty_or_garbled_csv_fails(tmp_path):
    (tmp_path / "sweep.csv").write_text("corner,temp,vdd2\n")
    with pytest.raises(sweep_supply.SweepError):
        sweep_supply.read_csv(tmp_path / "sweep.csv")
    (tmp_path / "sweep.csv").write_text("corner,temp,vdd2\ntt,27,three\n")
    with pytest.raises(ValueError):
        sweep_supply.read_csv(tmp_path / "sweep.csv")

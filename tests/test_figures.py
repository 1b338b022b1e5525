import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import figures  # noqa: E402


def write_values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def cells(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if f"({name})" in line)
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 8]]


@pytest.mark.parametrize("order", [(150.0, 210.0), (210.0, 150.0)])
def test_worst_strobe_per_corner_in_either_order(tmp_path, order):
    write_values(tmp_path, [f"settle_strobe,ss_cold,{order[0]},ns,x", f"settle_strobe,ss_cold,{order[1]},ns,x"])
    row = cells(figures.table("test", [tmp_path]), "settle_strobe")
    assert row[1:4] == ["210", "", "210"]


def test_min_typ_max_over_corners(tmp_path):
    write_values(tmp_path, ["ratio_trim,tt,1.597,,x", "ratio_trim,ss_cold,1.62,,x", "ratio_trim,ff_hot,1.59,,x"])
    row = cells(figures.table("test", [tmp_path]), "ratio_trim")
    assert row[0] == "1.5 to 1.7"
    assert row[1:4] == ["1.59", "1.597", "1.62"]


def test_min_limited_row_takes_the_least(tmp_path):
    write_values(tmp_path, ["ng1_saturated_code15,tt,0.31,V,x", "ng1_saturated_code15,tt,0.12,V,x"])
    row = cells(figures.table("test", [tmp_path]), "ng1_saturated_code15")
    assert row[1:4] == ["0.12", "0.12", "0.12"]


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.table("test", [tmp_path / "none"])
    write_values(tmp_path, ["ratio_trim,tt,one point six,,x"])
    with pytest.raises(figures.FigureError):
        figures.table("test", [tmp_path])


def test_sample_rows_belong_to_their_corner(tmp_path):
    write_values(tmp_path, ['ratio_sigma,"tt, sigma/mean of 20 samples",0.0042,,x'])
    row = cells(figures.table("test", [tmp_path]), "ratio_sigma")
    assert row[1:4] == ["0.0042", "0.0042", "0.0042"]

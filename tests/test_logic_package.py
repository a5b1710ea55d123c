import pytest

from benches.ctrl_tb.package import constants


def test_package_constants():
    values = constants()
    assert values["WINDOW_CYCLES"] // values["PRESCALE"] == 8
    assert values["TRIM_TABLE"][0] < values["TRIM_TABLE"][8] == 64 < values["TRIM_TABLE"][15]


def test_package_without_table_fails(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("localparam int GAIN_TARGET = 528;\n")
    with pytest.raises(ValueError):
        constants(path)


def test_package_with_short_table_fails(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("localparam int GAIN_TARGET = 528;\nlocalparam logic [127:0] TRIM_TABLE_RESET = {8'd1, 8'd2};\n")
    with pytest.raises(ValueError):
        constants(path)

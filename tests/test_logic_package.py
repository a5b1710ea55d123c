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


def test_slew_limits_of_the_package():
    from benches.ctrl_tb.package import slew_limits

    assert slew_limits() == {6: 1, 7: 2, 8: 2, 9: 2, 10: 3, 11: 3, 12: 4}


def test_slew_limits_garbled_fail(tmp_path):
    from benches.ctrl_tb.package import slew_limits

    path = tmp_path / "pkg.sv"
    path.write_text("package p;\nendpackage\n")
    with pytest.raises(ValueError):
        slew_limits(path)
    path.write_text("function automatic logic [7:0] slew_limit(input logic [3:0] n_floor);\n"
                    "case (n_floor)\n4'd7: return 8'd2;\nendcase\nendfunction\n")
    with pytest.raises(ValueError):
        slew_limits(path)
    path.write_text("function automatic logic [7:0] slew_limit(input logic [3:0] n_floor);\n"
                    "case (n_floor)\n4'd7: return 2;\ndefault: return 8'd1;\nendcase\nendfunction\n")
    with pytest.raises(ValueError):
        slew_limits(path)


def test_slew_windows_are_the_span_inside_the_control_window():
    import math

    values = constants()

    def bounds(lowest, highest):
        low = max((0.55 - 0.432 * vdd) / (0.238 * vdd) for vdd in (lowest, highest))
        high = min((0.75 - 0.432 * vdd) / (0.238 * vdd) for vdd in (lowest, highest))
        return math.ceil(256 * low), math.floor(256 * high)

    assert (values["WINDOW_LOW_256"], values["WINDOW_HIGH_256"]) == bounds(1.14, 1.26) == (55, 175)
    ranges = {1: (1.14, 1.18), 2: (1.18, 1.22), 3: (1.22, 1.26)}
    for code, (lowest, highest) in ranges.items():
        found = (values[f"WINDOW_LOW_256_SUPPLY_{code}"], values[f"WINDOW_HIGH_256_SUPPLY_{code}"])
        assert found == bounds(lowest, highest)
    assert values["WINDOW_HIGH_256_SUPPLY_1"] == 218 and values["WINDOW_LOW_256_SUPPLY_3"] == 21

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("slew_plot", Path(__file__).parents[1] / "tools" / "slew_plot.py")
slew_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slew_plot)

GOOD = """# clk_pll over each reference cycle, written by benches/ctrl_tb/retarget.py; writes of N: 10@1.000000000e-06 12@5.000000000e-06
time_s,frequency_hz,phase_error_s,n
1.020000000e-06,600000000.000000,1.000000e-12,12
1.040000000e-06,590000000.000000,-2.500000e-10,11
1.060000000e-06,500000000.000000,nan,10
"""


def test_trace_reads_back(tmp_path):
    path = tmp_path / "slew_trace.csv"
    path.write_text(GOOD)
    trace, writes = slew_plot.read_trace(path)
    assert writes == [(1e-6, 10), (5e-6, 12)]
    assert trace["frequency_hz"] == pytest.approx([600e6, 590e6, 500e6])
    assert trace["phase_error_s"][1] == pytest.approx(-250e-12)
    assert np.isnan(trace["phase_error_s"][2])
    assert list(trace["n"]) == [12, 11, 10]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("writes of N: 10@1.000000000e-06 12@5.000000000e-06", "writes of N:"),
    GOOD.replace("frequency_hz", "frequency"),
    GOOD.replace("590000000.000000", "fast"),
    GOOD.replace("1.040000000e-06", "1.010000000e-06"),
    GOOD.replace(",11\n", "\n"),
    "\n".join(GOOD.splitlines()[:3]) + "\n",
    GOOD.split("\n", 1)[1],
])
def test_garbled_or_short_traces_fail(tmp_path, text):
    path = tmp_path / "slew_trace.csv"
    path.write_text(text)
    with pytest.raises(slew_plot.TraceError):
        slew_plot.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(slew_plot.TraceError):
        slew_plot.read_trace(tmp_path / "none.csv")


class Records:
    """The records of the logic bench's loop that the trace is made from: 600 MHz, fb 50 ps late."""

    def __init__(self):
        period = 20e-9
        self.ref_rises = [(index * period, 100.0 + 12 * index) for index in range(30)]
        self.fb_rises = [(index * period + 50e-12, 12) for index in range(30)]
        self.changes = [(0.0, "n", 12), (0.3e-6, "n", 11)]


def test_the_cases_trace_reads_back(tmp_path):
    from benches.ctrl_tb.retarget import write_trace

    path = tmp_path / "slew_trace.csv"
    write_trace(Records(), path, [(0.3e-6, 11)], 0.1e-6)
    trace, writes = slew_plot.read_trace(path)
    assert writes == [(pytest.approx(0.3e-6), 11)]
    assert trace["time_s"][0] == pytest.approx(0.1e-6)
    assert trace["frequency_hz"] == pytest.approx(np.full(len(trace["time_s"]), 600e6))
    assert trace["phase_error_s"] == pytest.approx(np.full(len(trace["time_s"]), 50e-12))
    assert trace["n"][trace["time_s"] < 0.3e-6 - 1e-12].max() == 12
    assert trace["n"][-1] == 11

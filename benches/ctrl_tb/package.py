import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[2] / "rtl" / "clorail_ctrl_pkg.sv"


def constants(path=PACKAGE):
    """Integer constants and the reset trim table of the RTL package, code 0 first."""
    text = Path(path).read_text()
    values = {name: int(value) for name, value in re.findall(r"localparam int (\w+) = (\d+);", text)}
    table = re.search(r"TRIM_TABLE_RESET = \{([^}]*)\}", text)
    if not table:
        raise ValueError(f"{path}: no TRIM_TABLE_RESET")
    codes = [int(value) for value in re.findall(r"8'd(\d+)", table.group(1))]
    if len(codes) != 16:
        raise ValueError(f"{path}: {len(codes)} trim codes, 16 expected")
    values["TRIM_TABLE"] = codes[::-1]
    for name in ("GAIN_TARGET", "WINDOW_CYCLES", "PRESCALE", "SETTLE_CYCLES", "GAIN_TOLERANCE_NUM", "GAIN_TOLERANCE_DEN"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    return values

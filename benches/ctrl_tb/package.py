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


def slew_limits(path=PACKAGE):
    """Largest ramp step at each integer part of N, 6 to 12, from the package's slew_limit function."""
    text = Path(path).read_text()
    body = re.search(r"function automatic logic \[7:0\] slew_limit\(.*?\);(.*?)endfunction", text, re.S)
    if not body:
        raise ValueError(f"{path}: no slew_limit function")
    limits = {}
    default = None
    for line in body.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith(("case", "endcase")):
            continue
        match = re.fullmatch(r"((?:4'd\d+(?:, )?)+|default): return 8'd(\d+);", line)
        if not match:
            raise ValueError(f"{path}: slew_limit line not understood: {line}")
        if match.group(1) == "default":
            default = int(match.group(2))
        else:
            for value in re.findall(r"4'd(\d+)", match.group(1)):
                limits[int(value)] = int(match.group(2))
    if default is None:
        raise ValueError(f"{path}: slew_limit has no default")
    return {n: limits.get(n, default) for n in range(6, 13)}

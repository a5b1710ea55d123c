"""Join the fingers of each drawn transistor in an extracted netlist into one multi-finger device.

python3 tools/merge_fingers.py EXTRACTED MERGED

Magic lists every finger as its own device, which made the drawn ring run at half the speed of its
schematic in ngspice. Fingers with the same model, gate, bulk, length and drain-source pair become
one device with the summed width, diffusion areas and perimeters and ng set to their count, so the
kit's model takes the drawn diffusion. Every capacitor and every other line is kept as it is.
"""
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.I)


class NetlistError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"{fields[0]}: parameter {field!r} has no value")
        params[key.lower()] = value
    missing = [key for key in SUMMED + ("l",) if key not in params]
    if missing:
        raise NetlistError(f"{fields[0]}: no {', '.join(missing)}")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def merge(text):
    """The netlist with parallel fingers joined, and the count of devices before and after."""
    groups, order, out, before = {}, [], [], 0
    for line in joined_lines(text):
        device = parse_device(line) if line[:1] in "xX" else None
        if device is None:
            out.append(line)
            continue
        before += 1
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               number(device["params"]["l"]))
        if key not in groups:
            groups[key] = {"first": device, "fingers": 0, **{name: 0.0 for name in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = device["d"] != group["first"]["d"]
        for name in SUMMED:
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            group[name] += number(device["params"][source])
        group["fingers"] += int(number(device["params"].get("ng", "1")))

    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        first = group["first"]
        kept = {key: value for key, value in first["params"].items() if key not in SUMMED + ("ng", "l")}
        sizes = (f"w={group['w'] * 1e6:.6g}u l={number(first['params']['l']) * 1e6:.6g}u ng={group['fingers']} "
                 f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                 f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u")
        rest = " ".join(f"{key}={value}" for key, value in kept.items())
        lines.append(f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} "
                     f"{sizes} {rest}".rstrip())
    return "\n".join(lines) + "\n", before, len(order)


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"{source}: no transistor found", file=sys.stderr)
        return 1
    target.write_text(f"* written by tools/merge_fingers.py from {source}: {before} fingers as {after} devices\n"
                      + text)
    print(f"{target}: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

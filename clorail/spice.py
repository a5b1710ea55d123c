import copy
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff" / "clorail.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
LOOP_TOP = ROOT / "spice" / "clorail_pll.spice"
TILE_TOP = ROOT / "spice" / "clorail_top.spice"
WIRES = ROOT / "spice" / "clorail_wires.spice"

PROCESS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE_LIB = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner_header(name, vdd=None, temp=None, passives=None, mismatch=False):
    """Model lines of a corner, as signoff writes them, for runs outside signoff.

    passives (typ, wcs or bcs) replaces the corner's resistor, capacitor and HBT corners, for the
    crossings of passives against transistors. mismatch takes the kit's MOS libraries that draw
    each device's mismatch, for decks that sample it."""
    corner = dict(corners()[name])
    process = corner["process"]
    if passives is not None:
        if passives not in ("typ", "wcs", "bcs"):
            raise ValueError(f"unknown passive corner {passives!r}")
        corner.update(res=passives, cap=passives, hbt=passives)
    mos = PROCESS_LIB[process] + ("_mismatch" if mismatch else "")
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {MODELS}/cornerDIO.lib {DIODE_LIB[process]}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


PASSIVE_LIBS = {"RES": "res", "CAP": "cap", "HBT": "hbt"}


def with_passives(header, passives):
    """A header whose resistor, capacitor and HBT corners are passives (typ, wcs or bcs) in place of its own."""
    if passives not in ("typ", "wcs", "bcs"):
        raise ValueError(f"unknown passive corner {passives!r}")
    for library, prefix in PASSIVE_LIBS.items():
        pattern = rf"(?m)^(\.lib\s+\S*corner{library}\.lib\s+){prefix}_\w+[ \t]*$"
        header, count = re.subn(pattern, rf"\g<1>{prefix}_{passives}", header)
        if count != 1:
            raise SimulationError(f"the header has {count} corner{library}.lib lines, not one")
    return header


class Setting:
    """Where a bench takes its models and cells from: signoff's files, or the build."""

    def __init__(self, corner=None, folder=None, vdd=None, temp=None, passives=None, mismatch=False):
        env = os.environ
        if "SIGNOFF_HEADER" in env and corner is None:
            self.corner = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
            self.seed = env.get("SIGNOFF_SEED") or ""
        else:
            self.corner = corner or "typ"
            table = corners()[self.corner]
            self.vdd = float(table["vdd"] if vdd is None else vdd)
            self.temp = float(table["temp"] if temp is None else temp)
            self.folder = Path(folder or ROOT / "build" / "runs" / self.corner)
            self.header = corner_header(self.corner, self.vdd, self.temp, passives, mismatch)
            self.cells = "".join(path.read_text() for path in sorted(NETLISTS.glob("clorail_*.spice")))
            self.seed = ""
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        (self.folder / "header.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.cells)

    def extracted(self):
        """The drawn blocks whose extracted netlists this run's cells hold."""
        return set(re.findall(r"(?m)^\* (clorail_\w+), extracted by", self.cells))

    def source(self):
        """What the cells of this run are: schematic, or with the drawn blocks extracted."""
        drawn = Setting.extracted(self)
        if drawn:
            return f"drawn blocks extracted ({', '.join(sorted(set(drawn)))}), the other blocks schematic"
        return "schematic netlists"

    def inner(self, cell, instance, path):
        """An inner net of an instance of cell, as this run's netlist names it: Magic's extraction is
        flat, so xout.clkneg of a drawn block is xout_clkneg, and a schematic keeps the hierarchy."""
        if cell in Setting.extracted(self):
            path = path.replace(".", "_")
        return f"{instance}.{path}"

    def stand_in(self, names):
        """Swap the named cells for their behavioural stand-ins (closing the loop step by step)."""
        text = (ROOT / "spice" / "behavioural" / "clorail_blocks.spice").read_text()
        subckt = re.compile(r"(?ms)^\.subckt (\w+).*?^\.ends\b.*?\n")
        blocks = {match.group(1): match.group(0) for match in subckt.finditer(text)}
        kept = [match.group(0) for match in subckt.finditer(self.cells) if match.group(1) not in names]
        self.cells = "".join(kept) + "".join(blocks[name] for name in names)
        (self.folder / "cells.spice").write_text(self.cells)

    def includes(self, top=False, tile=False):
        lines = [
            f".include {self.folder / 'header.spice'}",
            f".include {STDCELLS}",
            f".include {self.folder / 'cells.spice'}",
        ]
        if top or tile:
            lines.append(f".include {WIRES}")
            lines.append(f".include {LOOP_TOP}")
        if tile:
            lines.append(f".include {TILE_TOP}")
        return "\n".join(lines) + "\n"



def passive_setting(setting, passives):
    """A copy of setting at another passive corner, working in a folder of its own below setting's."""
    moved = copy.copy(setting)
    moved.header = with_passives(setting.header, passives)
    moved.folder = setting.folder / passives
    moved.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(moved.folder)
    (moved.folder / "header.spice").write_text(moved.header)
    (moved.folder / "cells.spice").write_text(moved.cells)
    return moved

def write_spiceinit(folder):
    osdi = PDK / "libs.tech" / "ngspice" / "osdi"
    text = "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set numdgt=10",
        f"osdi {osdi / 'psp103.osdi'}",
        f"osdi {osdi / 'psp103_nqs.osdi'}",
        f"osdi {osdi / 'r3_cmc.osdi'}",
        f"osdi {osdi / 'mosvar.osdi'}",
        "",
    ])
    (Path(folder) / ".spiceinit").write_text(text)


# an .ic on a node that does not exist is only a warning in ngspice, and would let a run start
# from the operating point's state. ngspice can glue an error to the number printed before it
# (1.97626e-323Error: no such plot)
ERROR_LINE = re.compile(r"^(error|.*(\b|\d)error:|.*simulation\(s\) aborted|.*timestep too small|.*non-existent node)", re.I)


def run(deck, folder, name):
    """Run one ngspice deck in batch mode; any error in its log fails the run."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    log_path.write_text(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.match(line.strip())]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: {bad[:3] or 'exit ' + str(result.returncode)}")
    return log


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9][-+0-9.eE]*)(\s|$)")


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time, then one value per vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]

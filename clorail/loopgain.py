"""Open-loop gain of the PLL in the phase domain, and what the closed loop gives.

G(s) = (Icp/2pi) Z(s) Hreg(s) 2pi Kvco / (s N) exp(-s Tref/2)
Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
"""
import argparse
from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    icp: float = 17e-6
    r: float = 6.5e3
    c1: float = 80e-12
    c2: float = 1.5e-12
    kvco: float = 1.4e9
    n: int = 12
    f_ref: float = 50e6
    reg_poles: tuple = (50e6,)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        z = (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))
        regulator = np.prod([1 / (1 + s / (2 * np.pi * pole)) for pole in self.reg_poles], axis=0)
        delay = np.exp(-s / (2 * self.f_ref))
        return self.icp / (2 * np.pi) * z * regulator * 2 * np.pi * self.kvco / (s * self.n) * delay

    def figures(self, f=None):
        """-3 dB bandwidth and peaking of G/(1+G), phase margin and crossover."""
        f = np.logspace(4, 9, 20001) if f is None else f
        gain = self.open_loop(f)
        closed = np.abs(gain / (1 + gain))
        closed_db = 20 * np.log10(closed)
        above = np.flatnonzero(closed_db >= -3)
        crossing = np.flatnonzero(np.abs(gain) >= 1)[-1]
        return {
            "bw_mhz": f[above[-1]] / 1e6,
            "peaking_db": float(closed_db.max()),
            "margin_deg": float(180 + np.degrees(np.angle(gain[crossing]))),
            "crossover_mhz": f[crossing] / 1e6,
        }


def main():
    parser = argparse.ArgumentParser(description="closed-loop figures of the phase-domain loop")
    for name, value in vars(Loop()).items():
        if name != "reg_poles":
            parser.add_argument(f"--{name}", type=float, default=value)
    parser.add_argument("--reg", type=float, nargs="+", default=[50e6], help="regulator poles, Hz")
    args = vars(parser.parse_args())
    poles = tuple(args.pop("reg"))
    loop = Loop(**args, reg_poles=poles)
    for name, value in loop.figures().items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()

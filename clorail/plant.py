"""The loop in time: PFD, pump, filter, preset ladder, regulator, ring, divider and prescaler.

dv1/dt  = ((vc - v1)/R + (vp - v1)/Rp [preset]) / C1
dvc/dt  = (i_pump - (vc - v1)/R + (vp - vc)/Rp [preset]) / C2
dy_k/dt = 2 pi p_k (y_(k-1) - y_k),  y_0 = vc
dphi/dt = f(band, y_last)

The linear part is solved exactly over each step in its modes, the phase by the trapezoid rule.
"""
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clorail import edges

MAX_STEP = 0.1e-9
COMPLIANCE = 0.1


@dataclass
class Params:
    f_ref_hz: float
    vdd: float
    prescale: int
    pfd_reset_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    preset_v: list
    preset_r_ohm: float
    icp_a: list
    hold_leak_a: float
    reg_poles_hz: list = field(default_factory=list)
    band_vc_v: list = field(default_factory=list)
    band_f_hz: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.preset_v) != 4:
            raise ValueError(f"4 preset levels expected, found {len(self.preset_v)}")
        if len(self.icp_a) != 16:
            raise ValueError(f"16 pump currents expected, found {len(self.icp_a)}")
        vcs = np.asarray(self.band_vc_v, dtype=float)
        table = np.asarray(self.band_f_hz, dtype=float)
        if vcs.ndim != 1 or vcs.size < 2 or np.any(np.diff(vcs) <= 0):
            raise ValueError("band vc points must rise, two at least")
        if table.shape != (8, vcs.size):
            raise ValueError(f"band table must be 8 x {vcs.size}, found {table.shape}")
        if self.prescale < 2 or self.prescale % 2:
            raise ValueError("the prescaler divides by an even number")
        for name in ("f_ref_hz", "vdd", "r_ohm", "c1_f", "c2_f", "preset_r_ohm", "pfd_reset_s"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")

    def frequency(self, band, vc):
        """clk_pll frequency of a band at vc, linear beyond the table's ends, never negative."""
        vcs = np.asarray(self.band_vc_v, dtype=float)
        freqs = np.asarray(self.band_f_hz[band], dtype=float)
        index = int(np.clip(np.searchsorted(vcs, vc) - 1, 0, vcs.size - 2))
        slope = (freqs[index + 1] - freqs[index]) / (vcs[index + 1] - vcs[index])
        return max(0.0, float(freqs[index] + slope * (vc - vcs[index])))

    def write(self, path):
        rows = ",\n    ".join("[" + ", ".join(f"{value:.6g}" for value in row) + "]" for row in self.band_f_hz)
        text = f"""f_ref_hz = {self.f_ref_hz:.6g}
vdd = {self.vdd:.6g}
prescale = {self.prescale}
pfd_reset_s = {self.pfd_reset_s:.6g}

[filter]
r_ohm = {self.r_ohm:.6g}
c1_f = {self.c1_f:.6g}
c2_f = {self.c2_f:.6g}

[preset]
v = {_list(self.preset_v)}
r_ohm = {self.preset_r_ohm:.6g}

[pump]
icp_a = {_list(self.icp_a)}
hold_leak_a = {self.hold_leak_a:.6g}

[regulator]
poles_hz = {_list(self.reg_poles_hz)}

[bands]
vc_v = {_list(self.band_vc_v)}
f_hz = [
    {rows},
]
"""
        Path(path).write_text(text)


def _list(values):
    return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"


def load_params(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    try:
        return Params(
            f_ref_hz=float(table["f_ref_hz"]),
            vdd=float(table["vdd"]),
            prescale=int(table["prescale"]),
            pfd_reset_s=float(table["pfd_reset_s"]),
            r_ohm=float(table["filter"]["r_ohm"]),
            c1_f=float(table["filter"]["c1_f"]),
            c2_f=float(table["filter"]["c2_f"]),
            preset_v=[float(value) for value in table["preset"]["v"]],
            preset_r_ohm=float(table["preset"]["r_ohm"]),
            icp_a=[float(value) for value in table["pump"]["icp_a"]],
            hold_leak_a=float(table["pump"]["hold_leak_a"]),
            reg_poles_hz=[float(value) for value in table["regulator"]["poles_hz"]],
            band_vc_v=[float(value) for value in table["bands"]["vc_v"]],
            band_f_hz=[[float(value) for value in row] for row in table["bands"]["f_hz"]],
        )
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing} in the plant parameters") from None


class Plant:
    def __init__(self, params, band=0, trim=8, n=12, vc=0.65, time=0.0):
        self.params = params
        self.band, self.trim, self.n = band, trim, n
        self.hold = False
        self.preset = False
        self.enabled = True
        self.pfd_reset = False
        self.divider_reset = False
        self.psel = 0
        self.time = float(time)
        self.up = self.dn = False
        self.reset_at = None
        poles = len(params.reg_poles_hz)
        self.state = np.full(2 + poles, float(vc))
        self.phase = 0.0
        self.count = 0
        self.divider = 0
        self.divide = max(int(n), 2)
        self.fb = 0
        self.pre = 0
        self._matrices = {}
        self._mode_sets = {}
        self._steps = {}

    @property
    def vc(self):
        return float(self.state[1])

    @property
    def frequency(self):
        return self._frequency(self.state)

    def _frequency(self, state):
        if not self.enabled:
            return 0.0
        return self.params.frequency(self.band, float(state[-1]))

    # linear part

    def _system(self, preset):
        if preset not in self._matrices:
            p = self.params
            size = self.state.size
            a = np.zeros((size, size))
            g, gp = 1 / p.r_ohm, (1 / p.preset_r_ohm if preset else 0.0)
            a[0, 0], a[0, 1] = -(g + gp) / p.c1_f, g / p.c1_f
            a[1, 0], a[1, 1] = g / p.c2_f, -(g + gp) / p.c2_f
            for index, pole in enumerate(p.reg_poles_hz):
                # equal poles are spread by 0.1% so that the system stays diagonal
                w = 2 * math.pi * pole * (1 + 1e-3 * index)
                a[2 + index, 1 + index] = w
                a[2 + index, 2 + index] = -w
            self._matrices[preset] = a
        return self._matrices[preset]

    def _modes(self, preset):
        """Eigenvalues and vectors of the linear part, one set for each state of the preset."""
        if preset not in self._mode_sets:
            values, vectors = np.linalg.eig(self._system(preset))
            self._mode_sets[preset] = (values, vectors, np.linalg.inv(vectors))
        return self._mode_sets[preset]

    def _forcing(self):
        p = self.params
        force = np.zeros(self.state.size)
        if self.hold:
            current = -p.hold_leak_a
        else:
            # each source fades out over its last 0.1 V of compliance
            vc = self.state[1]
            up = min(max((p.vdd - vc - COMPLIANCE) / COMPLIANCE, 0.0), 1.0) * self.up
            down = min(max((vc - COMPLIANCE) / COMPLIANCE, 0.0), 1.0) * self.dn
            current = p.icp_a[self.trim] * (up - down)
        force[1] = current / p.c2_f
        if self.preset:
            level = p.preset_v[self.psel] / p.preset_r_ohm
            force[0] += level / p.c1_f
            force[1] += level / p.c2_f
        return force

    def _transition(self, preset, step):
        """State and input matrices over one step, kept for the full step."""
        key = (preset, step)
        if key in self._steps:
            return self._steps[key]
        values, vectors, inverse = self._modes(preset)
        scaled = values * step
        small = np.abs(scaled) < 1e-9
        gain = np.where(small, step * (1 + 0.5 * scaled), np.expm1(scaled) / np.where(small, 1, values))
        matrices = ((vectors * np.exp(scaled)) @ inverse).real, ((vectors * gain) @ inverse).real
        if step == MAX_STEP:
            self._steps[key] = matrices
        return matrices

    def _step_state(self, step):
        transition, integral = self._transition(bool(self.preset), step)
        return transition @ self.state + integral @ self._forcing()

    # events

    def _clock_edge(self, when, out):
        """One rising edge of clk_pll: the prescaler and divider count it."""
        self.count += 1
        if self.count % (self.params.prescale // 2) == 0:
            self.pre ^= 1
            out.append((when, "pre", self.pre))
        if self.divider_reset:
            return False
        self.divider += 1
        # the count is loaded one ring cycle after fb rises, so n is read there and nowhere else
        if self.divider == 1:
            self.divide = max(int(self.n), 2)
        if self.divider >= self.divide:
            self.divider = 0
            self.fb = 1
            out.append((when, "fb", 1))
            return True
        if self.divider == self.divide // 2 and self.fb:
            self.fb = 0
            out.append((when, "fb", 0))
        return False

    def _arm_reset(self):
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = self.time + self.params.pfd_reset_s

    def advance(self, until):
        out = []
        until = float(until)
        if self.pfd_reset:
            self.up = self.dn = False
            self.reset_at = None
        if self.divider_reset:
            self.divider = 0
            if self.fb:
                self.fb = 0
                out.append((self.time, "fb", 0))
        while self.time < until - 1e-18:
            step = min(until - self.time, MAX_STEP)
            if self.reset_at is not None:
                step = min(step, max(self.reset_at - self.time, 0.0))
            if step <= 0:
                self.up = self.dn = False
                self.reset_at = None
                continue
            f_start = self.frequency
            new_state = self._step_state(step)
            f_end = self._frequency(new_state)
            new_phase = self.phase + 0.5 * (f_start + f_end) * step
            if math.floor(new_phase) > math.floor(self.phase):
                share = (math.floor(self.phase) + 1 - self.phase) / (new_phase - self.phase)
                partial = step * share
                if partial > 0:
                    self.state = self._step_state(partial)
                self.time += partial
                self.phase = float(math.floor(self.phase) + 1)
                if self._clock_edge(self.time, out) and not self.pfd_reset:
                    self.dn = True
                    self._arm_reset()
                continue
            self.state, self.phase = new_state, new_phase
            self.time += step
            if self.reset_at is not None and self.time >= self.reset_at - 1e-18:
                self.up = self.dn = False
                self.reset_at = None
        return out

    def ref_edge(self, when):
        out = self.advance(when)
        if self.reset_at is None and not self.pfd_reset:
            self.up = True
            self._arm_reset()
        return out

    def next_edge_time(self):
        """Next edge of pre or fb at the present frequency (inf when the ring has stopped)."""
        frequency = self.frequency
        if frequency <= 0:
            return math.inf
        half = self.params.prescale // 2
        divide = max(int(self.n), 2) if self.divider == 0 else self.divide
        to_pre = half - self.count % half
        to_fb = min(target - self.divider for target in (divide // 2, divide) if target > self.divider)
        if self.divider_reset:
            to_fb = math.inf
        cycles = min(to_pre, to_fb) - 1 + (math.floor(self.phase) + 1 - self.phase)
        return self.time + cycles / frequency


def phase_step(params, n, band, trim, vc, fb_first_s, ref_first_s, cycles):
    """Reference edge times and fb minus ref at each, for the loop released from vc."""
    plant = Plant(params, band=band, trim=trim, n=n, vc=vc)
    frequency = plant.frequency
    if frequency <= 0:
        raise ValueError(f"the ring does not run in band {band} at {vc} V")
    # start half a cycle before the divider's first edge, with the divider one count short
    plant.time = fb_first_s - 0.5 / frequency
    plant.phase = 0.5
    plant.divider = n - 1
    plant.fb = 0

    references = ref_first_s + np.arange(cycles) / params.f_ref_hz
    feedback = []
    for when in references:
        for time, name, value in plant.ref_edge(when):
            if name == "fb" and value == 1:
                feedback.append(time)
    for time, name, value in plant.advance(references[-1] + 0.5 / params.f_ref_hz):
        if name == "fb" and value == 1:
            feedback.append(time)
    return edges.phase_errors(references, np.array(feedback))

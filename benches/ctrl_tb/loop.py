import math
import random

from cocotb.triggers import ReadOnly, Timer

from benches.ctrl_tb.measure import MeasurementError, mean_frequency, settle_time
from clorail.plant import Plant

REG_N = 0x00
REG_MODE = 0x01
REG_OVERRIDE = 0x02
REG_STATUS = 0x03
REG_ERROR = 0x04
REG_COUNT_LOW = 0x05
REG_COUNT_HIGH = 0x06
REG_LAST_GOOD = 0x07
REG_SLEW_RATE = 0x08
REG_WARM = 0x09
REG_RETARGET = 0x0A
REG_SUPPLY = 0x0B
REG_TRIM_TABLE = 0x10

ERROR_BAND = 1
ERROR_GAIN = 2
ERROR_LOCK = 4
ERROR_REFERENCE = 8
ERROR_FEEDBACK = 16
ERROR_N = 32

STATES = {
    0: "idle", 1: "start", 2: "search_move", 3: "search_count", 4: "low_move", 5: "low_count",
    6: "high_move", 7: "high_count", 8: "tap_move", 9: "acquire", 10: "run", 11: "return", 12: "fail", 13: "slew",
}

# how the last ramp ended, in REG_RETARGET bits 6 to 4
RAMP_ENDS = {0: "none", 1: "done", 2: "retarget", 3: "relock", 4: "reference", 5: "mode", 6: "stopped"}

OUTPUTS = (
    "band", "trim", "n", "hold", "preset", "psel", "sel", "lock", "errors", "div_rstb", "pfd_rst", "en", "mux_escape",
    "mux_rstb",
)

# the plant is advanced at least this often when it gives no edge (a stopped ring)
IDLE_PS = 20_000
VC_SAMPLE_S = 10e-9


def hold_in_reset(dut):
    """Reset asserted, clocks low and the register bus idle."""
    for name in ("rstb", "clk_ref", "fb", "clk_pre", "wr_en", "addr", "wdata"):
        getattr(dut, name).value = 0


def unknown(value):
    return any(bit in "xXzZuUwW-" for bit in str(value))


class Loop:
    """The RTL and the plant, each on its own time, meeting at every edge of fb, clk_pre and the reference."""

    def __init__(self, dut, params, vc=None, jitter_s=0.0, seed=1):
        self.dut = dut
        self.params = params
        start = params.preset_v[1] if vc is None else vc
        self.plant = Plant(params, band=3, trim=8, n=12, vc=start)
        self.period_ps = round(1e12 / params.f_ref_hz)
        self.now = 0
        self.jitter_ps = jitter_s * 1e12
        self.random = random.Random(seed)
        self.jitters = []
        self.ref_origin = 0
        self.ref_edges = 1
        self._schedule_reference()
        self.ref_level = 0
        self.ref_running = True
        self.fb_stuck = False
        self.ring_stopped = False
        self.last_pre_edge = None
        self.n_changes = []
        self.outputs = {}
        self.changes = []
        self.fb_rises = []
        self.ref_rises = []
        self.window_differences = []
        self.vc_samples = []
        self.releases = []
        self.writes = []
        self.reads = []
        self.read_values = []
        self.bus_busy = False

    @property
    def time(self):
        return self.now * 1e-12

    async def reset(self, length_s=100e-9):
        dut = self.dut
        hold_in_reset(dut)
        await self.run_until(length_s)
        dut.rstb.value = 1
        self.reset_released = self.time
        # the register block leaves reset two reference cycles later
        await self.run_for(3 * self.period_ps * 1e-12)

    def state_name(self):
        return STATES.get(self.outputs.get("state"), "unknown")

    def stop_reference(self):
        self.ref_running = False

    def start_reference(self):
        """The reference returns a period from now, with the edge that its level calls for."""
        self.ref_running = True
        self.ref_origin = self.now
        self.ref_edges = 1
        self._schedule_reference()

    def _schedule_reference(self):
        # each edge has its own offset from the ideal grid of half periods
        self.ref_edges += 1
        ideal = self.ref_origin + self.ref_edges * 0.5e12 / self.params.f_ref_hz
        offset = self.random.gauss(0.0, self.jitter_ps) if self.jitter_ps else 0.0
        self.jitters.append(offset)
        self.next_ref = max(round(ideal + offset), self.now + 1)

    def applied_jitter_ps(self):
        """rms of the offsets given to the reference's edges."""
        return math.sqrt(sum(offset * offset for offset in self.jitters) / len(self.jitters))

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes:
            await self.run_until(self.time + self.period_ps * 1e-12)

    async def read(self, address):
        self.reads.append(address)
        while self.reads:
            await self.run_until(self.time + self.period_ps * 1e-12)
        return self.read_values[-1]

    async def run_for(self, seconds):
        await self.run_until(self.time + seconds)

    async def run_until(self, end_s):
        end = round(end_s * 1e12)
        dut = self.dut
        while self.now < end:
            plant_next = self.plant.next_edge_time()
            plant_ps = math.ceil(plant_next * 1e12) if math.isfinite(plant_next) else math.inf
            ref_ps = self.next_ref if self.ref_running else math.inf
            target = min(plant_ps, ref_ps, end, self.now + IDLE_PS)
            if target <= self.now:
                target = self.now + 1
            await Timer(target - self.now, unit="ps")
            self.now = target
            rising = falling = False
            if self.ref_running and target >= self.next_ref:
                if self.ref_level == 0:
                    rising = True
                    edges = self.plant.ref_edge(self.time)
                    self.ref_rises.append((self.time, self.plant.phase))
                else:
                    falling = True
                    edges = self.plant.advance(self.time)
                self.ref_level ^= 1
                self._schedule_reference()
            else:
                edges = self.plant.advance(self.time)
            await self._drive(edges)
            if not self.vc_samples or self.time - self.vc_samples[-1][0] > VC_SAMPLE_S:
                self.vc_samples.append((self.time, self.plant.vc))
            if rising:
                self._window_end()
                dut.clk_ref.value = 1
                self.vc_samples.append((self.time, self.plant.vc))
            if falling:
                dut.clk_ref.value = 0
                self._bus()
            await ReadOnly()
            if falling and self.bus_busy == "read":
                self.read_values.append(int(dut.rdata.value))
                self.bus_busy = False
            self._sample(falling)
        # leave the read-only phase, so that the caller can drive the DUT
        await Timer(1, unit="ps")
        self.now += 1

    def _window_end(self):
        """fb count difference of a lock window that ends at this reference edge."""
        dut = self.dut
        if self.outputs.get("state") not in (9, 10) or unknown(dut.timer.value) or int(dut.timer.value) != 0:
            return
        # the few cycles before the first window after a release are no window
        if self.outputs.get("state") == 9 and str(dut.counting.value) != "1":
            return
        self.window_differences.append((self.time, int(dut.fb_difference.value.to_signed())))

    def _bus(self):
        dut = self.dut
        if self.bus_busy == "write":
            dut.wr_en.value = 0
            self.bus_busy = False
        if self.writes:
            address, data = self.writes.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.wr_en.value = 1
            self.bus_busy = "write"
            if address == REG_N:
                # the write takes effect at the next rising edge
                self.n_written = self.time + self.period_ps * 0.5e-12
        elif self.reads:
            dut.addr.value = self.reads.pop(0)
            self.bus_busy = "read"

    async def _drive(self, edges):
        seen = set()
        for when, name, value in edges:
            if name == "fb" and value == 1:
                self.fb_rises.append((when, self.plant.n))
                self.vc_samples.append((when, self.plant.vc))
            if name == "pre":
                self.last_pre_edge = when
            if name == "fb" and self.fb_stuck:
                continue
            if name in seen:
                await Timer(1, unit="ps")
                self.now += 1
                seen.clear()
            seen.add(name)
            if name == "fb":
                self.dut.fb.value = value
            else:
                self.dut.clk_pre.value = value

    def _sample(self, falling=False):
        dut = self.dut
        values = {}
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if unknown(value):
                values[name] = None
            else:
                values[name] = int(value)
        state = dut.state.value
        values["state"] = None if unknown(state) else int(state)
        for name, value in values.items():
            if self.outputs.get(name, "new") != value:
                self.changes.append((self.time, name, value))
                if name == "n" and "n" in self.outputs:
                    self.n_changes.append((self.time, value, falling))
        if values["preset"] == 0 and self.outputs.get("preset") == 1:
            self.releases.append((self.time, float(self.plant.state[0])))
        self.outputs = values
        plant = self.plant
        if values["band"] is not None:
            plant.band = values["band"]
        if values["trim"] is not None:
            plant.trim = values["trim"]
        if values["n"] is not None and values["n"] >= 2:
            plant.n = values["n"]
        plant.hold = bool(values["hold"])
        plant.preset = bool(values["preset"])
        plant.enabled = values["en"] != 0 and not self.ring_stopped
        plant.pfd_reset = bool(values["pfd_rst"])
        plant.divider_reset = values["div_rstb"] == 0
        if values["psel"] is not None:
            plant.psel = values["psel"]
        if self.fb_stuck and values["div_rstb"] == 0:
            self.fb_stuck = False

    # records

    def first_change(self, name, value, after=0.0):
        for time, changed, new in self.changes:
            if changed == name and new == value and time >= after:
                return time
        return None

    def state_at(self, when):
        state = None
        for time, changed, new in self.changes:
            if time > when:
                break
            if changed == "state":
                state = new
        return state

    def state_entries(self, name, after=0.0):
        code = {text: code for code, text in STATES.items()}[name]
        return [time for time, changed, new in self.changes if changed == "state" and new == code and time >= after]

    def settled(self, target_hz, after, tolerance=1e-3):
        return settle_time(self.fb_rises, target_hz, after, tolerance)

    def frequency(self, span_s, end=None):
        """clk_pll frequency from the fb edges of the span_s seconds before end (now by default)."""
        end = self.time if end is None else end
        try:
            return mean_frequency(self.fb_rises, end - span_s, end)
        except MeasurementError:
            return 0.0

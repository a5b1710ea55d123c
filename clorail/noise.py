"""Phase noise and integrated jitter of the loop, from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate and says so.
"""
import numpy as np

from clorail.edges import MeasurementError, _increasing, _number, _vector, _waveform, crossings

ESTIMATE = "estimate from simulated sensitivities and device noise (no periodic noise analysis)"
SOURCES = ("ring", "regulator", "pump", "resistor", "pfd", "divider", "lvlbuf")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVES = ("cap_cmim", "cparasitic", "rppd", "rsil", "rhigh")
SETTLE_CYCLES = 3
FIT_EDGES = 4


def _finite(values, name, shape=None, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if shape is not None and array.shape != shape:
        raise MeasurementError(f"{name}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or inf")
    if positive and np.any(array < 0):
        raise MeasurementError(f"{name}: negative noise density")
    return array


def kick_steps(clock_edges, kick_times, settle=SETTLE_CYCLES):
    """Phase step in cycles at each kick, positive when the edges come early, and the period there.

    Each step comes from one fit of edge count against time over the edges before and after
    its kick, with a shared slope and curvature for the ring's slow drift. Edges within settle
    cycles after a kick are left out while the ring's amplitude recovers."""
    edges = _increasing(clock_edges, "clock_edges", 2 * FIT_EDGES)
    kicks = _increasing(kick_times, "kick_times", 1)
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise MeasurementError("kicks fall outside the clock edges")
    period = float(np.median(np.diff(edges)))
    steps, periods = [], []
    for j, kick in enumerate(kicks):
        start = kicks[j - 1] + settle * period if j else kick - 2 * FIT_EDGES * period
        stop = kicks[j + 1] if j + 1 < kicks.size else edges[-1] + period
        before = edges[(edges > start) & (edges < kick)]
        after = edges[(edges > kick + settle * period) & (edges < stop)]
        if before.size < FIT_EDGES or after.size < FIT_EDGES:
            raise MeasurementError(
                f"kick {j}: {before.size} edges before and {after.size} after, {FIT_EDGES} needed on each side")
        times = (np.concatenate([before, after]) - kick) / period
        count = np.concatenate([np.arange(before.size), before.size + np.arange(after.size)])
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        matrix = np.column_stack([np.ones_like(times), times, times**2, step])
        (_, slope, _, jump), _, rank, _ = np.linalg.lstsq(matrix, count.astype(float), rcond=None)
        if rank < 4 or slope <= 0:
            raise MeasurementError(f"kick {j}: edge count does not fit a clock")
        steps.append(jump - np.round(jump))
        periods.append(period / slope)
    return np.array(steps), np.array(periods)


def kick_phases(ring_edges, kick_times, periods):
    """Where each kick falls in the ring's cycle, in cycles after the node's last rising crossing."""
    edges = _increasing(ring_edges, "ring_edges", 2)
    kicks = _increasing(kick_times, "kick_times", 1)
    periods = _finite(periods, "periods", kicks.shape)
    last = np.searchsorted(edges, kicks) - 1
    if np.any(last < 0):
        raise MeasurementError("a kick comes before the ring node's first rising crossing")
    phase = (kicks - edges[last]) / periods
    if np.any(phase > 1.05):
        raise MeasurementError("a ring node crossing is missing before a kick")
    return np.mod(phase, 1.0)


def impulse_sensitivity(clock_edges, ring_edges, kick_times, charge):
    """Phase of each kick in the cycle and the ring's sensitivity there in rad/C, sorted by phase."""
    charge = _number(charge, "charge")
    if charge == 0:
        raise MeasurementError("charge: zero kick")
    steps, periods = kick_steps(clock_edges, kick_times)
    phases = kick_phases(ring_edges, kick_times, periods)
    order = np.argsort(phases)
    return phases[order], 2 * np.pi * steps[order] / charge


def at_phases(phases, values, points):
    """Periodic interpolation of a function of the cycle, sampled at phases in [0, 1)."""
    phases = _vector(phases, "phases")
    values = _finite(values, "values", phases.shape)
    if phases.size < 4:
        raise MeasurementError(f"{phases.size} phases, at least 4 needed")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("phases must lie in [0, 1)")
    return np.interp(_vector(points, "points"), phases, values, period=1.0)


def cyclostationary_phase(offset_hz, isf, current, white):
    """Single-sided phase noise in rad^2/Hz of one node with cycle-dependent device noise.

    isf: sensitivity in rad/C at M points spread evenly over the cycle. current: current noise
    into the node in A^2/Hz, devices x M points x offsets. white: the same at the oscillation
    frequency, devices x M points, which stands for the noise folded down from every harmonic.
    Each device's noise enters with its own modulation by the cycle: near the carrier through
    the mean of isf times its noise amplitude, from the harmonics through what remains of the
    mean square."""
    f = _increasing(offset_hz, "offset_hz", 2)
    if f[0] <= 0:
        raise MeasurementError("offset_hz: offsets must be positive")
    h = _vector(isf, "isf")
    current = _finite(current, "current", positive=True)
    if current.ndim != 3 or current.shape[1:] != (h.size, f.size):
        raise MeasurementError(f"current: shape {current.shape}, expected (devices, {h.size}, {f.size})")
    white = _finite(white, "white", current.shape[:2], positive=True)

    near = np.mean(h[None, :, None] * np.sqrt(current), axis=1) ** 2
    dc_white = np.mean(h[None, :] * np.sqrt(white), axis=1) ** 2
    folded = np.mean(h[None, :] ** 2 * white, axis=1) - dc_white
    return np.sum(near + folded[:, None], axis=0) / (2 * np.pi * f) ** 2


def dbc(phase_noise):
    """L(f) in dBc/Hz of a single-sided phase noise in rad^2/Hz."""
    return 10 * np.log10(0.5 * np.asarray(phase_noise, dtype=float))


def _loop_value(loop, name, positive=True):
    if not hasattr(loop, name):
        raise MeasurementError(f"loop has no {name}")
    return _number(getattr(loop, name), f"loop.{name}", positive=positive)


def transfers(loop, f):
    """|transfer|^2 from each source to the output phase: rad^2 per unit^2 of its density."""
    r, c1, c2 = (_loop_value(loop, name) for name in ("r", "c1", "c2"))
    kvco = _loop_value(loop, "kvco")
    poles = [_number(pole, "loop.reg_poles", positive=True) for pole in getattr(loop, "reg_poles", ())]

    s = 2j * np.pi * f
    gain = np.asarray(loop.open_loop(f), dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop.open_loop gave no finite gain on the offset grid")
    error = 1 / (1 + gain)
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    regulator = np.prod([1 / (1 + s / (2 * np.pi * pole)) for pole in poles], axis=0) if poles else 1.0
    oscillator = 2 * np.pi * kvco / s
    return {
        "ring": np.abs(error) ** 2,
        "regulator": np.abs(error / f) ** 2,
        "pump": np.abs(impedance * regulator * oscillator * error) ** 2,
        "resistor": np.abs(regulator * oscillator * error) ** 2,
        "pfd": np.abs(loop.n * gain * error) ** 2,
        "divider": np.abs(loop.n * gain * error) ** 2,
        "lvlbuf": np.abs(error) ** 2,
    }


def _density(sources, name, f):
    if name not in sources:
        raise MeasurementError(f"sources: no {name}")
    return _finite(sources[name], name, f.shape, positive=True)


def jitter(loop, sources, f_low=1e4, f_high=25e6):
    """Integrated rms jitter in ps at the loop's output frequency, each source through its own transfer.

    sources: offset_hz and, on that grid, ring (free-running phase noise, rad^2/Hz), regulator
    (output noise at vreg, V^2/Hz) with kvreg_hz_per_v, pump (output current noise at lock,
    A^2/Hz) and resistor (filter resistor noise at vc with the loop open, V^2/Hz), and f_hz,
    the frequency the ring ran at. The ring and regulator go through 1/(1+G), the pump and
    resistor through the forward path to the output and 1/(1+G)."""
    for key in ("offset_hz", "f_hz", "kvreg_hz_per_v"):
        if key not in sources:
            raise MeasurementError(f"sources: no {key}")
    f = _increasing(sources["offset_hz"], "offset_hz", 2)
    f_low = _number(f_low, "f_low", positive=True)
    f_high = _number(f_high, "f_high", positive=True)
    if f_high <= f_low:
        raise MeasurementError(f"f_high {f_high} is not above f_low {f_low}")
    if f[0] > f_low or f[-1] < f_high:
        raise MeasurementError(f"offsets {f[0]:.3g} to {f[-1]:.3g} Hz do not cover {f_low:.3g} to {f_high:.3g} Hz")
    n = _loop_value(loop, "n")
    f_out = n * _loop_value(loop, "f_ref")
    f_ring = _number(sources["f_hz"], "f_hz", positive=True)
    if abs(f_ring / f_out - 1) > 0.02:
        raise MeasurementError(f"sources were measured at {f_ring / 1e6:.1f} MHz, the loop runs at {f_out / 1e6:.1f} MHz")
    kvreg = _number(sources["kvreg_hz_per_v"], "kvreg_hz_per_v", positive=True)

    grid = np.logspace(np.log10(f_low), np.log10(f_high), 2001)
    weights = transfers(loop, grid)
    weights["regulator"] = weights["regulator"] * kvreg**2
    output, variance = {}, {}
    for name in SOURCES:
        density = _density(sources, name, f)
        if np.any(density <= 0):
            raise MeasurementError(f"{name}: zero noise density")
        on_grid = np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))
        output[name] = on_grid * weights[name]
        variance[name] = float(np.trapezoid(output[name], grid))
    total = sum(variance.values())
    scale = 1e12 / (2 * np.pi * f_out)
    return {
        "jitter_ps": float(np.sqrt(total) * scale),
        "f_out_hz": f_out,
        "sources": {name: {"jitter_ps": float(np.sqrt(variance[name]) * scale),
                           "share": variance[name] / total} for name in SOURCES},
        "offset_hz": grid,
        "output": output,
        "note": ESTIMATE,
    }


def read_raw(path):
    """Names and columns of an ngspice ASCII raw file of one real plot."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    head, marker, body = text.partition("Values:")
    if not marker:
        raise MeasurementError(f"{path}: no values")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None
    if "real" not in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: not a real plot")
    names = [line.split("\t")[2] for line in head.partition("Variables:")[2].splitlines() if line.startswith("\t")]
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: points out of order")
    return names, _finite(table[:, 1:], f"{path}: values")


def read_noise(path):
    """Frequencies, each device's output noise in units^2/Hz, and the total, from a noise1 raw file.

    A device's total is the vector whose name heads its generators (onoise_DEVICE with
    onoise_DEVICE_GENERATOR beside it)."""
    names, data = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names or data.shape[0] < 2:
        raise MeasurementError(f"{path}: not a noise spectrum")
    frequency = _increasing(data[:, 0], f"{path}: frequency", 2)
    total = data[:, names.index("onoise_spectrum")] ** 2

    vectors = [name[7:] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    heads = {vector[:at] for vector in vectors for at, char in enumerate(vector) if char == "_"}
    devices = {}
    for index, name in enumerate(names):
        device = name[7:]
        if name.startswith("onoise_") and device in heads and device not in devices:
            devices[device] = data[:, index] ** 2
    if not devices:
        raise MeasurementError(f"{path}: no device contributions")
    summed = np.sum(list(devices.values()), axis=0)
    if not np.allclose(summed, total, rtol=0.01, atol=0):
        raise MeasurementError(f"{path}: device contributions do not add up to the total")
    return frequency, devices, total


def inside(name, prefixes):
    """Whether a device of a noise file lies inside one of the named instances (paths like xreg.)."""
    return name.partition(".")[2].startswith(tuple(prefixes))


def select(devices, prefixes):
    """Sum of the contributions of devices inside the named instances (paths like xreg. or xosc.xmpass)."""
    chosen = [noise for name, noise in devices.items() if inside(name, prefixes)]
    if not chosen:
        raise MeasurementError(f"no device inside {', '.join(prefixes)}")
    return np.sum(chosen, axis=0)


def netlist_lines(text):
    """Lines of a SPICE netlist in lower case, + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Ports and instance lines (as fields) of every .subckt in a netlist."""
    cells, current = {}, None
    for line in netlist_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {fields[1]} inside {current}")
            current = fields[1]
            cells[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            cells[current][1].append([field for field in fields if "=" not in field])
    return cells


def flat_devices(cells, cell, instance, nodes):
    """MOS devices of one instance of cell, flattened, with node names as ngspice gives them.

    Each device is (path, model, drain, gate, source, bulk). nodes are the instance's port nets
    in the parent. Kit passives and tie cells are left out; any other cell must be defined."""
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    ports, lines = cells[cell]
    if len(nodes) != len(ports):
        raise MeasurementError(f"{instance}: {len(nodes)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        return "0" if name in ("0", "gnd") else mapping.get(name, f"{instance}.{name}")

    devices = []
    for fields in lines:
        name, pins, model = fields[0], fields[1:-1], fields[-1]
        path = f"{instance}.{name}"
        if model in MOS:
            if len(pins) != 4:
                raise MeasurementError(f"{path}: {len(pins)} terminals on {model}")
            devices.append((path, model, *(net(pin) for pin in pins)))
        elif model in cells:
            devices += flat_devices(cells, model, path, [net(pin) for pin in pins])
        elif model not in PASSIVES:
            raise MeasurementError(f"{path}: unknown cell {model}")
    return devices


def pass_devices(text, cell="clorail_osc"):
    """Names of the pass devices of the oscillator cell, found by their connections.

    A pass device is a PMOS whose gate is on the cell's third port (gate) and whose channel runs
    from its first port (vdd) to its fourth (vreg), however the netlist names it."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    ports, lines = cells[cell]
    if len(ports) < 4:
        raise MeasurementError(f"{cell}: {len(ports)} ports, the pass device needs four")
    supply, gate, output = ports[0], ports[2], ports[3]
    found = [fields[0] for fields in lines
             if fields[-1] in MOS and "pmos" in fields[-1] and len(fields) == 6
             and fields[2] == gate and {fields[1], fields[3]} == {supply, output}]
    if not found:
        raise MeasurementError(f"{cell}: no PMOS from {supply} to {output} with its gate on {gate}")
    return found


def channel_stage(devices, output, primary, rails=("vdd", "0")):
    """The stage that drives output: its devices (joined through drain and source, stopping at the
    rails and at primary) and the gate nets that it takes as inputs, primary first."""
    if not any(output in device[2:5:2] for device in devices):
        raise MeasurementError(f"no device drives {output}")
    stops = set(rails) | {primary}
    nets, members, frontier = {output}, set(), [output]
    while frontier:
        net = frontier.pop()
        for index, device in enumerate(devices):
            if index in members or net not in (device[2], device[4]):
                continue
            members.add(index)
            for other in (device[2], device[4]):
                if other not in nets and other not in stops:
                    nets.add(other)
                    frontier.append(other)
    gates = {devices[index][3] for index in members} - nets - set(rails)
    if primary not in gates and primary not in {devices[index][node] for index in members for node in (2, 4)}:
        raise MeasurementError(f"{primary} is not an input of the stage that drives {output}")
    return [devices[index][0] for index in sorted(members)], [primary] + sorted(gates - {primary})


def edge_path(time, waves, level, start):
    """Time and slope of the edge at each node of a path, each the first crossing after the last.

    waves are the path's nodes in order, level one level or one for each node. The edge at the
    first node is its first crossing after start, in either direction, and every later node must
    cross within the next nanosecond."""
    if len(waves) < 2:
        raise MeasurementError(f"a path of {len(waves)} nodes, at least 2 needed")
    levels = _finite(level, "level")
    if levels.ndim == 0:
        levels = np.full(len(waves), float(levels))
    elif levels.shape != (len(waves),):
        raise MeasurementError(f"level: {levels.size} levels for {len(waves)} nodes")
    times, slopes = [], []
    last = _number(start, "start")
    for index, (wave, level) in enumerate(zip(waves, levels)):
        time, wave = _waveform(time, wave, f"node {index}")
        found = [(edge, sign) for sign, rising in ((1, True), (-1, False))
                 for edge in crossings(time, wave, level, rising) if edge > last]
        if not found:
            raise MeasurementError(f"node {index} of the path does not cross {level} after {last:.4g} s")
        edge, _ = min(found)
        if index and edge - last > 1e-9:
            raise MeasurementError(f"node {index} crosses {edge - last:.3g} s after the node before it")
        at = np.searchsorted(time, edge)
        slope = (wave[at] - wave[at - 1]) / (time[at] - time[at - 1])
        times.append(edge)
        slopes.append(slope)
        last = edge
    return np.array(times), np.array(slopes)


def stage_jitter(frequency, density, slope, f_low=1e4, f_high=None):
    """Timing jitter in s rms of one edge: output noise of the stage held at its threshold,
    integrated over frequency, divided by the slope of the edge there."""
    f = _increasing(frequency, "frequency", 2)
    density = _finite(density, "density", f.shape, positive=True)
    slope = _number(slope, "slope")
    if slope == 0:
        raise MeasurementError("slope: zero")
    f_high = f[-1] if f_high is None else _number(f_high, "f_high", positive=True)
    f_low = _number(f_low, "f_low", positive=True)
    if f_low < f[0] or f_high > f[-1] or f_high <= f_low:
        raise MeasurementError(f"{f_low:.3g} to {f_high:.3g} Hz is not inside the noise run's {f[0]:.3g} to {f[-1]:.3g} Hz")
    grid = np.logspace(np.log10(f_low), np.log10(f_high), 4001)
    on_grid = np.interp(np.log(grid), np.log(f), density)
    return float(np.sqrt(np.trapezoid(on_grid, grid)) / abs(slope))


def edge_phase_noise(sigma, rate):
    """Single-sided phase noise in rad^2/Hz of white timing jitter sigma (s rms) on edges at rate."""
    sigma = _number(sigma, "sigma")
    rate = _number(rate, "rate", positive=True)
    if sigma < 0:
        raise MeasurementError("sigma: negative jitter")
    return 2 * (2 * np.pi * rate * sigma) ** 2 / rate

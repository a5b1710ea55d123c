"""The loop top as the benches instantiate it: its ports, the tie cells that hold the logic's codes, and the trim."""
import numpy as np

from clorail import edges, ring, spice

PLAN_RATIO = 12
ICP_PLAN = 17e-6
KVCO_PLAN = 1.4e9

PLL_PORTS = ("vdd 0 ref_in en ff_en band0 band1 band2 trim0 trim1 trim2 trim3 hold "
             "n0 n1 n2 n3 rstb preset psel0 psel1 clk_pll fb vc vreg ref pfd_rst clk_pre")
DIVIDER_PORTS = "vdd 0 clk_pll n0 n1 n2 n3 rstb fb clk_pre"
TIES = ring.TIES


def codes(band, trim, n=PLAN_RATIO):
    """Every code the control logic drives, tied to one kit tie cell of its value, as in lock."""
    values = {
        "en": 1, "ff_en": 1, "hold": 0, "pfd_rst": 0, "preset": 0, "psel0": 0, "psel1": 0,
        **{f"band{index}": bit for index, bit in enumerate(ring.bits(band, 3))},
        **{f"trim{index}": bit for index, bit in enumerate(ring.bits(trim, 4))},
        **{f"n{index}": bit for index, bit in enumerate(ring.bits(n, 4))},
    }
    return {net: "tie_hi" if bit else "tie_lo" for net, bit in values.items()}


def connect(ports, ties):
    return " ".join(ties.get(port, port) for port in ports.split())


reset_source = ring.reset_source


def pfd_reset_source(setting, release, low_at_zero=False):
    """pfd_rst held high and released at release with the divider's reset, as the logic does.

    With low_at_zero it rises over the first 100 ps instead, for decks whose .noise and dc runs take
    the operating point at time zero, where the detector must be out of reset."""
    vdd = setting.vdd
    start = f"0 0 100p {vdd}" if low_at_zero else f"0 {vdd}"
    return (f"vpfdrst pfd_rst_src 0 pwl({start} {release} {vdd} {release + 100e-12} 0)\n"
            f"rpfdrst pfd_rst_src pfd_rst_in 50\n"
            f"xpfdrstbuf pfd_rst pfd_rst_in vdd 0 sg13g2_buf_1")


# pump current by trim code

def pump_deck(setting, vc):
    """Every trim code with up alone and dn alone, and the held pump with dn on, each with its own bias."""
    lines = [f"vhigh high 0 {setting.vdd}", "vlow low 0 0"]
    cases = []
    for code in range(16):
        bits = ["high" if bit else "low" for bit in ring.bits(code, 4)]
        for side, (up, dn) in (("up", ("high", "low")), ("dn", ("low", "high"))):
            cases.append((f"{side}{code}", up, dn, "low", bits))
    cases.append(("hold", "low", "high", "high", ["low", "low", "low", "high"]))
    for name, up, dn, hold, bits in cases:
        lines += [f"v{name} o{name} 0 {vc}",
                  f"x{name} o{name} {up} {dn} {hold} {' '.join(bits)} vdd pumpcase"]
    prints = [f"let {name} = i(v{name})\nprint {name}" for name, *_ in cases]
    return f"""pump current by trim code
{setting.includes()}
vsupply vdd 0 {setting.vdd}
.subckt pumpcase out up dn hold t0 t1 t2 t3 vdd
xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xupb upb up vdd 0 sg13g2_inv_1
xdnb dnb dn vdd 0 sg13g2_inv_1
xcp vdd 0 up upb dn dnb hold t0 t1 t2 t3 ib out clorail_cp
.ends
{chr(10).join(lines)}
* a 1e15 ohm shunt on every node: the first newton step can otherwise meet a singular matrix at an rppd inner node
.option rshunt=1e15
.control
op
{chr(10).join(prints)}
.endc
.end
"""


def measure_pump(setting, vc=0.65, run=spice.run):
    """Icp of each trim code (mean of up and dn) and the current drawn from vc while held."""
    found = spice.figures(run(pump_deck(setting, vc), setting.folder, "pump"))
    try:
        up = np.array([found[f"up{code}"] for code in range(16)])
        dn = -np.array([found[f"dn{code}"] for code in range(16)])
        leak = -found["hold"]
    except KeyError as missing:
        raise edges.MeasurementError(f"pump run: {missing} not printed") from None
    return pump_currents(up, dn), leak


def pump_currents(up, dn):
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != (16,) or dn.shape != (16,) or not np.all(np.isfinite(up) & np.isfinite(dn)):
        raise edges.MeasurementError("pump run: 16 up and 16 dn currents expected")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise edges.MeasurementError("pump run: a code gives no current or the wrong sign")
    return 0.5 * (up + dn)


def trim_by_product(icp, gain, n):
    """Trim whose measured current puts Icp Kvco/N on the plan's product (17 uA, 1.4 GHz/V at N = 12)."""
    icp = np.asarray(icp, dtype=float)
    if icp.shape != (16,):
        raise edges.MeasurementError("16 pump currents expected")
    return int(np.argmin(np.abs(icp * gain / n - ICP_PLAN * KVCO_PLAN / PLAN_RATIO)))

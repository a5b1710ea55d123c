# clorail

clorail is a supply-regulated ring PLL that clocks one tile of a many-tile accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer N from 6 to 12 and gives 300 to 600 MHz. The ring oscillator runs from its own PMOS-pass regulator, whose reference is the loop-filter voltage, so the regulator sits inside the loop. A feedforward path in the regulator cancels the supply ripple that would reach the ring. With that path off (fallback mode) the IP is a plain regulated ring.

```
 ref_in ─▶ kit buffer ─▶ pfd ─▶ cp ─▶ lf ──vc──▶ regamp ──gate──▶ osc (pass device, ring, bands) ─▶ lvlbuf ─▶ clk_pll
                          ▲      ▲ trim, hold     ▲ preset   ▲ ff_en        ▲ band                            │
                          │                                                                                  │
                          └──────── fb ◀──────── div (N = 6 to 12) ◀──────────────────────────────────────────┘
 bias (constant gm) feeds cp, regamp and lvlbuf
```

The leaf cells are xschem schematics in `xschem/`, netlisted by the build. The loop top `spice/clorail_pll.spice` is hand-written SPICE. The control logic, the glitch-free clock mux and the drawn oscillator are not built yet; `signoff/pending` lists them with every other open item.

## Results

Every figure below comes from one `signoff run signoff/clorail.toml` in CI on a clean clone, and from the schematic netlists with estimated wire loads: no block is drawn yet, and nothing here is from an extracted layout or from the model. The bench that made each figure is named in the first column. The run's verdict is SIGNOFF OPEN: every row that fails is one whose bench or part is not built yet, each listed in `signoff/pending`.

| Row (bench) | Limit | typ | slow | fast |
|---|---|---|---|---|
| range_low, MHz (vco) | at most 300 | 194.8 | 147.4 | 283.5 |
| range_high, MHz (vco) | at least 600 | 991.1 | 732.7 | 1358.2 |
| band_overlap, % (vco) | at least 3 | 76.1 | 66.6 | 75.3 |
| pushing_cancel, MHz/V, DC to 4 MHz at 600 MHz (psr_cancel) | at most 40 | 9.7 | 39.0 | 11.1 |
| pushing_fallback, MHz/V (psr_fallback) | at most 120 | 26.5 | 48.2 | 20.5 |
| lock_typ and lock, largest phase error over the last 50 reference cycles, ps (loop) | at most 100 | 34.7 | 49.1 | 24.0 |
| lock_start, phase error at the first reference edge, ps (loop) | at least 1000 | 4021 | 3011 | 2527 |
| power at 600 MHz, mW (loop) | at most 14 | 3.95 | | |
| clk_duty, shorter pulse of clk_pll near 600 MHz, % (vco, the project's own row) | at least 45 | 49.2 | 49.6 | 47.1 |

The vco bench judges range and overlap between the lowest and highest preset that the filter's ladder gives at each corner, clipped to the control window of 0.55 to 0.75 V (the ladder gives 0.519 to 0.804 V at typ, 0.496 to 0.756 V at slow and 0.545 to 0.854 V at fast). The loop runs at N = 12 with every block as transistors, from vc set near its lock value and a reference edge about 2.5 ns after the divider's first edge. It chose band 1, 0 and 4 and trim codes 2, 4 and 3 at typ, slow and fast, and ran 110 reference cycles. The pushing benches read frequency and phase from edge times of clk_pll under a 10 mV supply tone at 1, 2 and 4 MHz behind 0.5 ohm and 1 nH, and from two supplies 40 mV apart at DC. The phase transfer falls 19.8 to 22.5 dB per decade faster than the pushing itself at every corner and in both modes, the integration of a free-running ring. At slow the cancel-mode figure is set by the regulator's DC rejection (-38.7 MHz/V, the same with the feedforward off), so its margin is 1 MHz/V.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

The plots are made by `tools/plots.py` (`make plots`) from the same run's bench folders.

## Blocks

| Cell | What it is |
|---|---|
| clorail_bias | constant-gm reference in rppd with a start-up injector, three 10 uA outputs |
| clorail_pfd | tristate phase detector of kit flip-flops with a two-inverter reset delay (reset pulse 0.39 ns at typ) |
| clorail_cp | current-steering pump, 17 uA at trim code 8, 0.5 to 1.43 times over 16 codes; its reference is vdd/4 across rppd units matched to the filter resistor, so Icp times R tracks vdd alone |
| clorail_lf | R 6.5 kOhm (rppd), C1 80 pF and C2 1.5 pF (cap_cmim), and a preset ladder at 0.432 to 0.670 of vdd that drives C1 and vc through about 1.2 kOhm while a preset is on |
| clorail_regamp | NMOS-input error amplifier with vreg = vc/0.75 from a 7.9 kOhm rppd divider, and the feedforward path: a 0.75 pF cap_cmim from a node that ff_en drives to vdd into the divider's lower tap |
| clorail_osc | 320 um PMOS pass device, 203 pF of vreg decoupling, three-stage ring at 0.26 um length with a binary 3-bit band bank of cap_cmim on every ring node, complementary osc and oscb taps |
| clorail_lvlbuf | AC-coupled self-biased inverters on osc and oscb, cross-coupled alignment stages, full-rail clk_pll |
| clorail_div | 4-bit LFSR counter of kit cells with parallel load, N = 6 to 12, fb from its own flip-flop |

The ring's gain came out at about 3.6 times its frequency per volt of vc (2.2 GHz/V at 600 MHz at typ), above the 2.3 that the plan assumed. The loop bench therefore sets the pump trim from the gain it measures, as gain calibration will: codes 2 to 4 (0.61 to 0.74 of nominal) at the three corners.

## Use

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Build the netlists, run the tests and the whole sign-off (the test command):

    make check

Set up and run the closed loop at one corner, or one of the block benches:

    make netlist && make loop CORNER=typ
    make vco CORNER=slow
    make psr MODE=fallback CORNER=typ TONES="1 4"

`python3 -m clorail.run benches/blocks/NAME.sp --corner typ` runs a block's own deck outside sign-off, and `python3 -m clorail.loopgain` gives the closed-loop bandwidth, peaking and phase margin of the phase-domain loop for a given Kvco, Icp and filter.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one a file |
| `spice/clorail_pll.spice` | the loop top |
| `spice/behavioural/` | stand-ins with the leaf cells' ports, used to close the loop before the transistor cells (never part of the IP) |
| `benches/` | sign-off benches (`loop`, `vco`, `psr`) and the blocks' own decks in `benches/blocks/` |
| `clorail/` | edge-time measurement, ngspice runs, the loop's open-loop gain |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `doc/` | design review, failure notes, plots |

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

RESULTS_TABLE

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
| `doc/` | datasheet, design review, failures |

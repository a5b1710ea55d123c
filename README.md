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

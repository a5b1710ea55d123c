# clorail

clorail is a supply-regulated ring PLL that clocks one tile of a many-tile accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer N from 6 to 12 and gives 300 to 600 MHz. The ring oscillator runs from its own PMOS-pass regulator, whose reference is the loop-filter voltage, so the regulator sits inside the loop. A feedforward path in the regulator cancels the supply ripple that would reach the ring. With that path off (fallback mode) the IP is a plain regulated ring.

```
┌─ clorail_top, drawn by layout/clorail_top.py, 562 by 421.5 um ───────────────────────────────────────────────────────────────────
│ ref_in ─▶ kit buffer ─┬─▶ pfd ─▶ cp ─▶ lf ──vc──▶ regamp ──gate──▶ osc (pass device, ring, bands) ─▶ lvlbuf ─▶ clk_pll ─┐
│                       │    ▲      ▲ trim, hold     ▲ preset   ▲ ff_en        ▲ band                                      │
│                       │    └──── fb ◀──── div (N = 6 to 12, clk_pre = clk_pll/4) ◀─────────────────────────────────────────┤
│                       └──────────────────────────────────────────▶ mux (glitch-free) ◀───────────────────────────────────────┘
│                                                                      └─▶ clk_tile (200 fF clock root)
│ bias (constant gm) feeds cp, regamp and lvlbuf
└──────────────────────────────────────────────────────────────────────────────────────────────────────────────────────────────────
   ▲ en, ff_en, band, trim, hold, n, div_rstb, preset, psel, pfd_rst, sel, mux_escape, mux_rstb         │ fb, clk_pre
   │                                                                                                    ▼
 clorail_ctrl (rtl/, SystemVerilog on the reference clock, standard cells outside the drawn top)

 views of clorail_top
 layout/clorail_top.py ─make layout─▶ build/layout/clorail_top.gds ─┬─make lef─▶ views/clorail_top.lef
                                                                    └─make pex─▶ extracted top ─top bench at slow and fast─make liberty─▶ views/clorail_top_slow.lib, _fast.lib, .sdc
 rtl/model/clorail_top_model.sv ─▶ model_top bench: clorail_ctrl closed by the model and by the logic bench's phase-domain plant
```

The leaf cells are xschem schematics in `xschem/`, netlisted by the build. The loop top `spice/clorail_pll.spice` and the tile top `spice/clorail_top.spice` (the loop and the clock mux) are hand-written SPICE. The control logic `clorail_ctrl` (`rtl/`, SystemVerilog on the reference clock) starts the loop, searches the band, calibrates the pump trim from two counts, acquires, detects lock and loss of reference, and moves the tile's clock between the reference and clk_pll; `doc/ctrl.rst` gives its sequence, ports, registers and its implementation through the kit's OpenROAD flow (`flow/`). The phase-domain model (`clorail/model.py` for the loop's transfer, `clorail/plant.py` for the loop in time, `clorail/noise.py` for the jitter) takes its parameters from block runs at each corner. Every leaf cell is drawn, each by a short KLayout script in `layout/` (`doc/layout.rst`): the oscillator, the regulator's amplifier, the pump, the filter, the bias and the level buffer from the kit's PCells, and the phase detector, the divider and the mux from the kit's standard cells placed in rows. Every bench simulates their extracted netlists.

`layout/clorail_top.py` assembles the nine blocks and a kit buffer for the reference into the drawn tile top inside a vdd and vss ring, with every port on its edge, and `signoff/clorail_top.toml` signs it off as a whole (DRC, LVS, extraction, the abstract, the top bench on the top extracted whole and a layout fault). A tile takes it as a macro with its views: the abstract `views/clorail_top.lef` (`make lef`), Liberty views at slow and fast with their clocks in `views/clorail_top.sdc` (`make liberty`, from the top bench), and the behavioural model `rtl/model/clorail_top_model.sv`, which the model_top bench compares with the logic bench's phase-domain plant. The datasheet gives the macro's pins, outline and views. The loop's benches and the pushing benches take every net between blocks at its wiring in the drawn top from `spice/clorail_wires.spice` (`make wireload`). The vco and regstep benches do not take it yet, open as ring_wire_loads on `signoff/pending`.

## Results

The [datasheet](doc/datasheet.md) gives the ports, registers, operating conditions and the figures of every row at each corner. `make datasheet` builds it from the tables of a sign-off run, and its first lines name that run.

Every figure below comes from one `signoff run` of each configuration in a clean-clone `.ci/run` of 407554a (8 cores, empty HOME, `make crossings` running beside it), but the row of the whole loop on transistors, which comes from `make loop` at 816247e (`doc/benches.rst`). The loop's benches and the pushing benches take every net between blocks at its wiring in the drawn top (`spice/clorail_wires.spice`). Every block is simulated from its extracted netlist (capacitance only, fingers merged by `tools/merge_fingers.py`), "extracted" in the table. The regulator bench runs the extracted amplifier, oscillator, bias and level buffer ("extracted regulated ring"). The rows marked model come from the phase-domain model, whose parameters the model bench measured on the same netlists at the same corner; jitter is an estimate from simulated sensitivities and device noise. The bench that made each figure is named in the first column. All eleven configurations ended SIGNOFF PASS: every row was met at every corner, and the five planted faults of `signoff/clorail.toml` (the model slip among them) and the layout fault of each of the nine drawn blocks were caught. The tile top's configuration ended SIGNOFF PASS as well: no DRC violation, 1060 devices and 29 ports matched, the abstract's three items passed, top_ref_pulse was met at every corner and the layout fault top_filter_vc_short was caught by LVS.

| Row (bench, source) | Limit | typ | slow | fast |
|---|---|---|---|---|
| range_low, MHz (vco, extracted) | at most 300 | 179.8 | 134.6 | 264.1 |
| range_high, MHz (vco, extracted) | at least 600 | 1034 | 755.1 | 1418 |
| band_overlap, % (vco, extracted) | at least 3 | 76.7 | 64.6 | 75.2 |
| osc_range_high, MHz, band 0 at the top of vreg, the block alone (osc, extracted) | at least 600 | 1034 | 751.5 | 1419 |
| pushing_cancel, MHz/V, DC to 4 MHz at 600 MHz (psr_cancel, extracted, vc on the filter and the idle pump, clk_pll on the divider and the mux, drawn wiring) | at most 40 | 4.46 | 10.12 | 6.30 |
| pushing_fallback, MHz/V (psr_fallback, extracted, the same loads) | at most 120 | 55.18 | 67.20 | 44.14 |
| pushing_cancel_mismatch, MHz/V, worst of ten samples (psr_mismatch, extracted, vc on the filter and the idle pump, clk_pll on a kit buffer and 15 fF, drawn wiring) | at most 40 | 6.79 | 15.66 |
| pump_match, up and down current mismatch at the lock voltage, %, worst of ten samples (pump, extracted) | at most 10 | 1.44 |  |  |
| reference_spur, dBc, stretch (pump, extracted) | at most -35 | -63.41 | -66.38 | -64.72 |
| mux_pulse, shortest pulse at clk_tile over the faster clock's period, %, the escape cases included (mux, extracted) | at least 45 | 48.31 | 47.84 | 48.29 |
| lock_typ and lock, largest phase error over the last 50 reference cycles, ps (loop, settling run with the oscillator, level buffer and divider fitted, the rest extracted) | at most 100 | 85.26 | 89.19 | 34.38 |
| lock_start, phase error at the first reference edge, ps (loop, the same settling run) | at least 1000 | 2672 | 2719 | 2641 |
| power at 600 MHz, mW (loop, ten reference cycles in lock, extracted) | at most 14 | 4.37 |  |  |
| model_match, largest difference of the phase-step responses, % of the step (loop, model against a 40-cycle phase step, extracted) | at most 20 | 7.76 | 7.75 | 3.00 |
| whole loop on transistors from its preset start (`make loop` at 816247e, before the regulator's upper feedforward capacitor and wider lead capacitor, extracted, drawn wire loads, not a sign-off row, not run again): lock, ps | | 35.70 | 45.05 | 29.71 |
| jitter, 10 kHz to 25 MHz at 600 MHz, ps rms (model, estimate) | at most 14 |  | 9.31 |  |
| bandwidth_low, MHz, every calibrated and slewed state (model with the RTL's trims) | at least 2.5 | 3.08 | 3.29 | 3.04 |
| bandwidth_high, MHz, the same states (model with the RTL's trims) | at most 5 | 4.05 | 4.18 | 3.58 |
| peaking, dB, the same states (model with the RTL's trims) | at most 2 | 1.10 | 0.93 | 1.29 |
| relock 300 to 600 MHz to 0.1%, us (model with the RTL) | at most 10 | 5.86 | 5.54 | 6.42 |
| slew_overshoot, N 12 to 10 and back in the locked band, largest clk_pll of a reference cycle above 600 MHz, % (model with the RTL) | at most 1 | 0.32 | 0.30 | 0.31 |
| slew_settle, the same slews, write to within 0.1% with the tile on clk_pll, us (model with the RTL) | at most 5 | 4.32 | 4.38 | 4.16 |
| warm_relock, 600 to 300 and back to 600 MHz to 0.1% after both were calibrated, us (model with the RTL) | at most 2.5 | 0.90 | 1.48 | 1.42 |
| supply_tone_jitter, ps peak-to-peak, stretch (model) | at most 100 | 6.46 | 4.86 | 4.77 |
| logic_bench, failed checks; logic_cases; logic_reset, unknown outputs (logic, RTL in Icarus with the model as plant) | 0; at least 6; 0 | 0; 44; 0 | | |
| logic_setup and logic_hold, worst slack at the slow and fast Liberty with a 5% derate, ns; logic_route, violations (flow, routed logic) | at least 0; at least 0; 0 | 0.353; 0.110; 0 | | |
| clk_duty, shorter pulse of clk_pll near 600 MHz, % (vco, extracted, the project's own row) | at least 45 | 48.99 | 49.92 | 47.17 |
| regulator_step, overshoot of vreg on a 20 mV vc step, % (regstep, extracted, the project's own row) | at most 10 | 4.62 | 3.30 | 5.57 |
| filter_peaking, dB, the plan's loop through the filter as measured (lf, extracted filter, the project's own row) | at most 2 | 1.03 | 0.82 | 1.31 |
| mux_cell_pulse, shortest pulse at clk_tile of the mux alone between two bench clocks, the escapes included, % (mux_cell, extracted mux, the project's own row) | at least 45 | 48.41 | 47.83 | 49.10 |
| mux_escape, escape to the end of the first whole reference pulse at clk_tile with clk_pll stopped, ns (mux, extracted, the project's own row) | at most 100 | 49.98 | 50.11 | 49.90 |
| pump_window, worst up and down mismatch over vc 0.55 to 0.75 V at codes 1 to 12, % (pump_window, extracted, the project's own row) | at most 5 | 2.15 | 1.44 | 3.42 |
| div_retarget and div_stops, wrong counts and stopped runs of the divider over every change of n between neighbouring N (div, extracted divider, the project's own rows) | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| regamp_margin, phase margin of the regulator loop through the pass device and the ring's average load, deg, least of vdd 1.14 and 1.26 V at -40 and 125 C with ib from clorail_bias at the worse passives (regamp, extracted regulated ring) | at least 60 | 62.96 | 62.64 | 63.01 |
| regamp_dc_gain, DC loop gain of the same loop at the same points, the worse mode, dB (regamp, extracted regulated ring) | at least 40 | 53.29 | 55.33 | 50.68 |
| cp_pair_charge, net charge of simultaneous 0.5 ns up and down pulses at code 8 over vc 0.55 to 0.75 V, % of one pulse (cp, the pump alone, extracted) | at most 10 | 3.67 | 3.31 | 5.09 |
| lf_bandwidth, the planned loop through the filter with Icp R at the pump's product, MHz (lf, the filter alone, extracted) | 2.5 to 5 | 3.31 | 3.34 | 3.30 |
| bias_start, every output within 5% of its final current from en's rise and after a 10 us supply ramp, us (bias, the bias alone, extracted) | at most 0.5 | 0.22 | 0.31 | 0.15 |
| lvlbuf_duty, clk_pll's shorter pulse at 300 and 600 MHz on the extracted ring, loaded by the divider and the mux, % (lvlbuf, extracted) | at least 45 | 47.66 | 48.42 | 46.16 |
| pfd_linearity, deviation of up's less dn's high time from the offset, 5 to 200 ps either way, ps (pfd, the phase detector alone, extracted) | at most 5 | 2.93 | 4.21 | 3.05 |
| div_fmax, highest clock that counts every N and divides clk_pre by 4, over the ring's highest frequency (div of signoff/clorail_div.toml, extracted) | at least 1.2 | 1.75 | 1.625 | 1.875 |
| mux_alone_pulse, shortest pulse at clk_tile of the mux alone over switches and escapes, % (mux_cell, extracted mux) | at least 45 | 48.41 | 47.83 | 49.10 |
| top_ref_pulse, shorter pulse of clk_tile on the reference with the loop held off, % (top, the drawn top extracted whole; ) | at least 45 | 49.90 | 49.87 | 49.94 |
| model_differences, differences of sel, lock, the error flags and the counts between the logic closed by the plant and by the behavioural model, eight cases (model_top, RTL in Icarus) | at most 0 | 0 | | |

The thinnest margins are lvlbuf_duty at fast, 46.16% against 45, lock at slow, 89.19 ps against 100, and regamp_margin, 62.64 degrees at slow against 60. Pushing with cancellation on reads 10.12 MHz/V at slow and 15.66 MHz/V for the worst mismatch sample, and at the four crossings `make crossings` at 0c78e91 read 8.93 to 17.37 MHz/V, against 40. The regulator's second feedforward capacitor, 0.4 pF into the divider's upper tap, cancels the supply's path into vc through the input pair, the filter's switches and the pump, which took pushing at slow and cold to 55.66 MHz/V before it (`doc/failures.rst`). The regulator's closed-loop bandwidth misses the plan's 50 MHz at three crossings, which is open on `signoff/pending` (`doc/crossings.rst`).

Every block is drawn. The blocks' areas are the bounding boxes that signoff's LVS reports in the same CI run, the tile top's is that of its own configuration in the same run, and the logic's is that of its standard cells as the flow bench placed them. The top holds the nine blocks, so their areas are not added to it, and the logic is not part of the drawn top:

| Block | Area, um2 | Extracted wiring, fF |
|---|---|---|
| clorail_osc | 50,514 | 4,660 |
| clorail_lf | 63,897 | 433 |
| clorail_regamp | 24,142 | 718 |
| clorail_cp | 11,715 | 729 |
| clorail_bias | 2,037 | 139 |
| clorail_lvlbuf | 1,226 | 54 |
| clorail_div | 1,101 | 289 |
| clorail_mux | 425 | 122 |
| clorail_pfd | 242 | 59 |
| drawn blocks in all | 155,300 | |
| clorail_top, drawn, 562 by 421.5 um | 236,883 | 8,132 |
| clorail_ctrl, 7,577 standard cells placed by the flow bench | 95,561 | |
| IP, the drawn top and the logic | 332,444 | |

One instance holds 71,258 um2 of MIM, every cap_cmim of the drawn top as the same run of `signoff/clorail_top.toml` extracted it (counted by `tools/datasheet.py`), most of it the filter's C1 of 16 units of 57.7 um, so two instances fit under the kit's recommended 174,800 um2 of MIM a chip. The drawn top's outline, pins and views are in the datasheet, and its drawing in `doc/layout.rst`. The extracted ring runs about 1.08 times as fast as the schematic did with its estimated wire loads (osc bench). The band set was re-centred on it, so that the slowest band at fast and the fastest band at slow both clear 300 and 600 MHz by more than 10%.

Each bench's method, with the figures of the runs it names, is in `doc/benches.rst`; the check's time is there too.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

![model against transistors](doc/plots/model_step.png)

![phase noise by source](doc/plots/phase_noise.png)

![slew of N, model with the RTL](doc/plots/slew.png)

![layout of the nine drawn blocks](doc/plots/layout.png)

![layout of the drawn tile top](doc/plots/layout_top.png)

The tuning curves and the lock transient are made by `tools/plots.py` (`make plots`), and the model's phase step by `tools/model_plots.py`, from the bench folders of the CI run above. The phase noise by source at the slow corner is made by `tools/plot_noise.py` from the file that the model bench wrote at slow in the same run (every block extracted, 9.35 ps), and the plot's caption names it. The slew is made by `tools/slew_plot.py` from the model bench folder at typ of the same run. The layout plots of the nine drawn blocks and of the drawn tile top are made by `tools/layout_png.py` (`make layout-png`) from the GDS that `make layout` writes.

## Blocks

| Cell | What it is |
|---|---|
| clorail_bias | drawn: constant-gm reference in rppd with a start-up injector, three 10 uA outputs |
| clorail_pfd | drawn in one row of kit cells, up and dn mirror images about the reset nand: tristate phase detector of kit flip-flops with a two-stage reset delay (reset pulse 0.46 ns at typ with its real loads); rst from the logic holds both flip-flops reset through a NOR in the last stage |
| clorail_cp | drawn compact on five shared rails: current-steering pump, 12.7 uA at trim code 8 and 0.46 to 1.46 of it over 16 codes; its reference is vdd/4 across rppd units matched to the filter resistor, so Icp times R tracks vdd alone |
| clorail_lf | drawn: R 6.5 kOhm (rppd), C1 80 pF and C2 1.5 pF (cap_cmim), and a preset ladder at 0.432 to 0.670 of vdd that drives C1 and vc through about 370 ohm at typ while a preset is on; drawn, C1 as a 4 by 4 array of 57.7 um units |
| clorail_regamp | drawn: folded-cascode error amplifier with NMOS inputs and a PMOS stack (folding sources 400/0.5, cascodes 80/0.5) that stays in saturation from 1.14 to 1.26 V and -40 to 125 C, vreg = vc/0.75 from an rppd divider, a triode PMOS lag resistor biased from the cascode bias pb2 with 9.6 pF in two MIM units of 56.55 um, a 5.3 pF lead capacitor across the divider's upper resistor, and the feedforward path: cap_cmim from a node that ff_en drives to vdd, 0.75 pF into the divider's lower tap against the pass device's path and 0.4 pF into its upper tap against the supply's path into vc (the input pair's drains, the filter's switches and the pump); every capacitor has its low-impedance node on the bottom plate, and a vss tap ring encloses the input pair |
| clorail_osc | drawn: 320 um PMOS pass device, vreg decoupling in nine thin-oxide nmos rows of 72 fingers of 11 by 3 um (231 to 280 pF over vreg 0.55 to 1.0 V across the three corners), no MIM above them, three-stage ring at 0.26 um length with a binary 3-bit band bank of 12.2 by 13.8 um cap_cmim units switched by 12, 24 and 48 um nmos on via arrays and a 12.6 by 28 um fixed capacitor on every ring node, complementary osc and oscb taps |
| clorail_lvlbuf | drawn as two mirrored halves: AC-coupled self-biased inverters on osc and oscb, cross-coupled alignment stages, full-rail clk_pll |
| clorail_div | drawn as a column of ten kit flip-flops on one clock spine: 4-bit LFSR counter of kit cells with parallel load, N = 6 to 12, fb from its own flip-flop; the terminal gate leaves q3 out, so the lock-up state 1111 loads too and no load that n upsets can stop fb; rstb asserts at once and is released through a two-flop synchroniser on clk; a free-running two-flop Johnson counter gives clk_pre (clk/4) for the logic |
| clorail_mux | drawn in two rows of kit cells with a PCell output stage: glitch-free clock mux of kit cells: each side's request, gated by the other side's enable, passes two flip-flops of its own clock, the last on the falling edge, and the gated clocks are merged by NAND gates into a transistor output stage for the tile's 200 fF clock root; escape, raised by the logic when clk_pll has stopped, withdraws the clk_pll side's request and resets its flip-flops without its clock, so the reference side takes over on its own edges once sel is low |
| clorail_top | the tile top (hand-written SPICE): clorail_pll, whose buffered reference and clk_pll feed clorail_mux, and clk_tile; drawn from the nine blocks and a kit buffer inside a vdd and vss ring on TopMetal1, every port on its edge, with the abstract, Liberty at slow and fast with their SDC, and the behavioural model as its views |
| clorail_ctrl | SystemVerilog controller: start-up, band search, gain calibration, acquire from a preset dithered to the predicted lock voltage, lock detection on a running count difference, a loss-of-reference detector on fb that samples a count of the reference's falling edges and holds the pump, an escape that frees the clock mux when clk_pre stops, a slew mode that ramps N inside the locked band through a first-order modulator with the tile on clk_pll, its window set by the supply range that the tile writes, a warm relock from a table of calibrations, and a register block that refuses N outside 6 to 12 |

A band's tuning is nearly straight across the control window, so Kvco is nearly constant in a band (2.2 GHz/V at 600 MHz at typ) and Kvco/N falls as 1/N: a band that serves N = 6 and 12 needs twice the pump current at 12 to keep the same loop gain. Gain calibration counts the prescaled ring at the lowest and highest preset, which gives the band's Kvco, and picks the trim whose current puts Icp R Kvco/N on the plan's product. In slew mode the trim is chosen again from the same two counts at every N of the ramp, with no new count. The pump is centred so that every band and N at every corner needs codes 1 to 12 (`tools/trim_range.py` on the vco and pump runs), with room for the drawn ring's gain. Calibration clamps at the end codes and fails only when the clamped product is more than 15% off.

## Use

The project needs ngspice 45, xschem, KLayout (with its Python module in `$PYTHON_EXE` for the layout plot), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Every make target that runs Python first installs the packages of `requirements.txt` with pip (once, and again whenever the file changes), so on a fresh machine the two commands below need nothing run before them. Build the netlists, draw and extract every block, run the tests and every sign-off configuration (the test command):

    make check

Set up and run the closed loop at one corner, or one of the block benches:

    make loop CORNER=typ
    make vco CORNER=slow
    make psr MODE=fallback CORNER=typ TONES="1 4"
    make model CORNER=slow
    make mux CORNER=fast
    make logic
    make crossings
    make layout pex
    make lef liberty

`make datasheet` writes `doc/datasheet.md` from the tables that the last `signoff run` of each configuration left in `build/signoff/` (`clorail`, one folder for each drawn block and `clorail_top`), and fails without writing when a table, row or report is missing or garbled, when a committed view of the tile top is missing, or when the abstract's pins or size disagree with the `.subckt` line and the drawn top.

`make layout` runs every script `layout/CELL.py` with KLayout into `build/layout/CELL.gds`, and `make pex` extracts each drawn block with signoff (capacitance only) and merges its fingers into `build/extracted/CELL.merged.spice`, the netlist that every configuration simulates; the benches' make targets run both first. The tile top's script comes last in the order of the names, and it reads the blocks' GDS. `make signoff` runs each drawn block's configuration `signoff/CELL.toml` and the tile top's beside the loop's. `make lef` writes the top's abstract from its drawing, and `make liberty` runs the top bench at slow and fast on the top extracted whole and writes the Liberty views and their SDC from those runs and the logic's routed slacks (`tools/views.py`). `make layout-png` draws the layout plots. `make logic` runs the logic's cocotb bench on Icarus. `make flow` runs the flow bench through signoff (`signoff sim signoff/clorail.toml flow --corner typ`), which takes clorail_ctrl through the kit's OpenROAD flow with `flow/run` and times the routed layout at the slow and fast Liberty. `make crossings` runs each block's shortest deck at the crossings of process, supply, temperature and passives that the specification's ranges allow (recorded in `doc/crossings.rst`). `python3 -m clorail.run benches/blocks/NAME.sp --corner typ` runs a block's own deck outside sign-off, and `python3 -m clorail.loopgain` gives the closed-loop bandwidth, peaking and phase margin of the phase-domain loop for a given Kvco, Icp and filter.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one a file |
| `spice/clorail_pll.spice`, `spice/clorail_top.spice` | the loop top and the tile top (loop and clock mux) |
| `spice/clorail_wires.spice` | the wire load of every net between blocks in the drawn top, written by `tools/wireload.py` (`make wireload`) |
| `spice/behavioural/` | stand-ins with the leaf cells' ports, used to close the loop before the transistor cells (never part of the IP) |
| `rtl/` | the control logic and its package |
| `rtl/model/` | the behavioural model of clorail_top, its port list (written by `tools/views.py ports`) and its parameters (written by `python3 -m benches.ctrl_tb.model_params`) |
| `views/` | the tile top's abstract, its Liberty views at slow and fast and their SDC, written by `make lef` and `make liberty` |
| `flow/` | the control logic's configuration, constraints and run script for the kit's OpenROAD flow |
| `benches/` | sign-off benches (`vco`, `psr`, `psr_mismatch`, `regstep`, `lf`, `pump`, `pump_window`, `mux`, `mux_cell`, `model`, `loop`, `logic`, `flow`, `model_top`, and `osc`, `regamp`, `cp`, `bias`, `pfd`, `lvlbuf`, `div_fmax` for the drawn blocks alone, and `top` for the drawn tile top), the noise runs, the logic's cocotb bench in `benches/ctrl_tb/` and the blocks' own decks in `benches/blocks/` |
| `clorail/` | edge-time measurement, ngspice runs, the loop top's ports, tie cells and trim as the benches instantiate it, the model, the plant and the jitter estimate |
| `tests/` | tests of the measurement and model code; `tests/cases/` holds their inputs and the logic bench's plants, `tests/faults/` the planted faults |
| `layout/` | the drawing script of each drawn block, `clorail_top.py`, which assembles them into the tile top, and `draw.py`, the kit's layers and the drawing primitives that they share |
| `tools/` | netlisting, the datasheet, plots, the layout plots, the tile top's views, the finger merge of the extracted netlist, the trim range analysis, the crossings and the operating-point table |
| `signoff/` | the loop's configuration, one configuration for each drawn block and one for the tile top, the specification's limits and the pending list |
| `doc/` | datasheet, bench methods, design review, failure notes, control logic reference, crossings, layout, plots |

# clorail datasheet

Made by `tools/datasheet.py` from the last `signoff run` of `signoff/clorail.toml` (SIGNOFF PASS) and of each drawn block's configuration (clorail_cp SIGNOFF PASS, clorail_lf SIGNOFF PASS, clorail_osc SIGNOFF PASS, clorail_regamp SIGNOFF OPEN), commit 204dae4, reports of 2026-12-24 04:53 UTC. Do not edit it by hand.

clorail is a supply-regulated ring PLL that clocks one tile of a many-tile accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer N from 6 to 12 and gives 300 to 600 MHz. The ring oscillator runs from its own PMOS-pass regulator, whose reference is the loop filter voltage, and a feedforward path in the regulator cancels the supply ripple that would reach the ring. The control logic `clorail_ctrl` starts the loop, searches the band, trims the pump current and detects lock and loss of reference. A glitch-free clock mux serves the reference to the tile while the loop relocks and clk_pll once it is locked.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.2 V +/- 5% (1.14 to 1.26 V) |
| Temperature | -40 to 125 C |
| Reference | 50 MHz |
| Output clk_pll | 300 to 600 MHz in 50 MHz steps |
| Divide ratio N | 6 to 12 |

Every figure is judged at the three sign-off corners below. Passives are the kit's resistor, capacitor and bipolar corners.

| Corner | Process | vdd, V | Temperature, C | Passives |
|---|---|---|---|---|
| typ | tt | 1.2 | 25 | typical |
| slow | ss | 1.14 | 125 | res wcs, cap wcs, hbt wcs |
| fast | ff | 1.26 | -40 | res bcs, cap bcs, hbt bcs |

## Ports

### clorail_top

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V supply |
| `vss` | supply | ground |
| `ref_in` | in | 50 MHz reference, through a kit buffer |
| `en` | in | bias and regulator enable |
| `ff_en` | in | feedforward enable of the regulator, 1 for cancellation on, 0 for fallback |
| `band0` | in | oscillator band, bit 0 (band 0 is the fastest) |
| `band1` | in | oscillator band, bit 1 |
| `band2` | in | oscillator band, bit 2 |
| `trim0` | in | pump current trim, bit 0 |
| `trim1` | in | pump current trim, bit 1 |
| `trim2` | in | pump current trim, bit 2 |
| `trim3` | in | pump current trim, bit 3 |
| `hold` | in | pump hold |
| `n0` | in | divide ratio, bit 0 (N = 6 to 12) |
| `n1` | in | divide ratio, bit 1 |
| `n2` | in | divide ratio, bit 2 |
| `n3` | in | divide ratio, bit 3 |
| `rstb` | in | divider reset, active low (div_rstb of clorail_ctrl) |
| `preset` | in | preset ladder on, driving C1 and vc |
| `psel0` | in | preset tap, bit 0 |
| `psel1` | in | preset tap, bit 1 |
| `pfd_rst` | in | phase detector reset, active high |
| `sel` | in | clock mux select, 1 for clk_pll, 0 for the reference |
| `escape` | in | clock mux escape, active high: clears the clk_pll side (mux_escape of clorail_ctrl) |
| `mux_rstb` | in | clock mux reset, active low |
| `clk_tile` | out | tile clock from the glitch-free mux, drives the 200 fF clock root |
| `clk_pll` | out | full-rail PLL clock, 300 to 600 MHz |
| `clk_pre` | out | clk_pll divided by 4, counted by clorail_ctrl |
| `fb` | out | divider output, to the phase detector and clorail_ctrl |
| `vc` | analog | control voltage on the loop filter, for observation only |
| `vreg` | analog | regulated supply of the ring, for observation only |

The ports are in the order of the `.subckt` line of `spice/clorail_top.spice`.

### clorail_ctrl

The logic runs on the reference clock (`rtl/clorail_ctrl.sv`).

| Port | Direction | Function |
|---|---|---|
| `clk_ref` | in | reference clock, 50 MHz |
| `rstb` | in | asynchronous reset, active low |
| `fb` | in | divider output, clock of the loss-of-reference detector |
| `clk_pre` | in | clk_pll divided by 4, counted in band search and calibration |
| `wr_en` | in | register write enable, taken at the rising edge of clk_ref |
| `addr[4:0]` | in | register address |
| `wdata[15:0]` | in | register write data |
| `rdata[15:0]` | out | register read data, combinational from addr |
| `en` | out | bias and regulator enable |
| `ff_en` | out | feedforward enable (MODE bit 0) |
| `hold` | out | pump hold, from the sequencer or the loss-of-reference detector |
| `preset` | out | preset ladder on |
| `psel[1:0]` | out | preset tap, dithered between two taps before the release |
| `band[2:0]` | out | oscillator band, 0 the fastest |
| `trim[3:0]` | out | pump current trim |
| `n[3:0]` | out | divide ratio, 6 to 12 |
| `div_rstb` | out | divider reset, active low |
| `pfd_rst` | out | phase detector reset, high while the sequencer holds the pump |
| `sel` | out | clock mux select, 1 for clk_pll |
| `lock` | out | lock detected |
| `mux_escape` | out | clears the clk_pll side of the clock mux when clk_pre has stopped |
| `errors[5:0]` | out | the ERROR register |

## Electrical characteristics

Each row holds at every corner it is judged at. A corner column is the worst figure at that corner (the worst of the mismatch samples where the row has samples), and Least and Greatest span every value of the run. A blank corner is one that the row is not judged at. Stretch rows are printed and gate nothing.

| Row | Limit | typ | slow | fast | Least | Greatest | Unit | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| lock_typ | at most 100 | 40.14 |  |  | 40.14 | 40.14 | ps | loop | extracted core | met on the schematic |
| lock | at most 100 | 40.14 | 39.86 | 37.8 | 37.8 | 40.14 | ps | loop | extracted core | met on the schematic |
| lock_start | at least 1000 | 2629 | 2654 | 2612 | 2612 | 2654 | ps | loop | extracted core | met on the schematic |
| power | at most 14 | 4.24 |  |  | 4.24 | 4.24 | mW | loop | extracted core | met on the schematic |
| model_match | at most 20 | 9.27 | 9.95 | 2.89 | 2.89 | 9.95 | % | loop | extracted core | met on the schematic |
| jitter | at most 14 |  | 9.363 |  | 9.363 | 9.363 | ps | model | model | met on the schematic |
| bandwidth_low | at least 2.5 | 3.082 | 3.281 | 2.951 | 2.951 | 3.281 | MHz | model | model | met on the schematic |
| bandwidth_high | at most 5 | 4.13 | 4.287 | 3.612 | 3.612 | 4.287 | MHz | model | model | met on the schematic |
| peaking | at most 2 | 1.101 | 0.933 | 1.315 | 0.933 | 1.315 | dB | model | model | met on the schematic |
| relock | at most 10 | 5.74 | 5.6 | 6.4 | 5.6 | 6.4 | us | model | model | met on the schematic |
| supply_tone_jitter (stretch) | at most 100 | 1.176 | 1.371 | 0.874 | 0.874 | 1.371 | ps | model | model | met on the schematic |
| slew_overshoot | at most 1 | 0.3188 | 0.3 | 0.3064 | 0.3 | 0.3188 | % | model | model | met on the schematic |
| slew_settle | at most 5 | 4.32 | 4.38 | 4.16 | 4.16 | 4.38 | us | model | model | met on the schematic |
| warm_relock | at most 2.5 | 1 | 1.421 | 1.38 | 1 | 1.421 | us | model | model | met on the schematic |
| logic_setup | at least 0 | 0.3592 |  |  | 0.3592 | 0.3592 | ns | flow | routed logic | met |
| logic_hold | at least 0 | 0.0889 |  |  | 0.0889 | 0.0889 | ns | flow | routed logic | met |
| logic_route | at most 0 | 0 |  |  | 0 | 0 |  | flow | routed logic | met |
| mux_pulse | at least 45 | 49.19 | 48.27 | 47.51 | 47.51 | 49.19 | % | mux | extracted core | met on the schematic |
| range_low | at most 300 | 179.6 | 134.8 | 264.1 | 134.8 | 264.1 | MHz | vco | extracted core | met on the schematic |
| range_high | at least 600 | 1034 | 755.2 | 1419 | 755.2 | 1419 | MHz | vco | extracted core | met on the schematic |
| band_overlap | at least 3 | 76.69 | 64.57 | 75.22 | 64.57 | 76.69 | % | vco | extracted core | met on the schematic |
| pushing_cancel | at most 40 | 25.27 | 35.3 | 19.41 | 19.41 | 35.3 | MHz/V | psr_cancel | extracted core | met on the schematic |
| pushing_fallback | at most 120 | 47.72 | 58.42 | 37.85 | 37.85 | 58.42 | MHz/V | psr_fallback | extracted core | met on the schematic |
| pushing_cancel_mismatch | at most 40 | 25.92 | 35.35 |  | 24.51 | 35.35 | MHz/V | psr_mismatch | extracted core | met on the schematic |
| reference_spur (stretch) | at most -35 | -63.34 | -67.12 | -64.73 | -67.12 | -63.34 | dBc | pump | extracted core | met on the schematic |
| pump_match | at most 10 | 1.74 |  |  | 0.399 | 1.74 | % | pump | extracted core | met on the schematic |
| logic_bench | at most 0 | 0 |  |  | 0 | 0 |  | logic | RTL | met |
| logic_cases | at least 6 | 44 |  |  | 44 | 44 |  | logic | RTL | met |
| logic_reset | at most 0 | 0 |  |  | 0 | 0 |  | logic | RTL | met |
| clk_duty | at least 45 | 48.44 | 49.48 | 47.01 | 47.01 | 49.48 | % | vco | extracted core | met on the schematic |
| regulator_step | at most 10 | 5.43 | 4.29 | 6.06 | 4.29 | 6.06 | % | regstep | extracted core | met on the schematic |
| filter_peaking | at most 2 | 1.031 | 0.816 | 1.314 | 0.816 | 1.314 | dB | lf | extracted layout | met |
| mux_cell_pulse | at least 45 | 49.78 | 49.54 | 49.9 | 49.54 | 49.9 | % | mux_cell | schematic | met on the schematic |
| mux_escape | at most 100 | 49.96 | 50.07 | 49.89 | 49.89 | 50.07 | ns | mux | extracted core | met on the schematic |
| pump_window | at most 5 | 2.146 | 1.441 | 3.418 | 1.441 | 3.418 | % | pump_window | extracted core | met on the schematic |
| div_retarget | at most 0 | 0 | 0 | 0 | 0 | 0 |  | div | schematic | met on the schematic |
| div_stops | at most 0 | 0 | 0 | 0 | 0 | 0 |  | div | schematic | met on the schematic |
| cp_pair_charge | at most 10 | 3.667 | 3.308 | 5.092 | 3.308 | 5.092 | % | cp | extracted layout | met |
| lf_bandwidth | at least 2.5, at most 5 | 3.307 | 3.344 | 3.295 | 3.295 | 3.344 | MHz | lf | extracted layout | met |
| osc_range_high | at least 600 | 1034 | 751.5 | 1419 | 751.5 | 1419 | MHz | osc | extracted layout | met |
| regamp_margin | at least 60 | 64.44 | 64.08 | 64.48 | 64.08 | 65.9 | deg | regamp | extracted regulated ring | met on the schematic |
| regamp_dc_gain | at least 40 | 53.31 | 55.34 | 50.7 | 50.7 | 62.27 | dB | regamp | extracted regulated ring | met on the schematic |

Rows judged at fewer corners:

- lock_typ: the first loop is closed at the typical corner, before the others.
- power: the specification states power at the typical corner.
- jitter: the specification states integrated jitter at the slow corner.
- logic_setup: the flow times the kit's slow and fast Liberty itself.
- logic_hold: the flow times the kit's slow and fast Liberty itself.
- logic_route: the flow's router check reads no transistor corner.
- pushing_cancel_mismatch: mismatch is sampled at the typical corner and where the regulator's gain is lowest.
- logic_bench: the logic bench reads no transistor corner.
- logic_cases: the logic bench reads no transistor corner.
- logic_reset: the reset test runs in Icarus and reads no transistor corner.

Sources:

- extracted core: the drawn blocks (clorail_osc, clorail_regamp, clorail_cp and clorail_lf) from their extracted netlists (capacitance only), every other block from its schematic.
- extracted layout: the drawn block alone, from its extracted netlist.
- extracted regulated ring: the regulator's amplifier and the oscillator from their extracted netlists, with the bias and level buffer from their schematics, at each supply and temperature point.
- model: the phase-domain model, with the Kvco, Icp, filter and regulator poles that the model bench measured on the extracted core at the same corner (jitter is an estimate from simulated sensitivities and device noise).
- schematic: the block's schematic.
- RTL: clorail_ctrl in Icarus with the phase-domain plant.
- routed logic: clorail_ctrl after the OpenROAD flow of the kit.

A status that ends in "on the schematic" means that some block of the bench was simulated from its schematic. The bias, phase detector, level buffer, divider and mux are not drawn, so every transistor bench of the tile reads that way.

## Modes

With ff_en = 1 (MODE bit 0, the reset value) the feedforward path cancels the supply ripple that reaches the ring. With ff_en = 0 the IP is a plain regulated ring (fallback). Pushing is the worst supply pushing from DC to 4 MHz at 600 MHz, and each figure is the worst at its corner (rows pushing_cancel, pushing_cancel_mismatch and pushing_fallback).

| Mode | Limit, MHz/V | typ, MHz/V | slow, MHz/V | fast, MHz/V |
|---|---|---|---|---|
| cancellation on | at most 40 | 25.27 | 35.3 | 19.41 |
| cancellation on, mismatch samples | at most 40 | 25.92 | 35.35 |  |
| fallback | at most 120 | 47.72 | 58.42 | 37.85 |

With the slew bit set (MODE bit 4), a write of N that the locked band covers inside the control window ramps the divide ratio through a first-order modulator on the reference clock, with the trim chosen again at every N and the tile on clk_pll throughout. Each calibration that reaches lock is stored in a warm table, and a write of a stored N skips band search and calibration. The figures are from the model with the RTL (rows slew_overshoot, slew_settle and warm_relock).

| Retarget | Limit | typ | slow | fast |
|---|---|---|---|---|
| slew of N 10 to 12 and back, overshoot, % | at most 1 | 0.3188 | 0.3 | 0.3064 |
| the same slews, settling to 0.1%, us | at most 5 | 4.32 | 4.38 | 4.16 |
| warm relock 600 to 300 to 600 MHz, us | at most 2.5 | 1 | 1.421 | 1.38 |

## Register map

Registers of `clorail_ctrl` are 16 bits wide and bits not listed read as zero. Addresses and reset values are those of `rtl/clorail_ctrl_pkg.sv`.

| Address | Name | Reset | Contents |
|---|---|---|---|
| 0x00 | N | 12 | [3:0] divide ratio, 6 to 12. A write of a new ratio starts a relock, a write of the present ratio changes nothing except in the failure state, and a write outside 6 to 12 is refused with ERROR bit 5. In slew mode a write that the locked band covers ramps n to the new ratio, and one it does not cover is a warm relock when the table holds that N, else a cold relock. |
| 0x01 | MODE | 0x1 | [0] ff_en, [1] band override, [2] trim override, [3] acquire tap override, [4] slew |
| 0x02 | OVERRIDE | 0x180 | [2:0] band, [7:4] trim, [9:8] acquire tap |
| 0x03 | STATUS | read only | [0] lock, [1] sel, [2] hold, [3] mux_escape, [7:4] sequencer state, [10:8] band, [15:12] trim |
| 0x04 | ERROR | 0 | [0] no band reaches the target, [1] gain off by more than 15%, [2] lock lost, [3] reference lost, [4] fb or clk_pll stopped, [5] N outside 6 to 12 refused. Write 1 to clear. Bits 0 and 1 also clear when a new calibration starts. |
| 0x05 | COUNT_LOW | read only | [9:0] clk_pre count at tap 0 in the last calibration |
| 0x06 | COUNT_HIGH | read only | [9:0] clk_pre count at tap 3 in the last calibration |
| 0x07 | LAST_GOOD | 0x83, read only | [2:0] band, [7:4] trim of the last release |
| 0x08 | SLEW_RATE | 255 | [7:0] ramp rate in 1/256 of one N a reference cycle, clamped in the logic to 1 to 4 by N |
| 0x09 | WARM | 0 | [12:6] valid entry of the warm table for each N (bit N). Any write clears the table. |
| 0x0a | RETARGET | read only | [0] ramping, [1] last relock warm, [2] last warm relock failed and its entry cleared, [6:4] how the last ramp ended (0 none, 1 done, 2 turned by a write, 3 relock, 4 reference lost, 5 MODE write, 6 fb or clk_pll stopped), [11:8] present n |
| 0x0b | SUPPLY | 0 | [1:0] supply range, written by the tile's controller: 0 unknown, 1 for 1.14 to 1.18 V, 2 for 1.18 to 1.22 V, 3 for 1.22 to 1.26 V. It sets the part of the tap span that a slew target may take, judged at each write of N. |
| 0x10 to 0x1f | TRIM_TABLE | 30, 34, 38, 43, 47, 51, 55, 60, 64, 68, 73, 77, 81, 85, 89, 94 | 16 words, [7:0] pump current of trim code 0 to 15 in 1/64 of the code-8 current |

## Drawn blocks

One instance holds 69,887 um2 of MIM (every cap_cmim of the cells that the loop bench simulated at typ, extracted where drawn), so 2 instances fit under the kit's recommended 174,800 um2 of MIM a chip.

Each drawn block's area is the bounding box that signoff's LVS reports. The IP so far adds the logic's standard cells. The bias, phase detector, level buffer, divider and mux are not drawn yet and are not in it.

| Block | Area, um2 |
|---|---|
| clorail_cp | 11,715 |
| clorail_lf | 63,897 |
| clorail_osc | 50,514 |
| clorail_regamp | 21,566 |
| drawn blocks in all | 147,692 |
| clorail_ctrl, standard cells placed by the flow bench | 95,561 |
| IP so far | 243,253 |

### clorail_cp

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 81 devices and 13 ports match |
| extraction | pass | 728.5 fF and 16 resistors of wiring in build/signoff/clorail_cp/netlists/clorail_cp.spice |

The block is 11,715 um2 and carries 729 fF of extracted wiring capacitance.

### clorail_lf

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 94 devices and 6 ports match |
| extraction | pass | 433.1 fF and 9 resistors of wiring in build/signoff/clorail_lf/netlists/clorail_lf.spice |

The block is 63,897 um2 and carries 433 fF of extracted wiring capacitance.

### clorail_osc

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 67 devices and 9 ports match |
| extraction | pass | 4660 fF and 0 resistors of wiring in build/signoff/clorail_osc/netlists/clorail_osc.spice |

The block is 50,514 um2 and carries 4660 fF of extracted wiring capacitance.

### clorail_regamp

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 32 devices and 8 ports match |
| extraction | pass | 693.4 fF and 4 resistors of wiring in build/signoff/clorail_regamp/netlists/clorail_regamp.spice |

The block is 21,566 um2 and carries 693 fF of extracted wiring capacitance.

## Plots

![Tuning curves](plots/tuning.png)

Tuning curves, made by `tools/plots.py` (`make plots`) from the vco bench folders of the CI run of commit 008185a, extracted ring.

![Lock transient](plots/lock.png)

Lock transient, made by `tools/plots.py` (`make plots`) from the loop bench folders of the CI run of commit 008185a, extracted ring.

![Phase-step response, model against transistors](plots/model_step.png)

Phase-step response, model against transistors, made by `tools/model_plots.py` from the model and loop bench folders at typ of the CI run of commit 008185a, extracted ring.

![Phase noise by source at the slow corner](plots/phase_noise.png)

Phase noise by source at the slow corner, made by `tools/plot_noise.py` from the model bench folder at slow of the CI run of commit 008185a, extracted core (9.36 ps, an estimate).

![Slew of N from 12 to 10 and back at typ, model with the RTL](plots/slew.png)

Slew of N from 12 to 10 and back at typ, model with the RTL, made by `tools/slew_plot.py` from the model bench folder at typ of the CI run of commit 008185a.

![Layout of the drawn blocks](plots/layout.png)

Layout of the drawn blocks, made by `tools/layout_png.py` (`make layout-png`).


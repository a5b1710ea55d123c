# clorail datasheet

Made by `tools/datasheet.py` from the last `signoff run` of `signoff/clorail.toml` (SIGNOFF PASS), of each drawn block's configuration and of the tile top's (clorail_bias SIGNOFF PASS, clorail_cp SIGNOFF PASS, clorail_div SIGNOFF PASS, clorail_lf SIGNOFF PASS, clorail_lvlbuf SIGNOFF PASS, clorail_mux SIGNOFF PASS, clorail_osc SIGNOFF PASS, clorail_pfd SIGNOFF PASS, clorail_regamp SIGNOFF PASS, clorail_top SIGNOFF PASS), commit 407554a, reports of 2026-12-25 18:42 UTC. Do not edit it by hand.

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

| Port | Direction | Pin | Function |
|---|---|---|---|
| `vdd` | supply | TopMetal1, left edge, y 240 um | 1.2 V supply |
| `vss` | supply | Metal5, left edge, y 240 um | ground |
| `ref_in` | in | Metal2, bottom edge, x 33.45 um | 50 MHz reference, through a kit buffer to the phase detector and the clock mux |
| `en` | in | Metal3, left edge, y 146.71 um | bias and regulator enable |
| `ff_en` | in | Metal2, top edge, x 286 um | feedforward enable of the regulator, 1 for cancellation on, 0 for fallback |
| `band[0]` | in | Metal3, left edge, y 328.11 um | oscillator band, bit 0 (band 0 is the fastest) |
| `band[1]` | in | Metal3, left edge, y 329.51 um | oscillator band, bit 1 |
| `band[2]` | in | Metal3, left edge, y 330.91 um | oscillator band, bit 2 |
| `trim[0]` | in | Metal3, left edge, y 174.8 um | pump current trim, bit 0 |
| `trim[1]` | in | Metal3, left edge, y 174 um | pump current trim, bit 1 |
| `trim[2]` | in | Metal3, left edge, y 173.2 um | pump current trim, bit 2 |
| `trim[3]` | in | Metal3, left edge, y 172.4 um | pump current trim, bit 3 |
| `hold` | in | Metal3, left edge, y 171.6 um | pump hold, active high, from the sequencer or the loss-of-reference detector |
| `n[0]` | in | Metal4, bottom edge, x 96.35 um | divide ratio, bit 0 (N = 6 to 12) |
| `n[1]` | in | Metal4, bottom edge, x 96.85 um | divide ratio, bit 1 |
| `n[2]` | in | Metal4, bottom edge, x 97.35 um | divide ratio, bit 2 |
| `n[3]` | in | Metal4, bottom edge, x 97.85 um | divide ratio, bit 3 |
| `div_rstb` | in | Metal3, left edge, y 124.13 um | divider reset, active low, low in the start step and while the preset moves to the lock voltage. It asserts at once and is released through a two-flop synchroniser on clk_pll. |
| `preset` | in | Metal2, top edge, x 287 um | preset ladder on, driving C1 and vc |
| `psel[0]` | in | Metal2, top edge, x 288 um | preset tap, bit 0 |
| `psel[1]` | in | Metal2, top edge, x 289 um | preset tap, bit 1 |
| `pfd_rst` | in | Metal3, left edge, y 166.8 um | phase detector reset, active high, high while the sequencer holds the pump |
| `sel` | in | Metal4, left edge, y 104.37 um | clock mux select, 1 for clk_pll, 0 for the reference |
| `mux_escape` | in | Metal4, left edge, y 100.72 um | clock mux escape, active high, clears the clk_pll side of the mux when clk_pre has stopped, so that clk_tile carries the reference |
| `mux_rstb` | in | Metal4, left edge, y 107.22 um | clock mux reset, active low, released at the second rising edge of the reference after the logic's reset, with the reference domain |
| `clk_tile` | out | Metal2, bottom edge, x 83.8 um | tile clock from the glitch-free mux, drives the 200 fF clock root |
| `clk_pll` | out | Metal4, left edge, y 405.5 um | full-rail PLL clock, 300 to 600 MHz |
| `clk_pre` | out | Metal2, bottom edge, x 127 um | clk_pll divided by 4, counted by clorail_ctrl |
| `fb` | out | Metal2, bottom edge, x 126 um | divider output, to the phase detector and clorail_ctrl |

The ports are in the order of the `.subckt` line of `spice/clorail_top.spice`, and each pin's layer and place are those of `views/clorail_top.lef`.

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
| `mux_rstb` | out | clock mux reset, active low, released with the reference domain's reset |
| `errors[5:0]` | out | the ERROR register |

## Electrical characteristics

Each row holds at every corner it is judged at. A corner column is the worst figure at that corner (the worst of the mismatch samples where the row has samples), and Least and Greatest span every value of the run. A blank corner is one that the row is not judged at. Stretch rows are printed and gate nothing.

| Row | Limit | typ | slow | fast | Least | Greatest | Unit | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| lock_typ | at most 100 | 85.26 |  |  | 85.26 | 85.26 | ps | loop | loop runs | met |
| lock | at most 100 | 85.26 | 89.19 | 34.38 | 34.38 | 89.19 | ps | loop | loop runs | met |
| lock_start | at least 1000 | 2672 | 2719 | 2641 | 2641 | 2719 | ps | loop | loop runs | met |
| power | at most 14 | 4.369 |  |  | 4.369 | 4.369 | mW | loop | loop runs | met |
| model_match | at most 20 | 7.76 | 7.75 | 3 | 3 | 7.76 | % | loop | loop runs | met |
| jitter | at most 14 |  | 9.307 |  | 9.307 | 9.307 | ps | model | model | met |
| bandwidth_low | at least 2.5 | 3.083 | 3.293 | 3.035 | 3.035 | 3.293 | MHz | model | model | met |
| bandwidth_high | at most 5 | 4.05 | 4.176 | 3.58 | 3.58 | 4.176 | MHz | model | model | met |
| peaking | at most 2 | 1.098 | 0.929 | 1.291 | 0.929 | 1.291 | dB | model | model | met |
| relock | at most 10 | 5.86 | 5.54 | 6.42 | 5.54 | 6.42 | us | model | model | met |
| supply_tone_jitter (stretch) | at most 100 | 6.459 | 4.856 | 4.773 | 4.773 | 6.459 | ps | model | model | met |
| slew_overshoot | at most 1 | 0.3181 | 0.3015 | 0.306 | 0.3015 | 0.3181 | % | model | model | met |
| slew_settle | at most 5 | 4.32 | 4.38 | 4.16 | 4.16 | 4.38 | us | model | model | met |
| warm_relock | at most 2.5 | 0.9 | 1.481 | 1.42 | 0.9 | 1.481 | us | model | model | met |
| logic_setup | at least 0 | 0.3532 |  |  | 0.3532 | 0.3532 | ns | flow | routed logic | met |
| logic_hold | at least 0 | 0.11 |  |  | 0.11 | 0.11 | ns | flow | routed logic | met |
| logic_route | at most 0 | 0 |  |  | 0 | 0 |  | flow | routed logic | met |
| mux_pulse | at least 45 | 48.31 | 47.84 | 48.29 | 47.84 | 48.31 | % | mux | extracted | met |
| range_low | at most 300 | 179.8 | 134.6 | 264.1 | 134.6 | 264.1 | MHz | vco | extracted | met |
| range_high | at least 600 | 1034 | 755.1 | 1418 | 755.1 | 1418 | MHz | vco | extracted | met |
| band_overlap | at least 3 | 76.69 | 64.57 | 75.22 | 64.57 | 76.69 | % | vco | extracted | met |
| pushing_cancel | at most 40 | 4.46 | 10.12 | 6.3 | 4.46 | 10.12 | MHz/V | psr_cancel | extracted | met |
| pushing_fallback | at most 120 | 55.18 | 67.2 | 44.14 | 44.14 | 67.2 | MHz/V | psr_fallback | extracted | met |
| pushing_cancel_mismatch | at most 40 | 6.79 | 15.66 |  | 4.6 | 15.66 | MHz/V | psr_mismatch | extracted | met |
| reference_spur (stretch) | at most -35 | -63.41 | -66.38 | -64.72 | -66.38 | -63.41 | dBc | pump | extracted | met |
| pump_match | at most 10 | 1.437 |  |  | 0.229 | 1.437 | % | pump | extracted | met |
| logic_bench | at most 0 | 0 |  |  | 0 | 0 |  | logic | RTL | met |
| logic_cases | at least 6 | 44 |  |  | 44 | 44 |  | logic | RTL | met |
| logic_reset | at most 0 | 0 |  |  | 0 | 0 |  | logic | RTL | met |
| clk_duty | at least 45 | 48.99 | 49.92 | 47.17 | 47.17 | 49.92 | % | vco | extracted | met |
| regulator_step | at most 10 | 4.62 | 3.3 | 5.57 | 3.3 | 5.57 | % | regstep | extracted | met |
| filter_peaking | at most 2 | 1.031 | 0.816 | 1.314 | 0.816 | 1.314 | dB | lf | extracted layout | met |
| mux_cell_pulse | at least 45 | 48.41 | 47.83 | 49.1 | 47.83 | 49.1 | % | mux_cell | extracted layout | met |
| mux_escape | at most 100 | 49.98 | 50.11 | 49.9 | 49.9 | 50.11 | ns | mux | extracted | met |
| pump_window | at most 5 | 2.146 | 1.441 | 3.418 | 1.441 | 3.418 | % | pump_window | extracted | met |
| div_retarget | at most 0 | 0 | 0 | 0 | 0 | 0 |  | div | extracted layout | met |
| div_stops | at most 0 | 0 | 0 | 0 | 0 | 0 |  | div | extracted layout | met |
| model_differences | at most 0 | 0 |  |  | 0 | 0 |  | model_top | behavioural model | met |
| bias_start | at most 0.5 | 0.2215 | 0.3147 | 0.1489 | 0.1489 | 0.3147 | us | bias | extracted layout | met |
| cp_pair_charge | at most 10 | 3.667 | 3.308 | 5.092 | 3.308 | 5.092 | % | cp | extracted layout | met |
| div_fmax | at least 1.2 | 1.75 | 1.625 | 1.875 | 1.625 | 1.875 |  | div | extracted layout | met |
| lf_bandwidth | at least 2.5, at most 5 | 3.307 | 3.344 | 3.295 | 3.295 | 3.344 | MHz | lf | extracted layout | met |
| lvlbuf_duty | at least 45 | 47.66 | 48.42 | 46.16 | 46.16 | 48.42 | % | lvlbuf | extracted | met |
| mux_alone_pulse | at least 45 | 48.41 | 47.83 | 49.1 | 47.83 | 49.1 | % | mux_cell | extracted layout | met |
| osc_range_high | at least 600 | 1034 | 751.5 | 1419 | 751.5 | 1419 | MHz | osc | extracted layout | met |
| pfd_linearity | at most 5 | 2.934 | 4.212 | 3.048 | 2.934 | 4.212 | ps | pfd | extracted layout | met |
| regamp_margin | at least 60 | 62.96 | 62.64 | 63.01 | 62.64 | 64.38 | deg | regamp | extracted regulated ring | met |
| regamp_dc_gain | at least 40 | 53.29 | 55.33 | 50.68 | 50.68 | 62.25 | dB | regamp | extracted regulated ring | met |
| top_ref_pulse | at least 45 | 49.9 | 49.87 | 49.94 | 49.87 | 49.94 | % | top | extracted top | met |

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
- model_differences: the logic and the behavioural model run in Icarus, so they read no transistor corner.

Sources:

- extracted: every block from its extracted netlist (capacitance only, fingers merged).
- extracted layout: the drawn block alone, from its extracted netlist.
- loop runs: lock and lock_start from the settling run of 105 reference cycles with the oscillator, level buffer and divider fitted to the corner's extracted band runs and every other block extracted; power from ten reference cycles on the extracted transistors started in lock; model_match from a phase step of 40 reference cycles on the extracted transistors against the model.
- extracted regulated ring: the regulator's amplifier and the oscillator from their extracted netlists with the bias and level buffer, extracted too, at each supply and temperature point.
- model: the phase-domain model, with the Kvco, Icp, filter and regulator poles that the model bench measured on the extracted blocks at the same corner (jitter is an estimate from simulated sensitivities and device noise).
- RTL: clorail_ctrl in Icarus with the phase-domain plant.
- routed logic: clorail_ctrl after the OpenROAD flow of the kit.
- behavioural model: clorail_ctrl in Icarus closed once by the phase-domain plant and once by the behavioural model `rtl/model/clorail_top_model.sv`, on the same writes and reference events.
- extracted top: the drawn clorail_top extracted whole (capacitance only, fingers merged), with the loop held off as clorail_ctrl holds it in reset.

## Modes

With ff_en = 1 (MODE bit 0, the reset value) the feedforward path cancels the supply ripple that reaches the ring. With ff_en = 0 the IP is a plain regulated ring (fallback). Pushing is the worst supply pushing from DC to 4 MHz at 600 MHz, and each figure is the worst at its corner (rows pushing_cancel, pushing_cancel_mismatch and pushing_fallback).

| Mode | Limit, MHz/V | typ, MHz/V | slow, MHz/V | fast, MHz/V |
|---|---|---|---|---|
| cancellation on | at most 40 | 4.46 | 10.12 | 6.3 |
| cancellation on, mismatch samples | at most 40 | 6.79 | 15.66 |  |
| fallback | at most 120 | 55.18 | 67.2 | 44.14 |

With the slew bit set (MODE bit 4), a write of N that the locked band covers inside the control window ramps the divide ratio through a first-order modulator on the reference clock, with the trim chosen again at every N and the tile on clk_pll throughout. Each calibration that reaches lock is stored in a warm table, and a write of a stored N skips band search and calibration. The figures are from the model with the RTL (rows slew_overshoot, slew_settle and warm_relock).

| Retarget | Limit | typ | slow | fast |
|---|---|---|---|---|
| slew of N 10 to 12 and back, overshoot, % | at most 1 | 0.3181 | 0.3015 | 0.306 |
| the same slews, settling to 0.1%, us | at most 5 | 4.32 | 4.38 | 4.16 |
| warm relock 600 to 300 to 600 MHz, us | at most 2.5 | 0.9 | 1.481 | 1.42 |

## Register map

Registers of `clorail_ctrl` are 16 bits wide and bits not listed read as zero. Addresses and reset values are those of `rtl/clorail_ctrl_pkg.sv`.

| Address | Name | Reset | Contents |
|---|---|---|---|
| 0x00 | N | 12 | [3:0] divide ratio, 6 to 12. A write of a new ratio starts a relock, a write of the present ratio changes nothing except in the failure state, and a write outside 6 to 12 is refused with ERROR bit 5. In slew mode a write that the locked band covers ramps n to the new ratio, and one it does not cover is a warm relock when the table holds that N, else a cold relock. |
| 0x01 | MODE | 0x1 | [0] ff_en, at once, [1] band override, [2] trim override, [3] acquire tap override, bits 1 to 3 at the next calibration, [4] slew |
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

## Tile top

clorail_top holds clorail_pll and clorail_mux, drawn from the nine drawn blocks and a kit buffer for the reference inside a vdd and vss ring, with every port on its edge (`doc/layout.rst`). Its outline is 562 by 421.5 um with the origin at its lower left corner, as the abstract gives it.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 1060 devices and 29 ports match |
| extraction | pass | 8132 fF and 78 resistors of wiring in build/signoff/clorail_top/netlists/clorail_top.spice |
| abstract | pass | 0 pieces of metal under no PIN or OBS; 29 pins; 562 by 421.5 um |

The tile top is 236,883 um2 and carries 8,132 fF of extracted wiring capacitance.

One instance holds 71,258 um2 of MIM (every cap_cmim of the drawn top as the run extracted it), so 2 instances fit under the kit's recommended 174,800 um2 of MIM a chip.

The views of the tile top:

| View | File | Made by |
|---|---|---|
| SPICE netlist | `spice/clorail_top.spice` | hand-written, the LVS reference with the leaf cells |
| Abstract (LEF) | `views/clorail_top.lef` | `make lef`, from the drawing |
| Liberty, slow and fast | `views/clorail_top_slow.lib`, `views/clorail_top_fast.lib` | `make liberty`, from the top bench on the drawn top extracted whole |
| Clocks (SDC, read with the Liberty) | `views/clorail_top.sdc` | `make liberty` |
| Behavioural model (SystemVerilog) | `rtl/model/clorail_top_model.sv` | hand-written |
| Model's ports and parameters | `rtl/model/clorail_top_ports.svh`, `rtl/model/clorail_top_params.svh` | `tools/views.py ports` and `python3 -m benches.ctrl_tb.model_params` |
| Layout (GDS) | `build/layout/clorail_top.gds` | `make layout`, from `layout/clorail_top.py` |
| Extracted netlist | `build/extracted/clorail_top.merged.spice` | `make pex` |

## Drawn blocks

Each drawn block's area is the bounding box that signoff's LVS reports, and so is the tile top's, which holds the nine blocks with their wiring and supply ring. The logic is not part of the drawn top, and its area is that of its standard cells.

| Block | Area, um2 |
|---|---|
| clorail_bias | 2,037 |
| clorail_cp | 11,715 |
| clorail_div | 1,101 |
| clorail_lf | 63,897 |
| clorail_lvlbuf | 1,226 |
| clorail_mux | 425 |
| clorail_osc | 50,514 |
| clorail_pfd | 242 |
| clorail_regamp | 24,142 |
| drawn blocks in all | 155,300 |
| clorail_top, drawn | 236,883 |
| clorail_ctrl, standard cells placed by the flow bench | 95,675 |
| IP, the drawn top and the logic | 332,558 |

### clorail_bias

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 18 devices and 6 ports match |
| extraction | pass | 139.1 fF and 1 resistors of wiring in build/signoff/clorail_bias/netlists/clorail_bias.spice |

The block is 2,037 um2 and carries 139 fF of extracted wiring capacitance.

### clorail_cp

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 81 devices and 13 ports match |
| extraction | pass | 728.5 fF and 16 resistors of wiring in build/signoff/clorail_cp/netlists/clorail_cp.spice |

The block is 11,715 um2 and carries 729 fF of extracted wiring capacitance.

### clorail_div

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 446 devices and 10 ports match |
| extraction | pass | 289.4 fF and 42 resistors of wiring in build/signoff/clorail_div/netlists/clorail_div.spice |

The block is 1,101 um2 and carries 289 fF of extracted wiring capacitance.

### clorail_lf

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 94 devices and 6 ports match |
| extraction | pass | 433.1 fF and 9 resistors of wiring in build/signoff/clorail_lf/netlists/clorail_lf.spice |

The block is 63,897 um2 and carries 433 fF of extracted wiring capacitance.

### clorail_lvlbuf

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 29 devices and 7 ports match |
| extraction | pass | 53.78 fF and 0 resistors of wiring in build/signoff/clorail_lvlbuf/netlists/clorail_lvlbuf.spice |

The block is 1,226 um2 and carries 54 fF of extracted wiring capacitance.

### clorail_mux

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 186 devices and 8 ports match |
| extraction | pass | 122.5 fF and 4 resistors of wiring in build/signoff/clorail_mux/netlists/clorail_mux.spice |

The block is 425 um2 and carries 122 fF of extracted wiring capacitance.

### clorail_osc

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 67 devices and 9 ports match |
| extraction | pass | 4660 fF and 0 resistors of wiring in build/signoff/clorail_osc/netlists/clorail_osc.spice |

The block is 50,514 um2 and carries 4,660 fF of extracted wiring capacitance.

### clorail_pfd

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 102 devices and 9 ports match |
| extraction | pass | 59.25 fF and 2 resistors of wiring in build/signoff/clorail_pfd/netlists/clorail_pfd.spice |

The block is 242 um2 and carries 59 fF of extracted wiring capacitance.

### clorail_regamp

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 33 devices and 8 ports match |
| extraction | pass | 718.4 fF and 4 resistors of wiring in build/signoff/clorail_regamp/netlists/clorail_regamp.spice |

The block is 24,142 um2 and carries 718 fF of extracted wiring capacitance.

## Plots

![Tuning curves](plots/tuning.png)

Tuning curves, made by `tools/plots.py` (`make plots`) from the vco bench folders of the CI run of commit bed7ee0, every block extracted.

![Lock transient](plots/lock.png)

Lock transient, made by `tools/plots.py` (`make plots`) from the loop bench folders of the CI run of commit bed7ee0, every block extracted.

![Phase-step response, model against transistors](plots/model_step.png)

Phase-step response, model against transistors, made by `tools/model_plots.py` from the model and loop bench folders at typ of the CI run of commit bed7ee0, every block extracted.

![Phase noise by source at the slow corner](plots/phase_noise.png)

Phase noise by source at the slow corner, made by `tools/plot_noise.py` from the model bench folder at slow of the CI run of commit bed7ee0, every block extracted (9.36 ps, an estimate).

![Slew of N from 12 to 10 and back at typ, model with the RTL](plots/slew.png)

Slew of N from 12 to 10 and back at typ, model with the RTL, made by `tools/slew_plot.py` from the model bench folder at typ of the CI run of commit bed7ee0.

![Layout of the nine drawn blocks](plots/layout.png)

Layout of the nine drawn blocks, made by `tools/layout_png.py` (`make layout-png`).

![Layout of the drawn tile top](plots/layout_top.png)

Layout of the drawn tile top, made by `tools/layout_png.py` (`make layout-png`).


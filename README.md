# clorail

clorail is a supply-regulated ring PLL that clocks one tile of a many-tile accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer N from 6 to 12 and gives 300 to 600 MHz. The ring oscillator runs from its own PMOS-pass regulator, whose reference is the loop-filter voltage, so the regulator sits inside the loop. A feedforward path in the regulator cancels the supply ripple that would reach the ring. With that path off (fallback mode) the IP is a plain regulated ring.

```
 ref_in ─▶ kit buffer ─┬─▶ pfd ─▶ cp ─▶ lf ──vc──▶ regamp ──gate──▶ osc (pass device, ring, bands) ─▶ lvlbuf ─▶ clk_pll ─┐
                       │    ▲      ▲ trim, hold     ▲ preset   ▲ ff_en        ▲ band                                      │
                       │    └──── fb ◀──── div (N = 6 to 12, clk_pre = clk_pll/4) ◀─────────────────────────────────────────┤
                       └──────────────────────────────────────────▶ mux (glitch-free) ◀───────────────────────────────────────┘
                                                                      └─▶ clk_tile (200 fF clock root)
 bias (constant gm) feeds cp, regamp and lvlbuf
```

The leaf cells are xschem schematics in `xschem/`, netlisted by the build. The loop top `spice/clorail_pll.spice` and the tile top `spice/clorail_top.spice` (the loop and the clock mux) are hand-written SPICE. The control logic `clorail_ctrl` (`rtl/`, SystemVerilog on the reference clock) starts the loop, searches the band, calibrates the pump trim from two counts, acquires, detects lock and loss of reference, and moves the tile's clock between the reference and clk_pll; `doc/ctrl.rst` gives its sequence, ports, registers and its implementation through the kit's OpenROAD flow (`flow/`). The phase-domain model (`clorail/model.py` for the loop's transfer, `clorail/plant.py` for the loop in time, `clorail/noise.py` for the jitter) takes its parameters from block runs at each corner. The analog core is drawn: the oscillator, the regulator's amplifier, the pump and the filter (clorail_osc, clorail_regamp, clorail_cp and clorail_lf) each by a short KLayout script in `layout/` (`doc/layout.rst`), and every bench simulates their extracted netlists. The bias, phase detector, level buffer, divider and mux are still schematics.

## Results

The [datasheet](doc/datasheet.md) gives the ports, registers, operating conditions and the figures of every row at each corner. `make datasheet` builds it from the tables of a sign-off run, and its first lines name that run.

Every figure below comes from one `signoff run` of each configuration in CI on a clean clone (`bash .ci/run`, commit 008185a, 8 cores). The drawn blocks clorail_osc, clorail_regamp, clorail_cp and clorail_lf are simulated from their extracted netlists (capacitance only, fingers merged by `tools/merge_fingers.py`) and every other block from its schematic; "extracted core" in the table means that mix. The regulator bench runs the extracted amplifier and oscillator with the bias and level buffer from their schematics ("extracted regulated ring"). The rows marked model come from the phase-domain model, whose parameters the model bench measured on the same netlists at the same corner; jitter is an estimate from simulated sensitivities and device noise. The bench that made each figure is named in the first column. `signoff/clorail.toml` ended SIGNOFF OPEN: every built row was met at every corner, the four planted faults were caught, and only slew_overshoot, slew_settle and warm_relock, whose modes are not built, stand on `signoff/pending`. clorail_osc, clorail_cp and clorail_lf ended SIGNOFF PASS. clorail_regamp ended SIGNOFF OPEN: its two rows were met at all twelve points, and signoff holds them open only because the bench simulates clorail_bias and clorail_lvlbuf, which are not drawn yet.

| Row (bench, source) | Limit | typ | slow | fast |
|---|---|---|---|---|
| range_low, MHz (vco, extracted core) | at most 300 | 179.6 | 134.8 | 264.1 |
| range_high, MHz (vco, extracted core) | at least 600 | 1034 | 755.2 | 1419 |
| band_overlap, % (vco, extracted core) | at least 3 | 76.7 | 64.6 | 75.2 |
| osc_range_high, MHz, band 0 at the top of vreg, the block alone (osc, extracted) | at least 600 | 1034 | 751.5 | 1419 |
| pushing_cancel, MHz/V, DC to 4 MHz at 600 MHz (psr_cancel, extracted core on the transistor filter) | at most 40 | 25.27 | 35.30 | 19.41 |
| pushing_fallback, MHz/V (psr_fallback, extracted core on the transistor filter) | at most 120 | 47.72 | 58.42 | 37.85 |
| pushing_cancel_mismatch, MHz/V, worst of ten samples (psr_mismatch, extracted core on the transistor filter) | at most 40 | 25.92 | 35.35 |
| pump_match, up and down current mismatch at the lock voltage, %, worst of ten samples (pump, extracted core) | at most 10 | 1.74 |  |  |
| reference_spur, dBc, stretch (pump, extracted core) | at most -35 | -63.34 | -67.12 | -64.73 |
| mux_pulse, shortest pulse at clk_tile over the faster clock's period, %, the escape cases included (mux, extracted core) | at least 45 | 49.19 | 48.27 | 47.51 |
| lock_typ and lock, largest phase error over the last 50 reference cycles, ps (loop, extracted core) | at most 100 | 40.14 | 39.86 | 37.80 |
| lock_start, phase error at the first reference edge, ps (loop, extracted core) | at least 1000 | 2629 | 2654 | 2612 |
| power at 600 MHz, mW (loop, extracted core) | at most 14 | 4.24 |  |  |
| model_match, largest difference of the phase-step responses, % of the step (loop, model against extracted core) | at most 20 | 9.27 | 9.95 | 2.89 |
| jitter, 10 kHz to 25 MHz at 600 MHz, ps rms (model, estimate) | at most 14 |  | 9.36 |  |
| bandwidth_low, MHz, every calibrated and slewed state (model with the RTL's trims) | at least 2.5 | 3.08 | 3.43 | 2.95 |
| bandwidth_high, MHz, the same states (model with the RTL's trims) | at most 5 | 4.13 | 4.24 | 3.37 |
| peaking, dB, the same states (model with the RTL's trims) | at most 2 | 1.10 | 0.91 | 1.32 |
| relock 300 to 600 MHz to 0.1%, us (model with the RTL) | at most 10 | 5.74 | 5.60 | 6.40 |
| slew_overshoot, N 12 to 10 and back in the locked band, largest clk_pll of a reference cycle above 600 MHz, % (model with the RTL; slow from `signoff sim` at ada9060) | at most 1 | 0.32 | 0.30 | 0.31 |
| slew_settle, the same slews, write to within 0.1% with the tile on clk_pll, us (model with the RTL; slow from `signoff sim` at ada9060) | at most 5 | 4.32 | 4.38 | 4.16 |
| warm_relock, 600 to 300 and back to 600 MHz to 0.1% after both were calibrated, us (model with the RTL) | at most 2.5 | 1.00 | 1.42 | 1.38 |
| supply_tone_jitter, ps peak-to-peak, stretch (model) | at most 100 | 1.18 | 1.37 | 0.87 |
| logic_bench, failed checks; logic_cases; logic_reset, unknown outputs (logic, RTL in Icarus with the model as plant) | 0; at least 6; 0 | 0; 42; 0 | | |
| logic_setup and logic_hold, worst slack at the slow and fast Liberty with a 5% derate, ns; logic_route, violations (flow, routed logic) | at least 0; at least 0; 0 | 0.415; 0.073; 0 | | |
| clk_duty, shorter pulse of clk_pll near 600 MHz, % (vco, extracted core, the project's own row) | at least 45 | 48.4 | 49.5 | 47.0 |
| regulator_step, overshoot of vreg on a 20 mV vc step, % (regstep, extracted core, the project's own row) | at most 10 | 5.43 | 4.29 | 6.06 |
| filter_peaking, dB, the plan's loop through the filter as measured (lf, extracted filter, the project's own row) | at most 2 | 1.03 | 0.82 | 1.31 |
| mux_cell_pulse, shortest pulse at clk_tile of the mux alone between two bench clocks, % (mux_cell, schematic, the project's own row) | at least 45 | 49.78 | 49.54 | 49.90 |
| mux_escape, escape to the end of the first whole reference pulse at clk_tile with clk_pll stopped, ns (mux, schematic mux, the project's own row) | at most 100 | 49.96 | 50.07 | 49.89 |
| pump_window, worst up and down mismatch over vc 0.55 to 0.75 V at codes 1 to 12, % (pump_window, extracted pump with the schematic bias, the project's own row) | at most 5 | 2.15 | 1.44 | 3.42 |
| div_retarget and div_stops, wrong counts and stopped runs of the divider over every change of n between neighbouring N (div, schematic, the project's own rows) | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| regamp_margin, phase margin of the regulator loop through the pass device and the ring's average load, deg, least of vdd 1.14 and 1.26 V at -40 and 125 C with ib from clorail_bias at the worse passives (regamp, extracted regulated ring) | at least 60 | 64.44 | 64.08 | 64.48 |
| regamp_dc_gain, DC loop gain of the same loop at the same points, the worse mode, dB (regamp, extracted regulated ring) | at least 40 | 53.31 | 55.34 | 50.70 |
| cp_pair_charge, net charge of simultaneous 0.5 ns up and down pulses at code 8 over vc 0.55 to 0.75 V, % of one pulse (cp, the pump alone, extracted) | at most 10 | 3.67 | 3.31 | 5.09 |
| lf_bandwidth, the planned loop through the filter with Icp R at the pump's product, MHz (lf, the filter alone, extracted) | 2.5 to 5 | 3.31 | 3.34 | 3.29 |

The drawn blocks, as signoff's LVS reports their bounding boxes in the CI run of 008185a (clorail_osc, clorail_cp and clorail_lf SIGNOFF PASS and clorail_regamp SIGNOFF OPEN, each with no DRC violation, an LVS match and its planted fault caught):

| Block | Area, um2 | Extracted wiring, fF |
|---|---|---|
| clorail_osc | 50,514 | 4,660 |
| clorail_regamp | 21,566 | 693 |
| clorail_cp | 11,715 | 729 |
| clorail_lf | 63,897 | 433 |
| drawn blocks in all | 147,692 | |
| clorail_ctrl, standard cells placed by the flow bench | 95,242 | |
| IP so far | 242,934 | |

The bias, phase detector, level buffer, divider and mux are not drawn yet and are not in the IP's figure. One instance holds 69,887 um2 of MIM (every cap_cmim of the cells that the loop bench simulates, extracted where drawn, from the datasheet), most of it the filter's C1 of 16 units of 57.7 um, so two instances fit under the kit's recommended 174,800 um2 of MIM a chip. The extracted ring runs about 1.08 times as fast as the schematic did with its estimated wire loads (osc bench). The band set was re-centred on it, so that the slowest band at fast and the fastest band at slow both clear 300 and 600 MHz by more than 10%.

The vco bench judges range and overlap between the lowest and highest preset that the filter's ladder gives at each corner, clipped to the control window of 0.55 to 0.75 V. The presets bracket the window at every corner, so each band is run at its two ends, each point read over 60 ns from 100 ns after the ring starts, once vreg's decoupling has charged. The pushing benches hold the regulated ring as the loop holds it. vc sits on the filter clorail_lf with its preset off and starts at the corner's operating point from .ic on the filter's nodes, and band, en, ff_en and the filter's preset inputs are tied to one kit tiehi and one tielo cell on the supply behind 0.5 ohm and 1 nH, as the loop top's benches hold the logic's codes. They read frequency and phase from edge times of clk_pll under two 10 mV supply tones at 3 and 4 MHz in one run of 1 us, which holds whole periods of both (each tone's fit takes the other beside it, and no harmonic or second- or third-order product of either falls on the other), and from two supplies 40 mV apart at DC. They run at the band and vc of the corner's operating point in `clorail/ring.py`, which `tools/operating_points.py` read by band search on the extracted ring, and they fail if the ring is more than 2% from 600 MHz there. A 1 MHz tone was run until the sign-off before the drawn ring and gave the lowest pushing of the three at every corner, and a 2 MHz tone in a run of its own until the CI run of 163821c. At 2 to 4 MHz vc sees the filter's 6.5 kOhm rather than C1, and the supply reaches it through the regulator's input pair and the filter's PMOS switches, so the pushing rises with the tone. In the table's CI run psr_cancel read 25.38, 35.27 and 19.05 MHz/V at typ, slow and fast and psr_fallback 47.95, 58.40 and 37.86, each set by the 4 MHz tone. The operating points of `clorail/ring.py` were read again on the ring with its redrawn band switches (band 1 at 0.643 V, band 0 at 0.670 V and band 3 at 0.634 V at typ, slow and fast), since the wider switches moved 600 MHz by more than the 2% that these benches allow. The CI run of ec8dfc3, with vc through 1 kOhm and 80 pF from a clean source and clean control inputs, had 5.14, 15.12 and 3.71 with cancellation and 24.60, 37.51 and 16.05 without. The mismatch bench takes ten fixed-seed samples at typ and slow, each one run from the corner's operating point: two periods of a 4 MHz tone, written point by point so that it ends at a zero crossing, then a 40 mV supply step, read over 150 ns from 100 ns after it. In the table's CI run the samples read 24.05 to 25.90 MHz/V at typ and 34.39 to 35.24 at slow (extracted ring), where the CI run of ec8dfc3 had 6.75 and 17.24 at worst. At slow the supply step puts charge on vc through the same paths, so in the CI run of f45f3b8 the step's DC term read 19.4 to 21.5 MHz/V against 9.64 from two separate supplies in psr_cancel. The 4 MHz tone still sets the figure. At slow its reading depends on the tone's phase at the start of the run (`doc/failures.rst`): the psr benches and the mismatch samples start it at zero phase.

The pump bench drives the phase detector, pump and filter from ref and fb through kit buffers, with the pump's output at the corner's lock voltage and the trim code that calibration picks there. It reads the up and down currents from the charge of 1 and 4 ns pulses on each side, so the reset overlap and the buffers' delays cancel: 9.97 and 10.05 uA at typ, 11.98 and 12.22 uA at slow, 9.84 and 9.79 uA at fast (code 3 at fast, where the loop now locks in band 3). The phase detector is held in reset until 5 ns before the first reference edge, as the logic holds it before acquire. Icp times R at code 8 is 0.069 of vdd at every corner. Signoff samples the mismatch row at typ. For the spur the bench finds the phase offset of zero net charge, runs four locked reference cycles with the regulated ring on vc and takes the 50 MHz term of vc's ripple (688 uV peak to peak at typ on the compact pump) with the gain that it measures on the extracted ring (2317 MHz/V at typ). The estimate leaves out the regulator's fall at 50 MHz, so it reads high.

The pump window bench sweeps the pump's output over 0.55 to 0.75 V in 5 mV DC steps with up or down held on through the kit inverters that drive them in the phase detector, on the real bias with nominal devices, at every code that calibration uses (1 to 12), and judges the worst mismatch of the two currents. It read 2.15, 1.44 and 3.42% at typ, slow and fast in the table's CI run (extracted pump), each at code 1 and 0.55 V, where the down current is lowest, in 3 to 6 s a corner. At typ the codes that calibration uses run from 6.70 to 16.03 uA, and all 16 from 5.84 to 18.54 uA, 0.46 to 1.46 of code 8's 12.67 uA (`benches/blocks/cp_current.sp`, schematic).

The mux bench runs the tile top `clorail_top` with the pump held and vc driven for 600 MHz from the corner's operating point, the divider at N = 12, the reference at 50 MHz with 100 ps edges and 200 fF on clk_tile. It switches sel 14 times in both directions, the second round of runs placing each sel edge 15 ps before or after an edge of the clock that samples it, at times taken from the first round. From 110 ns, while clk_tile carries the reference, the divider is held in reset, so each run's last switch to clk_pll and back is made with fb stopped, clk_pll running and escape low. A dead ring's level can't be chosen in the top, so the two cases with clk_pll stopped while selected, one high and one low, run the mux alone in the same bench: a bench clk_pll at 600 MHz that stops about 30 ns after it reached clk_tile, the reference as in the top, each from 50 ohm through a kit buffer, and 200 fF on clk_tile. escape rises at the twelfth reference edge after clk_pll's last edge, 0.3 ns after it as from the logic's flip-flops, and sel falls at that same edge in one case and eight edges earlier in the other. Every pulse of clk_tile in the six runs counts in mux_pulse, and escape_ns is the time from escape's rise at the mux to the end of the first whole reference pulse at clk_tile, the worse of the two cases. The mux itself moves a pulse by at most 3 ps, so the shortest pulse at clk_tile is clk_pll's own.

The mux_cell bench runs clorail_mux alone between a 50 MHz reference with 100 ps edges and a 600 MHz clk_pll with 50 ps edges, each from 50 ohm through a kit buffer on a supply of its own, with 200 fF on clk_tile. A 40 ns run reads each clock's and sel's delay from its source to the mux, and two runs then switch sel 8 times in both directions, each sel edge 15 ps before or after a rising or falling edge of the clock that samples it. It takes under a minute a corner, and the planted mux fault is aimed at it. The mux bench took 436 to 797 s a corner in the table's CI run and the mux_cell bench 72 to 85 s.

The div bench runs clorail_div alone at 600 MHz, its clock from a source with 80 ps edges through a kit buffer and n from sources through kit buffers, with the loads of the loop. n moves between every pair of neighbouring N, up from 6 to 12 and back, at the falling edge of a reference-like clock whose rising edges sit on fb's, as clorail_ctrl moves it in lock, and every fb period must count the N that n held at its load. One run starts the LFSR in its lock-up state 1111 by `.ic`, and three move n across fb's period and a few hundred picoseconds before the load, where the count is upset; none of them may leave fb without an edge for longer than the longest count. In the table's CI run every count was right and no run stopped, at each corner, in 74 to 93 s a corner. On the cell before the lock-up state was decoded the run from 1111 showed no fb edge at all. `benches/blocks/div_fmax.sp` on the new cell (schematic, `python3 -m clorail.run` at commit 0dcf81b) counts every N at 1.52, 1.48 and 1.56 times 1.2 times the ring's highest frequency at typ, slow and fast, as before.

The logic bench runs clorail_ctrl in Icarus with the phase-domain plant on its own time base and a reference that a case can stop, slow, speed up or jitter. Its 30 cases (`doc/ctrl.rst`) include 2 and 100 ps rms of reference jitter for 10 us in lock, the reference 5% above and below 50 MHz, a 1 us dropout in each calibration count, writes of N = 15, 3 and the N that is locked, a ring that never starts, a ring that stops on the tile and a divider that stops with the ring running. Twelve cases judge retargeting: slews up and down on the nominal, slow-like and fast-like plants, a target outside the band, a write, a loss of reference and a change of mode during a ramp, a warm relock, and a stale warm entry whose band no longer reaches the target. In the table's CI run 41 of the 42 cases passed. The slew up on the slow-like plant with the supply unknown is a listed miss: N = 12 needs 0.83 of the span between the end taps there, and with SUPPLY at 0 the logic slews only inside 0.212 to 0.686 of it, the part of the span inside the control window at every supply, so the write is taken as a relock. Two cases added after that run write SUPPLY: the same slew with the range 1.14 to 1.18 V, which slews, and a target above the 1.22 to 1.26 V range's bound, which is taken as a relock; `signoff sim signoff/clorail.toml logic --corner typ` at ada9060 gave 0 failures in 44 cases with the same listed miss. Before the repairs of the first 30 cases they gave 67 failed checks.

The loop runs at N = 12 with every block as transistors and the ring extracted, in the band of the corner's operating point, for 105 reference cycles. It starts from the vc for 600 MHz that two tuning runs in that band give, with a reference edge about 2.5 ns after the divider's first edge. pfd_rst is held high through a kit buffer and released with the divider's reset, as clorail_ctrl does, and the bench fails if up or dn is high before the first edge of either input (both read 0 V there at every corner). It ran in band 1, 0 and 3 at typ, slow and fast, with trim codes 5, 10 and 3 chosen from the pump current it measures at each code. The model then runs the same start with the Kvco, Icp and regulator poles that the loop bench measured (2320, 1930 and 2374 MHz/V; poles at 68.9, 53.9 and 86.1 MHz), and the two phase-error traces are compared. Before the phase detector's reset was held, its up flip-flop came out of the operating point set at typ and the loop read 442.1 ps and model_match 328.67% (CI run of c14dd50, `doc/failures.rst`).

The model bench measures at its own corner Kvco and f0 in every band, Icp at every trim code, the filter, the PFD's reset pulse and the regulator's poles, and writes the plant's parameters. The bandwidth and peaking rows are read from G/(1+G) for N = 6 to 12, each in the band and trim that the RTL's cold start picks on that plant, and for every slewed state: each N that a calibrated band reaches by slewing, with the trim that the RTL chooses there (20, 12 and 16 states at typ, slow and fast). The relock row runs the RTL with the plant from 300 to 600 MHz. The slew rows start the RTL cold at N = 12 and slew to 10 and back at the reset rate, and print the largest phase error of each ramp (3.72 ns at typ, 18.6% of the reference period). Before the slews the bench writes SUPPLY with the corner's supply range (code 2 at typ, 1 at slow, 3 at fast), as the tile's controller does. In the CI run of 008185a, whose RTL had no SUPPLY register, the write of 12 at slow was taken as a warm relock, because 600 MHz falls at 0.701 of the tap span in band 0, beyond the bound of 0.684 that holds at every supply. With SUPPLY (`signoff sim signoff/clorail.toml model --corner slow` at ada9060) the slow slews give 0.30% and 4.38 us, with a largest phase error of 3.73 ns, and the slewed states swept are 19, 9 and 16 at typ, slow and fast (13, 5 and 9 in that CI run); bandwidth_high is then 4.29 MHz at slow and 3.61 MHz at fast, peaking 0.93 and 1.32 dB. The warm relock row calibrates 600 and 300 MHz and then relocks between them from the table. The noise runs are made at slow only, where the jitter row is judged. They find the regulator's pass device by its connections (a PMOS from vdd to vreg with its gate on the cell's gate port), so its noise is counted at vreg on the extracted ring as on the schematic. The phase detector's, divider's and level buffer's own jitter is estimated stage by stage along each edge that matters. Every input of a stage is held at the value that the transient gives where the stage's output sits at mid-supply, and the output noise there, integrated from 10 kHz to 100 GHz, is divided by the edge's slope. The estimate is pessimistic, because a stage passes through that point of highest gain in a few picoseconds. The phase detector counts the rising and falling edges of up and dn, the divider the rising edge of fb and the level buffer the rising edge of clk_pll through its osc side (its oscb side, which reaches clk_pll only through the cross-coupled stages, is not counted). The first two enter the model as white phase noise at the reference through N G/(1+G), and the level buffer as white phase noise at the output through 1/(1+G). The CI run's estimate at slow, 9.38 ps, is shared by the filter resistor (6.91 ps, 54%), the regulator (5.54 ps, 35%), the ring (2.09 ps), the pump (1.97 ps), the phase detector (0.99 ps), the divider (0.36 ps) and the level buffer (0.35 ps). The edges' own jitter was 2.21 ps a reference cycle in the phase detector, 0.80 ps in the divider and 1.11 ps in the level buffer. The regulator's share rose from 5.12 ps with the repaired amplifier's wider folding sources (8.91 ps in all in the CI run of c14dd50).

The flow bench takes clorail_ctrl through the kit's OpenROAD flow (`flow/run`) to 7,495 cells on 95,242 um2 (the warm table's 175 flip-flops took it from 4,912 cells on 61,510 um2) and times the routed layout at the slow and fast Liberty in one session, with clk_ref at 20 ns, clk_pre at 2.25 ns and fb at 3.38 ns, the periods of 1.2 times the ring's highest frequency at fast divided by 4 and by 6 (`doc/ctrl.rst`).

In the CI run of 008185a `make check` took 2407 s on 8 cores, 18,347 s of user and 152 s of system time (9,249 s on 2 cores if perfectly packed), within the 45 minutes that bound it. The spec check of `signoff/clorail.toml` took 2165 s and its faults 165 s, with the loop bench at 1866 to 2057 s a corner, the model bench 521 to 945 s, the flow bench 1182 s, a psr_mismatch sample 102 to 162 s and a point of the regulator's bench 81 to 111 s. The CI run of 204dae4, with the SUPPLY register and the model bench's larger sweep of slewed states, ended SIGNOFF PASS for `signoff/clorail.toml` and took 2707 s (20,678 s user), with every bench about 10% slower than in the run of 008185a (the loop bench 2089 to 2303 s a corner), 7 s over the 45 minutes; this is open on `signoff/pending` (ci_time). The CI run of 83aa877 had taken 3425 s and 26,166 s of user time: every run of the regulated ring now takes ngspice's default reltol with 30 ps steps in place of 1e-4 and 20 ps, which halves those runs and moves their figures by under 0.5% (`doc/failures.rst`). The loop's rows come first in the limits file, so signoff starts the loop bench at once; the loop bench, 105 reference cycles of the whole loop on transistors, sets the check's floor. Every bench's minutes are at least twice its longest measured time and `patience = 2` doubles the tools' own time-outs, so a slower machine is judged by CI's two hours and not by a bench's time-out. The four planted faults of `signoff/clorail.toml` were caught (the filter fault by the lf bench, the logic fault by the logic bench, the divider fault, whose terminal gate leaves the lock-up state undecoded, by the div bench, and the mux fault, whose last clk_pll synchroniser stage takes the rising edge, by the mux_cell bench), and the layout faults of the four drawn blocks by LVS (clorail_osc, clorail_regamp and clorail_lf) and by cp_pair_charge (clorail_cp). The configurations are signed off side by side. `.ci/run` prints the wall, user and system time of the check and the time of every bench run, and then builds the datasheet from the run.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

![model against transistors](doc/plots/model_step.png)

![phase noise by source](doc/plots/phase_noise.png)

![slew of N, model with the RTL](doc/plots/slew.png)

![layout of the drawn blocks](doc/plots/layout.png)

The tuning curves and the lock transient are made by `tools/plots.py` (`make plots`), and the model's phase step by `tools/model_plots.py`, from the bench folders of the CI run above. The phase noise by source at the slow corner is made by `tools/plot_noise.py` from the file that the model bench wrote at slow in the same run (extracted core, 9.38 ps), and the plot's caption names it. The layout plot is made by `tools/layout_png.py` (`make layout-png`).

## Blocks

| Cell | What it is |
|---|---|
| clorail_bias | constant-gm reference in rppd with a start-up injector, three 10 uA outputs |
| clorail_pfd | tristate phase detector of kit flip-flops with a two-stage reset delay (reset pulse 0.46 ns at typ with its real loads); rst from the logic holds both flip-flops reset through a NOR in the last stage |
| clorail_cp | drawn compact on five shared rails: current-steering pump, 12.7 uA at trim code 8 and 0.46 to 1.46 of it over 16 codes; its reference is vdd/4 across rppd units matched to the filter resistor, so Icp times R tracks vdd alone |
| clorail_lf | drawn: R 6.5 kOhm (rppd), C1 80 pF and C2 1.5 pF (cap_cmim), and a preset ladder at 0.432 to 0.670 of vdd that drives C1 and vc through about 370 ohm at typ while a preset is on; drawn, C1 as a 4 by 4 array of 57.7 um units |
| clorail_regamp | drawn: folded-cascode error amplifier with NMOS inputs and a PMOS stack (folding sources 400/0.5, cascodes 80/0.5) that stays in saturation from 1.14 to 1.26 V and -40 to 125 C, vreg = vc/0.75 from an rppd divider, a triode PMOS lag resistor biased from the cascode bias pb2 with 9.6 pF in two MIM units of 56.55 um, a 3.7 pF lead capacitor across the divider's upper resistor, and the feedforward path: a 0.75 pF cap_cmim from a node that ff_en drives to vdd into the divider's lower tap; every capacitor has its low-impedance node on the bottom plate, and a vss tap ring encloses the input pair |
| clorail_osc | drawn: 320 um PMOS pass device, vreg decoupling in nine thin-oxide nmos rows of 72 fingers of 11 by 3 um (231 to 280 pF over vreg 0.55 to 1.0 V across the three corners), no MIM above them, three-stage ring at 0.26 um length with a binary 3-bit band bank of 12.2 by 13.8 um cap_cmim units switched by 12, 24 and 48 um nmos on via arrays and a 12.6 by 28 um fixed capacitor on every ring node, complementary osc and oscb taps |
| clorail_lvlbuf | AC-coupled self-biased inverters on osc and oscb, cross-coupled alignment stages, full-rail clk_pll |
| clorail_div | 4-bit LFSR counter of kit cells with parallel load, N = 6 to 12, fb from its own flip-flop; the terminal gate leaves q3 out, so the lock-up state 1111 loads too and no load that n upsets can stop fb; rstb asserts at once and is released through a two-flop synchroniser on clk; a free-running two-flop Johnson counter gives clk_pre (clk/4) for the logic |
| clorail_mux | glitch-free clock mux of kit cells: each side's request, gated by the other side's enable, passes two flip-flops of its own clock, the last on the falling edge, and the gated clocks are merged by NAND gates into a transistor output stage for the tile's 200 fF clock root; escape, raised by the logic when clk_pll has stopped, withdraws the clk_pll side's request and resets its flip-flops without its clock, so the reference side takes over on its own edges once sel is low |
| clorail_top | the tile top (hand-written SPICE): clorail_pll, whose buffered reference and clk_pll feed clorail_mux, and clk_tile |
| clorail_ctrl | SystemVerilog controller: start-up, band search, gain calibration, acquire from a preset dithered to the predicted lock voltage, lock detection on a running count difference, a loss-of-reference detector on fb that samples a count of the reference's falling edges and holds the pump, an escape that frees the clock mux when clk_pre stops, a slew mode that ramps N inside the locked band through a first-order modulator with the tile on clk_pll, its window set by the supply range that the tile writes, a warm relock from a table of calibrations, and a register block that refuses N outside 6 to 12 |

A band's tuning is nearly straight across the control window, so Kvco is nearly constant in a band (2.2 GHz/V at 600 MHz at typ) and Kvco/N falls as 1/N: a band that serves N = 6 and 12 needs twice the pump current at 12 to keep the same loop gain. Gain calibration counts the prescaled ring at the lowest and highest preset, which gives the band's Kvco, and picks the trim whose current puts Icp R Kvco/N on the plan's product. In slew mode the trim is chosen again from the same two counts at every N of the ramp, with no new count. The pump is centred so that every band and N at every corner needs codes 1 to 12 (`tools/trim_range.py` on the vco and pump runs), with room for the drawn ring's gain. Calibration clamps at the end codes and fails only when the clamped product is more than 15% off.

## Use

The project needs ngspice 45, xschem, KLayout (with its Python module in `$PYTHON_EXE` for the layout plot), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Every make target that runs Python first installs the packages of `requirements.txt` with pip (once, and again whenever the file changes), so on a fresh machine the two commands below need nothing run before them. Build the netlists, draw and extract the four drawn blocks, run the tests and every sign-off configuration (the test command):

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

`make datasheet` writes `doc/datasheet.md` from the tables that the last `signoff run` of each configuration left in `build/signoff/` (`clorail` and one folder for each drawn block), and fails without writing when a table, row or report is missing or garbled.

`make layout` runs every script `layout/CELL.py` with KLayout into `build/layout/CELL.gds`, and `make pex` extracts each drawn block with signoff (capacitance only) and merges its fingers into `build/extracted/CELL.merged.spice`, the netlist that every configuration simulates; the benches' make targets run both first. `make signoff` runs each drawn block's configuration `signoff/CELL.toml` beside the loop's. `make logic` runs the logic's cocotb bench on Icarus. `make flow` runs the flow bench through signoff (`signoff sim signoff/clorail.toml flow --corner typ`), which takes clorail_ctrl through the kit's OpenROAD flow with `flow/run` and times the routed layout at the slow and fast Liberty. `make crossings` runs each block's shortest deck at the crossings of process, supply, temperature and passives that the specification's ranges allow (recorded in `doc/crossings.rst`). `python3 -m clorail.run benches/blocks/NAME.sp --corner typ` runs a block's own deck outside sign-off, and `python3 -m clorail.loopgain` gives the closed-loop bandwidth, peaking and phase margin of the phase-domain loop for a given Kvco, Icp and filter.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one a file |
| `spice/clorail_pll.spice`, `spice/clorail_top.spice` | the loop top and the tile top (loop and clock mux) |
| `spice/behavioural/` | stand-ins with the leaf cells' ports, used to close the loop before the transistor cells (never part of the IP) |
| `rtl/` | the control logic and its package |
| `flow/` | the control logic's configuration, constraints and run script for the kit's OpenROAD flow |
| `benches/` | sign-off benches (`vco`, `psr`, `psr_mismatch`, `regstep`, `lf`, `pump`, `pump_window`, `mux`, `mux_cell`, `model`, `loop`, `logic`, `flow`, and `osc`, `regamp`, `cp` for the drawn blocks alone), the noise runs, the logic's cocotb bench in `benches/ctrl_tb/` and the blocks' own decks in `benches/blocks/` |
| `clorail/` | edge-time measurement, ngspice runs, the loop top's ports, tie cells and trim as the benches instantiate it, the model, the plant and the jitter estimate |
| `tests/` | tests of the measurement and model code; `tests/cases/` holds their inputs and the logic bench's plants, `tests/faults/` the planted faults |
| `layout/` | the drawing script of each drawn block and `draw.py`, the kit's layers and the drawing primitives that they share |
| `tools/` | netlisting, the datasheet, plots, the layout plot, the finger merge of the extracted netlist, the trim range analysis, the crossings and the operating-point table |
| `signoff/` | the loop's configuration, one configuration for each drawn block, the specification's limits and the pending list |
| `doc/` | datasheet, design review, failure notes, control logic reference, crossings, layout, plots |

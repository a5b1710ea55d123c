`timescale 1ns / 1ps

module clorail_top (
`include "clorail_top_ports.svh"
);

// synthesis reads the ports alone, since the IP is a hard macro and the loop is for simulation
`ifndef SYNTHESIS

`include "clorail_top_params.svh"

  localparam real PI = 3.141592653589793;
  // Runge-Kutta step of the loop, a sixth of its fastest time constant (C2 through the preset, about 1.5 ns)
  localparam real STEP_S = 0.25e-9;
  // the ring's process wakes at least this often with the ring stopped
  localparam real IDLE_S = 10e-9;
  localparam int STATES = POLES + 2;

  wire powered = vdd === 1'b1 && vss === 1'b0;

  // inputs as the loop last took them
  // the loop is integrated up to each change before the new value is taken, so the charge of the
  // interval before it is not counted at the new value
  logic running;
  logic [2:0] band_now;
  logic [3:0] trim_now;
  logic hold_now;
  logic preset_now;
  logic [1:0] psel_now;
  int divide_ratio;

  // loop state: C1's node, vc, then one node a regulator pole; phase in clk_pll cycles
  real state [STATES];
  real probe [STATES];
  real rate [STATES];
  real slope1 [STATES];
  real slope2 [STATES];
  real slope3 [STATES];
  real now_s;
  real phase;
  real frequency_now;
  real conductance;
  real preset_conductance;
  real preset_target;
  real pole_rate [POLES];
  real vc;
  real v1;

  // phase detector
  logic up;
  logic dn;
  logic resetting;
  real reset_at;

  // ring, prescaler and divider
  logic pll_q;
  logic pre_q;
  logic fb_q;
  logic rising_next;
  real edge_at;
  int count;
  int divider;
  int divide;
  event replan;

  // band table

  function automatic real band_frequency(input logic [2:0] code, input real control);
    int below;
    int index;
    int base;
    real slope;
    real frequency;
    below = 0;
    for (int point = 0; point < VC_POINTS; point++) if (table_vc(point) < control) below++;
    index = below - 1;
    if (index < 0) index = 0;
    if (index > VC_POINTS - 2) index = VC_POINTS - 2;
    base = int'(code) * VC_POINTS;
    slope = (table_hz(base + index + 1) - table_hz(base + index)) / (table_vc(index + 1) - table_vc(index));
    frequency = table_hz(base + index) + slope * (control - table_vc(index));
    return frequency > 0.0 ? frequency : 0.0;
  endfunction

  function automatic real ring_frequency(input real control);
    return running ? band_frequency(band_now, control) : 0.0;
  endfunction

  // pump, each source fading out over its last 0.1 V of compliance

  function automatic real share(input real headroom);
    real value;
    value = headroom / COMPLIANCE_V;
    return value < 0.0 ? 0.0 : value > 1.0 ? 1.0 : value;
  endfunction

  function automatic real pump_into_vc(input real control);
    if (hold_now) return -HOLD_LEAK_A;
    return pump_current(int'(trim_now)) * (share(VDD_V - control - COMPLIANCE_V) * (up ? 1.0 : 0.0)
                                           - share(control - COMPLIANCE_V) * (dn ? 1.0 : 0.0));
  endfunction

  // filter, preset ladder and regulator

  task automatic slopes;
    real through;
    through = conductance * (probe[1] - probe[0]);
    rate[0] = (through + preset_conductance * (preset_target - probe[0])) / C1_F;
    rate[1] = (pump_into_vc(probe[1]) - through + preset_conductance * (preset_target - probe[1])) / C2_F;
    for (int pole = 0; pole < POLES; pole++) rate[pole + 2] = pole_rate[pole] * (probe[pole + 1] - probe[pole + 2]);
  endtask

  task automatic integrate(input real step);
    real f_start;
    f_start = frequency_now;
    for (int k = 0; k < STATES; k++) probe[k] = state[k];
    slopes();
    for (int k = 0; k < STATES; k++) begin
      slope1[k] = rate[k];
      probe[k] = state[k] + 0.5 * step * rate[k];
    end
    slopes();
    for (int k = 0; k < STATES; k++) begin
      slope2[k] = rate[k];
      probe[k] = state[k] + 0.5 * step * rate[k];
    end
    slopes();
    for (int k = 0; k < STATES; k++) begin
      slope3[k] = rate[k];
      probe[k] = state[k] + step * rate[k];
    end
    slopes();
    for (int k = 0; k < STATES; k++)
      state[k] = state[k] + step / 6.0 * (slope1[k] + 2.0 * slope2[k] + 2.0 * slope3[k] + rate[k]);
    frequency_now = ring_frequency(state[STATES - 1]);
    phase = phase + 0.5 * (f_start + frequency_now) * step;
  endtask

  task automatic advance(input real end_s);
    real step;
    while (now_s < end_s - 1e-18) begin
      step = end_s - now_s;
      if (step > STEP_S) step = STEP_S;
      integrate(step);
      now_s = now_s + step;
    end
    vc = state[1];
    v1 = state[0];
  endtask

  function automatic real seconds();
    return $realtime * 1e-9;
  endfunction

  task automatic arm_reset;
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      reset_at = now_s + PFD_RESET_S;
    end
  endtask

  // one rising edge of clk_pll, counted by the prescaler and the divider
  // the divider loads n one ring cycle after fb rises, and reads it nowhere else
  task automatic clock_edge;
    count++;
    if (count % (PRESCALE / 2) == 0) pre_q = !pre_q;
    if (div_rstb === 1'b0) return;
    divider++;
    if (divider == 1) divide = divide_ratio;
    if (divider >= divide) begin
      divider = 0;
      fb_q = 1'b1;
      if (pfd_rst !== 1'b1) begin
        dn = 1'b1;
        arm_reset();
      end
    end else if (divider == divide / 2 && fb_q) begin
      fb_q = 1'b0;
    end
  endtask

  initial begin
    // a discharged filter and a stopped ring at power-up
    for (int k = 0; k < STATES; k++) state[k] = 0.0;
    // equal poles are spread by 0.1%, as in the phase-domain plant
    for (int pole = 0; pole < POLES; pole++) pole_rate[pole] = 2.0 * PI * pole_hz(pole) * (1.0 + 1e-3 * pole);
    conductance = 1.0 / R_OHM;
    preset_conductance = 0.0;
    preset_target = 0.0;
    frequency_now = 0.0;
    vc = 0.0;
    v1 = 0.0;
    now_s = 0.0;
    phase = 0.0;
    edge_at = 0.5;
    rising_next = 1'b0;
    running = 1'b0;
    band_now = 3'd0;
    trim_now = 4'd0;
    hold_now = 1'b1;
    preset_now = 1'b0;
    psel_now = 2'd0;
    divide_ratio = 12;
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
    reset_at = 0.0;
    pll_q = 1'b0;
    pre_q = 1'b0;
    fb_q = 1'b0;
    count = 0;
    divider = 0;
    divide = 12;
  end

  // inputs of the loop

  always @(en, band, trim, hold, preset, psel, pfd_rst, div_rstb, n, powered) begin
    advance(seconds());
    running = powered && en === 1'b1 && !$isunknown(band);
    if (!$isunknown(band)) band_now = band;
    if (!$isunknown(trim)) trim_now = trim;
    hold_now = hold === 1'b1;
    preset_now = preset === 1'b1;
    if (!$isunknown(psel)) psel_now = psel;
    if (!$isunknown(n) && n >= 4'd2) divide_ratio = int'(n);
    preset_conductance = preset_now ? 1.0 / PRESET_R_OHM : 0.0;
    preset_target = preset_level(int'(psel_now));
    frequency_now = ring_frequency(state[STATES - 1]);
    if (pfd_rst === 1'b1) begin
      up = 1'b0;
      dn = 1'b0;
      resetting = 1'b0;
    end
    if (div_rstb === 1'b0) begin
      divider = 0;
      fb_q = 1'b0;
    end
    ->replan;
  end

  // phase detector, up from the reference

  always @(posedge ref_in) begin
    advance(seconds());
    if (!resetting && pfd_rst !== 1'b1) begin
      up = 1'b1;
      arm_reset();
    end
    ->replan;
  end

  // ring: wakes at each half cycle of clk_pll and at the phase detector's reset, and again whenever an
  // input moves, since the next edge follows the new frequency

  initial begin : ring
    real frequency;
    real wait_s;
    #0;
    forever begin
      frequency = frequency_now;
      wait_s = IDLE_S;
      if (frequency > 0.0 && (edge_at - phase) / frequency < wait_s) wait_s = (edge_at - phase) / frequency;
      if (resetting && reset_at - now_s < wait_s) wait_s = reset_at - now_s;
      if (wait_s < 1e-12) wait_s = 1e-12;
      fork
        #(wait_s * 1e9);
        @(replan);
      join_any
      disable fork;
      advance(seconds());
      if (resetting && now_s >= reset_at - 0.5e-12) begin
        up = 1'b0;
        dn = 1'b0;
        resetting = 1'b0;
      end
      // the wait is rounded to 1 ps, so an edge within 1 ps of its phase is taken
      frequency = frequency_now;
      if (phase >= edge_at - frequency * 1e-12) begin
        pll_q = rising_next;
        rising_next = !rising_next;
        edge_at = edge_at + 0.5;
        if (pll_q) clock_edge();
      end
    end
  end

  // clock mux
  // each side's enable moves only while its own clock is low, so clk_tile carries whole pulses of
  // either clock and, at a switch, a low of at least half a period of the clock it moves to. escape
  // clears the clk_pll side without its clock.

  logic sync_ref;
  logic enable_ref;
  logic sync_pll;
  logic enable_pll;
  wire pll_rstb = mux_rstb === 1'b1 && mux_escape !== 1'b1;
  wire ref_request = !(sel || enable_pll);
  wire pll_request = sel && !(enable_ref || mux_escape);

  always @(posedge ref_in or negedge mux_rstb) begin
    if (!mux_rstb) sync_ref <= 1'b0;
    else sync_ref <= ref_request;
  end

  always @(negedge ref_in or negedge mux_rstb) begin
    if (!mux_rstb) enable_ref <= 1'b0;
    else enable_ref <= sync_ref;
  end

  always @(posedge pll_q or negedge pll_rstb) begin
    if (!pll_rstb) sync_pll <= 1'b0;
    else sync_pll <= pll_request;
  end

  always @(negedge pll_q or negedge pll_rstb) begin
    if (!pll_rstb) enable_pll <= 1'b0;
    else enable_pll <= sync_pll;
  end

  // outputs

  assign clk_tile = (ref_in && enable_ref) || (pll_q && enable_pll);
  assign clk_pll = pll_q;
  assign clk_pre = pre_q;
  assign fb = fb_q;

`endif

endmodule

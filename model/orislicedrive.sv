// Orislicedrive: real-number model of the IP (SystemVerilog, Icarus -g2012).
//
// The logic is the product's own: the self-test sequencer rtl/seq.sv, instantiated as it is. Around it
// the analog part is modelled by its equations:
//
//   sense:  at CCLK's rise the comparator flags the segment under test when its leak at the forced
//           voltage exceeds the threshold, I_leak > I_TH (the reference ITREF through the matched
//           replica); CMP follows t_cmp later and holds until the next rise.
//   force:  a segment in TEST (TST high) is held at VFORCE = VDDH/2 by the force loop, t_force after
//           TST rises; its output devices are both off.
//   drive:  each slice drives its segment's gate G from VDDH (pull-up PMOS) or VSS (pull-down NMOS).
//           An output device's current follows the square law with its saturation current I_sat
//           and its small-signal on-resistance R_on (so V_ov = 2 I_sat R_on):
//               I(V_ds) = I_sat (2x - x^2),  x = min(1, V_ds / V_ov)
//           scaled by its gate drive s(t), which rises linearly from 0 to 1 over t_ramp once the
//           device starts (its |V_gs| past 0.3 V) and drops to 0 when it turns off.
//           The gate takes charge as a power MOSFET's gate does (the gate-charge curve): up to the
//           Miller plateau V_pl it charges C_lo = Q_gs / V_pl; on the plateau the drain swings and
//           the gate takes Q_gd at constant voltage; above it, C_hi. Per segment the state is its gate
//           voltage V and the drain's progress m (0: drain high, 1: drain low, m = plateau charge / Q_gd):
//               dQ/dt = s_pu I_pu(VDDH - V) - s_pd I_pd(V)
//               V < V_pl: dV = dQ / C_lo;  on the plateau: dm = dQ / Q_gd;  above: dV = dQ / C_hi
//           The curve depends on how many segments switch together (n = 1..4: they share one drain
//           and its pull-up), so Q_gs, V_pl, Q_gd and C_hi are given per n, for rising and falling
//           edges apart (the falling plateau sits lower).
//   delays: after a PWM edge (or an enable edge) the off-going device turns off and the on-going one
//           starts at fixed delays from the PWM edge, measured from the front end (PWM level shifter,
//           dead-time generator, tree and pre-drivers).
//
// Every parameter comes from block simulations of the transistors at one corner (benches/model.py
// writes them to a file read with +model_params=FILE, lines "name value" in SI units); without
// the file the defaults below, from the typical corner, stand.
//
// With +model_report the model prints one line for each gate edge it makes:
//   model_edge seg=I dir=rise|fall n=N t_cmd=T delay_s=D t1090_s=R
// where t_cmd is the PWM (or enable) edge that caused it, delay_s the time from it to the gate's
// 50% crossing and t1090_s the 10-90% time of the edge (90-10% for a fall).
`timescale 1ns / 1ps

module orislicedrive_model (
  input  logic PWM,
  input  logic CODE0,
  input  logic CODE1,
  input  logic TEST_EN,
  input  logic TCLK,
  input  logic RST_N,
  input  real  LEAK0_UA,   // each segment's gate leak at the forced voltage, uA
  input  real  LEAK1_UA,
  input  real  LEAK2_UA,
  input  real  LEAK3_UA,
  output real  G0,         // segment gates, V
  output real  G1,
  output real  G2,
  output real  G3,
  output logic MASK0,
  output logic MASK1,
  output logic MASK2,
  output logic MASK3,
  output logic DONE
);
  // ---------------- parameters (SI units; defaults: typical corner) ----------------
  real vddh        = 3.3;       // V
  real vforce      = 1.65;      // V, the force loop's VREF = VDDH/2
  real t_force     = 0.4e-6;    // s, TST rise to the gate at VFORCE
  real ith_ua      = 10.0;      // uA, leak threshold
  real t_cmp       = 30e-9;     // s, CCLK rise to CMP
  real td_pdoff_r  = 2.2e-9;    // s, PWM rise to the pull-down off
  real td_puon_r   = 3.8e-9;    // s, PWM rise to the pull-up starting
  real tr_pu       = 0.3e-9;    // s, pull-up gate drive ramp
  real td_puoff_f  = 2.0e-9;    // s, PWM fall to the pull-up off
  real td_pdon_f   = 3.6e-9;    // s, PWM fall to the pull-down starting
  real tr_pd       = 0.2e-9;    // s, pull-down gate drive ramp
  real isat_pu     = 40e-3;     // A
  real ron_pu      = 30.0;      // ohm
  real isat_pd     = 60e-3;     // A
  real ron_pd      = 20.0;      // ohm
  real qgs_r[1:4], vpl_r[1:4], qgd_r[1:4], chi_r[1:4];  // rising gate-charge curve per n
  real qgs_f[1:4], vpl_f[1:4], qgd_f[1:4], chi_f[1:4];  // falling
  real dt          = 1e-12;     // s, integration step

  initial begin
    for (int n = 1; n <= 4; n++) begin
      qgs_r[n] = 2.0e-12;  vpl_r[n] = 1.2;  qgd_r[n] = 3.0e-12;  chi_r[n] = 2.5e-12;
      qgs_f[n] = 2.0e-12;  vpl_f[n] = 1.1;  qgd_f[n] = 3.0e-12;  chi_f[n] = 2.5e-12;
    end
  end

  // +model_params=FILE: one "name value" a line; '#' starts a comment line. An unknown name stops
  // the run, so that a misspelt parameter is never silently left at its default.
  initial begin : read_params
    string path, name;
    real value;
    int fd, got;
    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) begin
        $display("model: cannot open %s", path);
        $fatal(1);
      end
      while (!$feof(fd)) begin
        got = $fscanf(fd, "%s %f\n", name, value);
        if (got == 2 && name.substr(0, 0) != "#") set_param(name, value);
        else if (got > 0 && name.substr(0, 0) != "#") begin
          $display("model: unreadable line in %s near '%s'", path, name);
          $fatal(1);
        end
      end
      $fclose(fd);
    end
  end

  task automatic set_param(input string name, input real value);
    case (name)
      "vddh":       vddh = value;
      "vforce":     vforce = value;
      "t_force":    t_force = value;
      "ith_ua":     ith_ua = value;
      "t_cmp":      t_cmp = value;
      "td_pdoff_r": td_pdoff_r = value;
      "td_puon_r":  td_puon_r = value;
      "tr_pu":      tr_pu = value;
      "td_puoff_f": td_puoff_f = value;
      "td_pdon_f":  td_pdon_f = value;
      "tr_pd":      tr_pd = value;
      "isat_pu":    isat_pu = value;
      "ron_pu":     ron_pu = value;
      "isat_pd":    isat_pd = value;
      "ron_pd":     ron_pd = value;
      default: begin
        // per-n gate-charge figures: qgs_r1 .. chi_f4
        bit known = 1'b0;
        for (int n = 1; n <= 4; n++) begin
          if (name == $sformatf("qgs_r%0d", n)) begin qgs_r[n] = value; known = 1'b1; end
          if (name == $sformatf("vpl_r%0d", n)) begin vpl_r[n] = value; known = 1'b1; end
          if (name == $sformatf("qgd_r%0d", n)) begin qgd_r[n] = value; known = 1'b1; end
          if (name == $sformatf("chi_r%0d", n)) begin chi_r[n] = value; known = 1'b1; end
          if (name == $sformatf("qgs_f%0d", n)) begin qgs_f[n] = value; known = 1'b1; end
          if (name == $sformatf("vpl_f%0d", n)) begin vpl_f[n] = value; known = 1'b1; end
          if (name == $sformatf("qgd_f%0d", n)) begin qgd_f[n] = value; known = 1'b1; end
          if (name == $sformatf("chi_f%0d", n)) begin chi_f[n] = value; known = 1'b1; end
        end
        if (!known) begin
          $display("model: unknown parameter %s", name);
          $fatal(1);
        end
      end
    endcase
  endtask

  // ---------------- the sequencer, as designed ----------------
  logic CMP;
  logic EN0, EN1, EN2, EN3, TST0, TST1, TST2, TST3, FEN, BYP, CCLK;
  seq u_seq (
    .TCLK(TCLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .CODE0(CODE0), .CODE1(CODE1), .CMP(CMP),
    .EN0(EN0), .EN1(EN1), .EN2(EN2), .EN3(EN3), .TST0(TST0), .TST1(TST1), .TST2(TST2), .TST3(TST3),
    .FEN(FEN), .BYP(BYP), .CCLK(CCLK),
    .MASK0(MASK0), .MASK1(MASK1), .MASK2(MASK2), .MASK3(MASK3), .DONE(DONE)
  );

  // ---------------- sense: leak of the segment under test against the threshold ----------------
  wire [3:0] tst = {TST3, TST2, TST1, TST0};
  wire [3:0] en  = {EN3, EN2, EN1, EN0};
  real i_test_ua;
  always @*
    i_test_ua = (TST0 ? LEAK0_UA : 0.0) + (TST1 ? LEAK1_UA : 0.0)
              + (TST2 ? LEAK2_UA : 0.0) + (TST3 ? LEAK3_UA : 0.0);
  initial CMP = 1'b0;
  always @(posedge CCLK) CMP <= #(t_cmp * 1e9) (i_test_ua > ith_ua);

  // ---------------- drive: gate of each segment ----------------
  // on[i]: the slice's pull-up is asked for (EN and PWM high, not in TEST); the device events
  // follow it at the front end's delays.
  wire [3:0] on = en & {4{PWM}} & ~tst;
  logic [3:0] pu_on = 4'b0000;   // pull-up driven (its gate drive ramping up or full)
  logic [3:0] pd_on = 4'b1111;   // pull-down driven
  logic [3:0] force_on = 4'b0000;
  real t_cmd[4];                 // time of the command edge behind each segment's current edge

  for (genvar i = 0; i < 4; i++) begin : g_cmd
    always @(on[i]) begin
      t_cmd[i] = $realtime * 1e-9;
      if (on[i]) begin
        pd_on[i] <= #(td_pdoff_r * 1e9) 1'b0;
        pu_on[i] <= #(td_puon_r * 1e9) 1'b1;
      end else begin
        pu_on[i] <= #(td_puoff_f * 1e9) 1'b0;
        if (!tst[i]) pd_on[i] <= #(td_pdon_f * 1e9) 1'b1;
      end
    end
    // TEST: both devices off at once, the gate forced t_force later; out of TEST the slice is OFF.
    always @(tst[i]) begin
      if (tst[i]) begin
        pd_on[i] <= 1'b0;
        pu_on[i] <= 1'b0;
        force_on[i] <= #(t_force * 1e9) 1'b1;
      end else begin
        force_on[i] <= 1'b0;
        pd_on[i] <= #(td_pdon_f * 1e9) 1'b1;
      end
    end
  end

  // Square-law output device current at V_ds, from I_sat and R_on.
  function automatic real i_dev(input real vds, input real isat, input real ron);
    real vov, x;
    if (vds <= 0.0) return 0.0;
    vov = 2.0 * isat * ron;
    x = vds / vov;
    if (x >= 1.0) return isat;
    return isat * (2.0 * x - x * x);
  endfunction

  real v[4], m[4], s_pu[4], s_pd[4];
  int  nsw;                      // segments switching together
  always @* nsw = $countones(en) == 0 ? 1 : $countones(en);

  // Edge bookkeeping for +model_report.
  bit  report;
  real t10[4], t50[4], t90[4];
  int  edge_dir[4];              // +1 rising, -1 falling, 0 none
  initial report = $test$plusargs("model_report");

  initial begin
    for (int i = 0; i < 4; i++) begin
      v[i] = 0.0; m[i] = 0.0; s_pu[i] = 0.0; s_pd[i] = 1.0; edge_dir[i] = 0;
    end
  end

  // One integration step of segment i.
  task automatic step(input int i);
    real dq, vold, lo, hi;
    int n;
    n = nsw;
    vold = v[i];
    // gate drives ramp toward their targets
    s_pu[i] = pu_on[i] ? ((tr_pu > 0.0) ? ((s_pu[i] + dt / tr_pu > 1.0) ? 1.0 : s_pu[i] + dt / tr_pu) : 1.0) : 0.0;
    s_pd[i] = pd_on[i] ? ((tr_pd > 0.0) ? ((s_pd[i] + dt / tr_pd > 1.0) ? 1.0 : s_pd[i] + dt / tr_pd) : 1.0) : 0.0;
    if (force_on[i]) begin
      v[i] = vforce;
      m[i] = 1.0;
    end else begin
      dq = (s_pu[i] * i_dev(vddh - v[i], isat_pu, ron_pu) - s_pd[i] * i_dev(v[i], isat_pd, ron_pd)) * dt;
      if (dq > 0.0) begin
        if (v[i] < vpl_r[n]) v[i] = v[i] + dq * vpl_r[n] / qgs_r[n];
        else if (m[i] < 1.0) m[i] = (m[i] + dq / qgd_r[n] > 1.0) ? 1.0 : m[i] + dq / qgd_r[n];
        else v[i] = v[i] + dq / chi_r[n];
        if (v[i] > vddh) v[i] = vddh;
      end else if (dq < 0.0) begin
        if (v[i] > vpl_f[n]) v[i] = v[i] + dq / chi_f[n];
        else if (m[i] > 0.0) m[i] = (m[i] + dq / qgd_f[n] < 0.0) ? 0.0 : m[i] + dq / qgd_f[n];
        else v[i] = v[i] + dq * vpl_f[n] / qgs_f[n];
        if (v[i] < 0.0) v[i] = 0.0;
      end
    end
    // crossings, interpolated within the step
    lo = 0.1 * vddh; hi = 0.9 * vddh;
    if (vold < lo && v[i] >= lo) begin t10[i] = t_cross(vold, v[i], lo); edge_dir[i] = 1; end
    if (vold < 0.5 * vddh && v[i] >= 0.5 * vddh) t50[i] = t_cross(vold, v[i], 0.5 * vddh);
    if (vold < hi && v[i] >= hi && edge_dir[i] == 1) begin
      t90[i] = t_cross(vold, v[i], hi);
      if (report) $display("model_edge seg=%0d dir=rise n=%0d t_cmd=%.6e delay_s=%.6e t1090_s=%.6e",
                           i, n, t_cmd[i], t50[i] - t_cmd[i], t90[i] - t10[i]);
      edge_dir[i] = 0;
    end
    if (vold > hi && v[i] <= hi) begin t90[i] = t_cross(vold, v[i], hi); edge_dir[i] = -1; end
    if (vold > 0.5 * vddh && v[i] <= 0.5 * vddh) t50[i] = t_cross(vold, v[i], 0.5 * vddh);
    if (vold > lo && v[i] <= lo && edge_dir[i] == -1) begin
      t10[i] = t_cross(vold, v[i], lo);
      if (report) $display("model_edge seg=%0d dir=fall n=%0d t_cmd=%.6e delay_s=%.6e t1090_s=%.6e",
                           i, n, t_cmd[i], t50[i] - t_cmd[i], t10[i] - t90[i]);
      edge_dir[i] = 0;
    end
  endtask

  // Time (s) at which the step from a to b crossed level c, the step ending now.
  function automatic real t_cross(input real a, input real b, input real c);
    return $realtime * 1e-9 - dt + dt * (c - a) / (b - a);
  endfunction

  // A gate is at rest when its drives are settled and it sits within 0.1 mV of where they hold it.
  function automatic bit at_rest(input int i);
    if (force_on[i]) return v[i] == vforce;
    if (pu_on[i] && pd_on[i]) return 1'b0;
    if (pu_on[i]) return s_pu[i] == 1.0 && vddh - v[i] < 1e-4 && m[i] == 1.0;
    if (pd_on[i]) return s_pd[i] == 1.0 && v[i] < 1e-4 && m[i] == 0.0;
    return 1'b1;                 // both off: the gate holds its charge
  endfunction

  // The integrator runs in steps of dt while any gate moves, and waits for a device event otherwise.
  initial begin : integrate
    bit busy;
    #0;
    forever begin
      busy = 1'b0;
      for (int i = 0; i < 4; i++) if (!at_rest(i)) busy = 1'b1;
      if (!busy) @(pu_on or pd_on or force_on);
      #(dt * 1e9);
      for (int i = 0; i < 4; i++) step(i);
      G0 = v[0]; G1 = v[1]; G2 = v[2]; G3 = v[3];
    end
  end
endmodule

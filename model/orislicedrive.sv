// Orislicedrive: real-number model of the IP (SystemVerilog, Icarus -g2012).
//
// The logic is the product's own: the self-test sequencer rtl/seq.sv, instantiated as it is. Around it
// the analog part is modelled by its equations:
//
//   sense:  at CCLK's rise the comparator flags the segment under test when its leak at the forced
//           voltage exceeds the threshold, I_leak > I_TH (the reference ITREF through the matched
//           replica); CMP follows t_cmp later and holds until the next rise.
//   force:  a segment in TEST (TST high) has both output devices off, and the force loop holds its
//           gate at VFORCE = VDDH/2 from t_force after TST rises.
//   drive:  each slice drives its segment's gate from VDDH (pull-up PMOS) or VSS (pull-down NMOS).
//           Each output device gives the current of its DC output characteristic, I_pu(V) into the
//           gate and I_pd(V) out of it at gate voltage V (tables over 0..VDDH), scaled by its gate
//           drive s(t), which rises linearly from 0 to 1 over t_ramp once the device starts (|V_gs|
//           past 0.3 V) and drops to 0 when it turns off:
//               I = s_pu I_pu(V) - s_pd I_pd(V)
//           The segment's gate is a series resistance R_g (the kit's device model carries one)
//           before its charge Q_g(V_i), V_i being the gate behind R_g:
//               V = V_i + I R_g,            C_g(V_i) dV_i/dt = I,    C_g = dQ_g/dV_i
//           Q_g(V_i) is the gate-charge curve of a segment (its Miller plateau included) while n
//           segments switch together on the shared drain, n = 1..4, a curve for rising and one for
//           falling edges. Within one table step the drive current is linear in V, so the first
//           two equations give I = (A - B V_i) / (1 + B R_g) there.
//   delays: after a PWM edge (or an enable edge) the off-going device turns off and the on-going one
//           starts at fixed delays from the edge, those of the front end (PWM level shifter,
//           dead-time generator, tree and pre-drivers).
//
// The parameters of the drive and of the threshold come from block simulations of the transistors at
// one corner: benches/model.py writes them to a file read with +model_params=FILE, lines "name value"
// in SI units (ipu_K, ipd_K at V = K VDDH / 32, and qrNkK, qfNkK at V_i = K VDDH / 32, K = 0..32).
// Two timing constants of the self-test are fixed design values, not simulated: t_force (under the
// 0.5 us of CHARGE at 8 MHz, in which the settle bench brings the gate under test to VREF) and
// t_cmp (under one TCLK cycle, within which the comparator answers: doc/crossings.md); no figure that
// the model's bench compares depends on them. Without the file the defaults below stand: a linear
// 3 pF gate behind 36 ohm, driven by 18 mA devices, enough for logic benches; the figures of a corner
// need its file.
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
  // ---------------- parameters (SI units; defaults for logic benches) ----------------
  localparam int NK = 32;       // table steps over 0..VDDH
  real vddh        = 3.3;       // V
  real vforce      = 1.65;      // V, the force loop's VREF = VDDH/2
  real t_force     = 0.4e-6;    // s, TST rise to the gate at VFORCE
  real ith_ua      = 10.0;      // uA, leak threshold
  real t_cmp       = 30e-9;     // s, CCLK rise to CMP
  real td_pdoff_r  = 2.8e-9;    // s, PWM rise to the pull-down off
  real td_puon_r   = 4.3e-9;    // s, PWM rise to the pull-up starting
  real tr_pu       = 0.3e-9;    // s, pull-up gate drive ramp
  real td_puoff_f  = 2.4e-9;    // s, PWM fall to the pull-up off
  real td_pdon_f   = 4.2e-9;    // s, PWM fall to the pull-down starting
  real tr_pd       = 0.3e-9;    // s, pull-down gate drive ramp
  real rg          = 36.0;      // ohm, gate resistance of a segment
  real ipu[0:NK], ipd[0:NK];    // A, drive currents at V = K VDDH / NK
  real qr[1:4][0:NK], qf[1:4][0:NK];  // C, gate charge at V_i = K VDDH / NK, n segments switching
  real dt          = 2e-12;     // s, integration step: a whole number of ps, the timescale's precision

  initial begin
    for (int k = 0; k <= NK; k++) begin
      ipu[k] = 18e-3 * (1.0 - real'(k) / NK);
      ipd[k] = 18e-3 * real'(k) / NK;
      for (int n = 1; n <= 4; n++) begin
        qr[n][k] = 3e-12 * vddh * real'(k) / NK;
        qf[n][k] = qr[n][k];
      end
    end
  end

  // +model_params=FILE: one "name value" a line. An unknown name or an unreadable line stops the run,
  // so that no parameter is silently left at its default.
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
        if (got == 2) set_param(name, value);
        else if (got != -1) begin
          $display("model: unreadable line in %s near '%s'", path, name);
          $fatal(1);
        end
      end
      $fclose(fd);
    end
  end

  task automatic set_param(input string name, input real value);
    int n, k;
    if      (name == "vddh")       vddh = value;
    else if (name == "vforce")     vforce = value;
    else if (name == "t_force")    t_force = value;
    else if (name == "ith_ua")     ith_ua = value;
    else if (name == "t_cmp")      t_cmp = value;
    else if (name == "td_pdoff_r") td_pdoff_r = value;
    else if (name == "td_puon_r")  td_puon_r = value;
    else if (name == "tr_pu")      tr_pu = value;
    else if (name == "td_puoff_f") td_puoff_f = value;
    else if (name == "td_pdon_f")  td_pdon_f = value;
    else if (name == "tr_pd")      tr_pd = value;
    else if (name == "rg")         rg = value;
    else if ($sscanf(name, "ipu_%d", k) == 1 && k >= 0 && k <= NK) ipu[k] = value;
    else if ($sscanf(name, "ipd_%d", k) == 1 && k >= 0 && k <= NK) ipd[k] = value;
    else if ($sscanf(name, "qr%dk%d", n, k) == 2 && n >= 1 && n <= 4 && k >= 0 && k <= NK) qr[n][k] = value;
    else if ($sscanf(name, "qf%dk%d", n, k) == 2 && n >= 1 && n <= 4 && k >= 0 && k <= NK) qf[n][k] = value;
    else begin
      $display("model: unknown parameter %s", name);
      $fatal(1);
    end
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
  // on[i]: the slice's pull-up is asked for (EN and PWM high, not in TEST). The device events follow
  // each change of it (or of TST) at the front end's delays. A device turns off whenever its turn-off
  // lands; a start lands only if no later change has come since (a pulse shorter than the delays is
  // lost, as in the front end) and the other device is off (the slice's interlock); the force only
  // if TST is still high.
  wire [3:0] on = en & {4{PWM}} & ~tst;
  logic [3:0] pu_on = 4'b0000;   // pull-up driven (its gate drive ramping up or full)
  logic [3:0] pd_on = 4'b1111;   // pull-down driven
  logic [3:0] force_on = 4'b0000;
  int  gen[4] = '{0, 0, 0, 0};   // changes of each slice's command so far
  real t_cmd[4];                 // time of the command edge behind each segment's current edge

  task automatic pd_off_at(input int i, input int g, input real d);
    #(d * 1e9) if (gen[i] == g) pd_on[i] = 1'b0;
  endtask
  task automatic pu_start_at(input int i, input int g, input real d);
    #(d * 1e9) if (gen[i] == g && on[i] && !pd_on[i]) pu_on[i] = 1'b1;
  endtask
  task automatic pu_off_at(input int i, input real d);
    #(d * 1e9) if (!on[i]) pu_on[i] = 1'b0;
  endtask
  task automatic pd_start_at(input int i, input int g, input real d);
    #(d * 1e9) if (gen[i] == g && !on[i] && !tst[i] && !pu_on[i]) pd_on[i] = 1'b1;
  endtask
  task automatic force_at(input int i, input int g, input real d);
    #(d * 1e9) if (gen[i] == g && tst[i]) force_on[i] = 1'b1;
  endtask

  for (genvar i = 0; i < 4; i++) begin : g_cmd
    always @(on[i] or tst[i]) begin
      gen[i] = gen[i] + 1;
      t_cmd[i] = $realtime * 1e-9;
      if (tst[i]) begin
        // TEST: both devices off at once, the gate forced t_force later
        pd_on[i] = 1'b0;
        pu_on[i] = 1'b0;
        fork force_at(i, gen[i], t_force); join_none
      end else begin
        force_on[i] = 1'b0;
        if (on[i]) begin
          fork pd_off_at(i, gen[i], td_pdoff_r); pu_start_at(i, gen[i], td_puon_r); join_none
        end else begin
          fork pu_off_at(i, td_puoff_f); pd_start_at(i, gen[i], td_pdon_f); join_none
        end
      end
    end
  end

  real vi[4], v[4], ig[4], s_pu[4], s_pd[4];
  int  nsw;                      // segments switching together
  always @* nsw = $countones(en) == 0 ? 1 : $countones(en);

  // Edge bookkeeping for +model_report.
  bit  report;
  real t10[4], t50[4], t90[4];
  int  edge_dir[4];              // +1 rising, -1 falling, 0 none
  initial report = $test$plusargs("model_report");

  initial begin
    for (int i = 0; i < 4; i++) begin
      vi[i] = 0.0; v[i] = 0.0; ig[i] = 0.0; s_pu[i] = 0.0; s_pd[i] = 1.0; edge_dir[i] = 0;
    end
  end

  // Table step holding voltage x, and the position within it.
  function int kstep(input real x);
    int k;
    k = $rtoi(x / vddh * NK);
    if (x < 0.0) k = 0;
    if (k > NK - 1) k = NK - 1;
    return k;
  endfunction

  // The drive current I = s_pu I_pu(V) - s_pd I_pd(V), V = V_i + I R_g: three passes, each taking
  // the drive as linear (A - B V) within the table step of the last estimate of V.
  function real drive_current(input int i);
    real h, x, a, b, cur;
    int k;
    h = vddh / NK;
    cur = ig[i];
    for (int pass = 0; pass < 3; pass++) begin
      x = vi[i] + cur * rg;
      k = kstep(x);
      // I(V) = I(V_k) + slope (V - V_k) within step k; A - B V with B = -slope
      b = -(s_pu[i] * (ipu[k + 1] - ipu[k]) - s_pd[i] * (ipd[k + 1] - ipd[k])) / h;
      a = s_pu[i] * ipu[k] - s_pd[i] * ipd[k] + b * k * h;
      cur = (a - b * vi[i]) / (1.0 + b * rg);
    end
    return cur;
  endfunction

  // One integration step of segment i.
  task step(input int i);
    real vold, lo, hi, h, c;
    int n, k;
    n = nsw;
    h = vddh / NK;
    vold = v[i];
    // gate drives ramp toward their targets
    s_pu[i] = !pu_on[i] ? 0.0 : (tr_pu <= 0.0 || s_pu[i] + dt / tr_pu >= 1.0) ? 1.0 : s_pu[i] + dt / tr_pu;
    s_pd[i] = !pd_on[i] ? 0.0 : (tr_pd <= 0.0 || s_pd[i] + dt / tr_pd >= 1.0) ? 1.0 : s_pd[i] + dt / tr_pd;
    if (force_on[i]) begin
      vi[i] = vforce;
      ig[i] = 0.0;
    end else begin
      ig[i] = (s_pu[i] == 0.0 && s_pd[i] == 0.0) ? 0.0 : drive_current(i);
      k = kstep(vi[i]);
      c = ig[i] >= 0.0 ? (qr[n][k + 1] - qr[n][k]) / h : (qf[n][k + 1] - qf[n][k]) / h;
      vi[i] = vi[i] + ig[i] * dt / c;
    end
    v[i] = vi[i] + ig[i] * rg;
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
  function real t_cross(input real a, input real b, input real c);
    return $realtime * 1e-9 - dt + dt * (c - a) / (b - a);
  endfunction

  // A gate is at rest when its drives are settled and it sits within 1 mV of where they hold it.
  function bit at_rest(input int i);
    if (force_on[i]) return v[i] == vforce;
    if (pu_on[i] && pd_on[i]) return 1'b0;
    if (pu_on[i]) return s_pu[i] == 1.0 && vddh - v[i] < 1e-3;
    if (pd_on[i]) return s_pd[i] == 1.0 && v[i] < 1e-3;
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
      for (int i = 0; i < 4; i++) if (!at_rest(i)) step(i);
      G0 = v[0]; G1 = v[1]; G2 = v[2]; G3 = v[3];
    end
  end
endmodule

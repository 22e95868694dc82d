// Self-checking bench of the self-test sequencer (module seq) around the real-number model of the IP
// (model/orislicedrive.sv, module orislicedrive_model, which instantiates seq as u_seq). Icarus -g2012.
// The same bench runs on the RTL (rtl/seq.sv) and on the synthesised netlist (build/seq/seq.v with
// the kit's cell models): benches/seq_tb.py compiles it with one or the other.
//
// It drives the model's pins (TCLK 8 MHz, stoppable; PWM 10 MHz, edges 13 ns off TCLK's) and checks at
// the model's outputs: MASK0..3, DONE and the gates G0..G3 (on above 0.3 V; a driven gate reaches
// VDDH; a gate under test sits at VFORCE). What no pin shows it reads through hierarchical references:
// seq's outputs EN, TST, FEN, BYP, CCLK (dut.u_seq, ports of seq in both views) and the model's
// pull-up and pull-down states of each slice (dut.pu_on, dut.pd_on: both on is an overlap).
//
// Cases: power-on and reset; a test for each of the 16 leak patterns (20 uA or 1000 uA against healthy
// 0 or 5 uA), each followed by the drive at every CODE for its mask; retests; aborts (TEST_EN falling
// with TCLK running) in the synchroniser, the warm-up and every phase of each segment's test (CHARGE,
// SENSE, COMPARE, WRITE of segments 0-3), each checking that every TST, FEN, BYP and CCLK is low
// 1 ps after the fall and the bits written so far are kept; TCLK stopped after DONE and mid-test
// (with an abort in CHARGE of segment 2); CODE changed while PWM is high. (Twelve slips of rtl/seq.sv
// tried on scratch copies, each keeping one TST high after TEST_EN's fall in CHARGE, SENSE or COMPARE
// of one segment, all fail checks here: doc/failures.md, "The model and the sequencer's bench".) A
// test's expected outputs are built cycle by cycle from the architecture (expect_test) and compared
// with what seq shows just after and just before each TCLK rise. Monitors run throughout (drive only after a
// finished test and with TEST_EN low; test outputs only with TEST_EN high; no flagged segment forced;
// no masked gate rising or on; no gate on without its EN or TST; no overlap; no mask bit cleared
// without RST_N; no unknown output after the first reset).
//
// Each failed check prints one line starting "FAIL" (a monitor counts one failure a violation, from
// its start to its end). The run ends with the line "failures = N"; no other line it prints holds
// '=', so that the command bench reads exactly one figure. A run that does not reach its end (the
// time-out below, in simulated time) stops with $fatal, so that no figure is printed.
//
// Cases of two faults this bench found in the model (doc/failures.md, "The model and the sequencer's
// bench"), both mended there: its device events were transport delays, which a later command did not
// cancel. They run last, each under a name that starts "model fault":
//   M1  an EN pulse shorter than 1.8 ns: CODE 0 to 3 at 49 ns into the 50 ns PWM high left the
//       pull-up and pull-down of slices 1-3 both on; TEST_EN falling 0.5 ns before PWM falls, after a
//       test at CODE 3, did the same to all four slices.
//   M2  TST high for less than t_force (400 ns): an abort at rise 6 (165 ns into CHARGE of segment 0)
//       let the force land after TST had fallen, and G0 stayed at VFORCE with the slice OFF.
// In the gate-level run the zero-delay netlist also pulses an EN for zero time where two CODE bits
// change at once, which showed M1 in some CODE-change cases.
//
// +model_dt=S sets the model's integration step (its variable dt, 2 ps in the model) to S seconds;
// the bench sets 20 ps unless told. The shortest time constant of the model's default parameters is
// some 0.66 ns (the gate's 3 pF behind its 36 ohm and a driver of 18 mA at full swing, 183 ohm),
// against which a 20 ps explicit step stays stable and without overshoot, and the bench judges the gates only
// against 0.3 V, VFORCE and VDDH with nanoseconds of margin. A run at +model_dt=1e-12 takes about
// twenty times as long; its result is recorded in doc/runtimes.md.
`timescale 1ns / 1ps

module seq_tb;
  localparam real TCLK_HALF = 62.5;  // ns: TCLK at 8 MHz
  localparam real TCLK_PER  = 2.0 * TCLK_HALF;
  localparam real PWM_HALF  = 50.0;  // ns: PWM at 10 MHz, 50 %
  localparam real PWM_PHASE = 13.0;  // ns: PWM's edges sit this far off TCLK's grid
  localparam real V_ON      = 0.3;   // V: a device counts as on when its gate is above this
  localparam real V_MARGIN  = 0.05;  // V: a driven gate reaches VDDH less this within a PWM half-period
  localparam real V_FORCE_TOL = 1e-3;// V: a forced gate within this of VFORCE
  localparam real T_OFF     = 15.0;  // ns: a gate falls below V_ON within this once its drive or force ends
  localparam real SETTLE    = 0.001; // ns (1 ps): logic outputs are read this long after an input edge
  localparam real T_LIMIT   = 5.0e6; // ns: the whole run must end within 5 ms of simulated time

  // ---------------- the model and its pins ----------------
  logic PWM = 1'b0, CODE0 = 1'b0, CODE1 = 1'b0, TEST_EN = 1'b0, TCLK = 1'b0;
  logic RST_N;  // unknown at power-on, then low
  real  LEAK0_UA = 0.0, LEAK1_UA = 0.0, LEAK2_UA = 0.0, LEAK3_UA = 0.0;
  real  G0, G1, G2, G3;
  wire  MASK0, MASK1, MASK2, MASK3, DONE;

  orislicedrive_model dut (
    .PWM(PWM), .CODE0(CODE0), .CODE1(CODE1), .TEST_EN(TEST_EN), .TCLK(TCLK), .RST_N(RST_N),
    .LEAK0_UA(LEAK0_UA), .LEAK1_UA(LEAK1_UA), .LEAK2_UA(LEAK2_UA), .LEAK3_UA(LEAK3_UA),
    .G0(G0), .G1(G1), .G2(G2), .G3(G3),
    .MASK0(MASK0), .MASK1(MASK1), .MASK2(MASK2), .MASK3(MASK3), .DONE(DONE));

  wire [3:0] mask = {MASK3, MASK2, MASK1, MASK0};
  wire [3:0] en   = {dut.u_seq.EN3, dut.u_seq.EN2, dut.u_seq.EN1, dut.u_seq.EN0};
  wire [3:0] tst  = {dut.u_seq.TST3, dut.u_seq.TST2, dut.u_seq.TST1, dut.u_seq.TST0};
  wire       fen  = dut.u_seq.FEN;
  wire       byp  = dut.u_seq.BYP;
  wire       cclk = dut.u_seq.CCLK;
  wire [3:0] overlap = dut.pu_on & dut.pd_on;

  real vddh, vforce;  // read from the model once its parameters stand

  // ---------------- failures ----------------
  int    failures = 0, checks = 0, in_model_faults = 0;
  string scen = "power-on";
  bit    watch_x = 1'b0;  // outputs must be known from the end of the first reset

  function automatic string state();
    return $sformatf("(TEST_EN %b DONE %b MASK %b EN %b TST %b FEN %b BYP %b CCLK %b; G %.3f %.3f %.3f %.3f V)",
                     TEST_EN, DONE, mask, en, tst, fen, byp, cclk, G0, G1, G2, G3);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.3f ns [%s] %s %s", $realtime, scen, what, state());
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---------------- stimulus: clocks, leaks, code ----------------
  bit tclk_run = 1'b0;  // TCLK toggles on a fixed 62.5 ns grid while this is set, else holds its level
  always #(TCLK_HALF) if (tclk_run) TCLK = ~TCLK;

  bit pwm_run = 1'b0;   // PWM toggles while this is set; cleared, it goes low at its next edge
  initial begin
    #(PWM_PHASE);
    forever #(PWM_HALF) PWM = pwm_run ? ~PWM : 1'b0;
  end

  task automatic set_leaks(input real l0, l1, l2, l3);
    LEAK0_UA = l0; LEAK1_UA = l1; LEAK2_UA = l2; LEAK3_UA = l3;
  endtask

  task automatic set_code(input int c);
    {CODE1, CODE0} = 2'(c);
  endtask

  // Stop TCLK at a level: the next edge to that level, then no more toggles.
  task automatic stop_tclk(input logic level);
    if (TCLK !== level) begin
      if (level) @(posedge TCLK); else @(negedge TCLK);
    end
    tclk_run = 1'b0;
  endtask

  // ---------------- expected behaviour ----------------
  // The drive: the first CODE+1 segments whose MASK bit is 0, in order 0..3.
  function automatic logic [3:0] sel_of(input logic [3:0] m, input int code);
    int left;
    left = code + 1;
    sel_of = 4'b0000;
    for (int i = 0; i < 4; i++)
      if (!m[i] && left > 0) begin
        sel_of[i] = 1'b1;
        left--;
      end
  endfunction

  // What seq shows after the k-th TCLK rise since TEST_EN's rise (held until rise k+1), for a test
  // from mask m0 in which the segments in leaky exceed the threshold: rises 1-2 the synchroniser, 3-4
  // warm-up (FEN), then for each segment whose bit is 0, in order: CHARGE 4 (TST, BYP), SENSE 8 (TST),
  // COMPARE 1 (TST, CCLK), WRITE 1 (the bit written at its rise); DONE at the next rise, FEN low.
  typedef struct packed {
    logic [3:0] tst;
    logic       byp, cclk, fen, done;
    logic [3:0] mask;
  } snap_t;
  snap_t exp_tr[1:80];
  int    exp_forced[1:80];  // segment whose gate must sit at VFORCE before rise k+1 (last SENSE cycle), or -1

  function automatic snap_t snap(input logic [3:0] t, input logic b, c, f, d, input logic [3:0] m);
    snap_t s;
    s.tst = t; s.byp = b; s.cclk = c; s.fen = f; s.done = d; s.mask = m;
    return s;
  endfunction

  function automatic snap_t now_snap();
    return snap(tst, byp, cclk, fen, DONE, mask);
  endfunction

  function automatic string show(input snap_t s);
    return $sformatf("TST %b BYP %b CCLK %b FEN %b DONE %b MASK %b", s.tst, s.byp, s.cclk, s.fen, s.done, s.mask);
  endfunction

  // Fills exp_tr[1..K+2] and returns K, the rise at which DONE rises (61 with no bit set before).
  function automatic int expect_test(input logic [3:0] m0, input logic [3:0] leaky);
    logic [3:0] m;
    int k;
    m = m0;
    for (k = 1; k <= 80; k++) exp_forced[k] = -1;
    exp_tr[1] = snap(4'b0, 0, 0, 0, 0, m);
    exp_tr[2] = exp_tr[1];
    exp_tr[3] = snap(4'b0, 0, 0, 1, 0, m);
    exp_tr[4] = exp_tr[3];
    k = 5;
    for (int s = 0; s < 4; s++)
      if (!m0[s]) begin
        repeat (4) exp_tr[k++] = snap(4'(1 << s), 1, 0, 1, 0, m);
        repeat (8) exp_tr[k++] = snap(4'(1 << s), 0, 0, 1, 0, m);
        exp_forced[k - 1] = s;
        exp_tr[k++] = snap(4'(1 << s), 0, 1, 1, 0, m);
        m[s] = leaky[s];
        exp_tr[k++] = snap(4'b0, 0, 0, 1, 0, m);
      end
    exp_tr[k] = snap(4'b0, 0, 0, 0, 1, m);
    exp_tr[k + 1] = exp_tr[k];
    exp_tr[k + 2] = exp_tr[k];
    return k;
  endfunction

  // The phase under way between TCLK rises k and k+1 of the test in exp_tr, read from exp_tr as
  // expect_test built it: 0 CHARGE (TST, BYP), 1 SENSE (TST), 2 COMPARE (TST, CCLK), 3 WRITE (the
  // cycle after COMPARE); -1 in the synchroniser, the warm-up or after DONE. seg_at gives the
  // segment whose test that phase belongs to (-1 outside a segment's test).
  function automatic int seg_at(input int k);
    snap_t s, sp;
    logic [3:0] t, tp;
    s = exp_tr[k];
    sp = exp_tr[k > 1 ? k - 1 : 1];
    t = s.tst;
    tp = (k > 1 && sp.cclk) ? sp.tst : 4'b0;
    seg_at = -1;
    for (int i = 0; i < 4; i++)
      if (t[i] || tp[i]) seg_at = i;
  endfunction

  function automatic int phase_at(input int k);
    snap_t s;
    s = exp_tr[k];
    if (s.tst != 4'b0) return s.byp ? 0 : (s.cclk ? 2 : 1);
    if (seg_at(k) >= 0) return 3;
    return -1;
  endfunction

  function automatic string phase_name(input int ph);
    case (ph)
      0: return "CHARGE";
      1: return "SENSE";
      2: return "COMPARE";
      default: return "WRITE";
    endcase
  endfunction

  function automatic string phase_text(input int k);
    snap_t s;
    if (phase_at(k) >= 0) return $sformatf("in %s of segment %0d", phase_name(phase_at(k)), seg_at(k));
    s = exp_tr[k];
    if (s.done) return "after DONE";
    return s.fen ? "in the warm-up" : "in the synchroniser";
  endfunction

  // ---------------- monitors ----------------
  // The drive only after a finished test and with TEST_EN low; test outputs only with TEST_EN high;
  // never two segments forced, never a flagged one. Each read 1 ps after it starts (zero-delay
  // evaluation order is no violation).
  wire drive_bad  = (en != 4'b0) && (!DONE || TEST_EN);
  wire test_bad   = !TEST_EN && (tst != 4'b0 || fen || byp || cclk);
  wire two_forced = (tst & (tst - 4'd1)) != 4'b0;
  wire masked_forced = (tst & mask) != 4'b0;
  wire any_x = (^{en, tst, fen, byp, cclk, mask, DONE}) === 1'bx;  // not $isunknown (doc/failures.md)

  wire [4:0] logic_bad = {any_x & watch_x, masked_forced, two_forced, test_bad, drive_bad};

  function automatic string logic_rule(input int r);
    case (r)
      0: return "EN high while DONE is low or TEST_EN is high";
      1: return "TST, FEN, BYP or CCLK high while TEST_EN is low";
      2: return "two segments forced at once";
      3: return "a flagged segment forced";
      default: return "an output of seq unknown";
    endcase
  endfunction

  for (genvar r = 0; r < 5; r++) begin : g_logic
    always @(posedge logic_bad[r]) begin
      #(SETTLE);
      if (logic_bad[r]) fail(logic_rule(r));
    end
  end

  // Only RST_N clears a mask bit.
  for (genvar i = 0; i < 4; i++) begin : g_mask
    always @(negedge mask[i]) if (RST_N === 1'b1) fail($sformatf("MASK%0d cleared with RST_N high", i));
    always @(posedge overlap[i]) fail($sformatf("slice %0d: pull-up and pull-down both on (overlap)", i));
  end

  // Gates. Each gate is judged at every value the model gives it: never above VDDH; on (above V_ON)
  // only while its EN or TST is high or within T_OFF of their fall, and under test no higher than
  // VFORCE; while its MASK bit is set never rising, and below V_ON from T_OFF after the bit rose.
  // Window figures for the cases: highest and lowest value, and full swings (VDDH - V_MARGIN after
  // being below V_ON).
  real     gmax[4], gmin[4], gprev[4];
  int      swings[4];
  bit      was_high[4];
  realtime t_en_fall[4], t_tst_fall[4], t_mask_rise[4];
  bit      bad_over[4], bad_on[4], bad_rise[4], bad_masked[4];

  initial for (int i = 0; i < 4; i++) begin
    gmax[i] = 0.0; gmin[i] = 0.0; gprev[i] = 0.0; swings[i] = 0; was_high[i] = 1'b0;
    t_en_fall[i] = -1.0e9; t_tst_fall[i] = -1.0e9; t_mask_rise[i] = -1.0e9;
    bad_over[i] = 1'b0; bad_on[i] = 1'b0; bad_rise[i] = 1'b0; bad_masked[i] = 1'b0;
  end

  for (genvar i = 0; i < 4; i++) begin : g_times
    always @(negedge en[i]) t_en_fall[i] = $realtime;
    always @(negedge tst[i]) t_tst_fall[i] = $realtime;
    always @(posedge mask[i]) t_mask_rise[i] = $realtime;
  end

  // Static (not automatic): it runs at every integration step of a moving gate, and never waits.
  realtime gs_t;
  bit      gs_allowed, gs_c;
  task gate_seen(input int i, input real v);
    gs_t = $realtime;
    if (v > gmax[i]) gmax[i] = v;
    if (v < gmin[i]) gmin[i] = v;
    if (!was_high[i] && v > vddh - V_MARGIN) begin
      was_high[i] = 1'b1;
      swings[i]++;
    end else if (was_high[i] && v < V_ON) was_high[i] = 1'b0;

    gs_c = v > vddh + 1e-3;
    if (gs_c && !bad_over[i]) fail($sformatf("G%0d at %.4f V, above VDDH", i, v));
    bad_over[i] = gs_c;

    gs_allowed = en[i] === 1'b1 || gs_t - t_en_fall[i] < T_OFF
           || ((tst[i] === 1'b1 || gs_t - t_tst_fall[i] < T_OFF) && v <= vforce + V_FORCE_TOL);
    gs_c = v > V_ON && !gs_allowed;
    if (gs_c && !bad_on[i]) fail($sformatf("G%0d on (%.3f V) without its EN or TST", i, v));
    bad_on[i] = gs_c;

    gs_c = mask[i] === 1'b1 && v > gprev[i] + 1e-6;
    if (gs_c && !bad_rise[i]) fail($sformatf("masked G%0d rises (%.4f V to %.4f V)", i, gprev[i], v));
    bad_rise[i] = gs_c;

    gs_c = mask[i] === 1'b1 && v > V_ON && gs_t - t_mask_rise[i] >= T_OFF;
    if (gs_c && !bad_masked[i]) fail($sformatf("masked G%0d on (%.3f V)", i, v));
    bad_masked[i] = gs_c;
    gprev[i] = v;
  endtask

  // Each gate is judged again T_OFF after its EN or TST falls and after its MASK bit rises, so that a
  // gate left on when its permission ends is seen without a new value.
  for (genvar i = 0; i < 4; i++) begin : g_recheck
    always @(negedge en[i] or negedge tst[i] or posedge mask[i])
      fork
        begin
          #(T_OFF + 0.01);
          gate_seen(i, gate(i));
        end
      join_none
  end
  always @(G0) gate_seen(0, G0);
  always @(G1) gate_seen(1, G1);
  always @(G2) gate_seen(2, G2);
  always @(G3) gate_seen(3, G3);

  function automatic real gate(input int i);
    case (i)
      0: gate = G0;
      1: gate = G1;
      2: gate = G2;
      default: gate = G3;
    endcase
  endfunction

  task automatic window_start();
    for (int i = 0; i < 4; i++) begin
      gmax[i] = gate(i);
      gmin[i] = gate(i);
      swings[i] = 0;
      was_high[i] = gate(i) > vddh - V_MARGIN;
    end
  endtask

  // No gate on now, and none on since the window started.
  task automatic check_all_off(input string what);
    for (int i = 0; i < 4; i++)
      check(gmax[i] < V_ON && gate(i) < V_ON,
            $sformatf("%s: G%0d on (now %.3f V, highest %.3f V)", what, i, gate(i), gmax[i]));
  endtask

  // ---------------- case steps ----------------
  // Power-on reset, or a reset between cases: RST_N low for a few TCLK cycles.
  task automatic reset_ip();
    RST_N = 1'b0;
    #(SETTLE);
    check(mask === 4'b0 && DONE === 1'b0 && tst === 4'b0 && fen === 1'b0 && byp === 1'b0
          && cclk === 1'b0 && en === 4'b0, "RST_N low: MASK 0000, DONE 0, TST 0, FEN BYP CCLK 0, no EN");
    #(3 * TCLK_PER);
    check(mask === 4'b0 && DONE === 1'b0 && tst === 4'b0 && fen === 1'b0 && en === 4'b0,
          "RST_N held low: all outputs stay at reset");
    @(negedge TCLK);
    #(TCLK_HALF / 2) RST_N = 1'b1;
    watch_x = 1'b1;
  endtask

  // One self-test with TCLK running: TEST_EN rises te_ns after a TCLK rise, every cycle is compared
  // with expect_test, and TEST_EN stays high. With stop_k > 0, TCLK stops (at stop_level) after rise
  // stop_k for stop_ns and then runs on: the outputs must hold meanwhile. With te_ns < 0, TCLK is
  // stopped when the task starts: TEST_EN rises at once, and TCLK runs again -te_ns later.
  task automatic run_test(input logic [3:0] leaky, input real te_ns,
                          input int stop_k = 0, input real stop_ns = 0.0, input logic stop_level = 1'b0);
    logic [3:0] m0, forced;
    int K, bad, n;
    realtime t_te, t_done;
    snap_t s;
    m0 = mask;
    K = expect_test(m0, leaky);
    n = 0;
    for (int i = 0; i < 4; i++) if (!m0[i]) n++;
    if (te_ns >= 0.0) begin
      @(posedge TCLK);
      #(te_ns);
    end
    TEST_EN = 1'b1;
    t_te = $realtime;
    #(SETTLE);
    check(DONE === 1'b0, "DONE low at once on TEST_EN's rise");
    check(en === 4'b0, "drive stopped at once on TEST_EN's rise");
    if (te_ns < 0.0) begin
      #(-te_ns);
      check(now_snap() === exp_tr[1], $sformatf("TEST_EN high, TCLK stopped: no test yet (%s)", show(now_snap())));
      tclk_run = 1'b1;
    end
    bad = 0;
    t_done = -1.0;
    for (int k = 1; k <= K + 2; k++) begin
      @(posedge TCLK);
      #1.0;
      s = now_snap();
      if (s !== exp_tr[k]) begin
        bad++;
        if (bad <= 3) $display("  [%s] after TCLK rise %0d: %s, want %s", scen, k, show(s), show(exp_tr[k]));
      end
      if (k == K && DONE === 1'b1) t_done = $realtime - 1.0;
      if (k == stop_k) begin
        stop_tclk(stop_level);
        window_start();
        #(stop_ns);
        s = now_snap();
        check(s === exp_tr[k], $sformatf("TCLK stopped %.0f ns after rise %0d: outputs held (%s, want %s)",
                                         stop_ns, k, show(s), show(exp_tr[k])));
        s = exp_tr[k];
        forced = s.tst;
        for (int i = 0; i < 4; i++)
          if (!forced[i])
            check(gmax[i] < V_ON, $sformatf("TCLK stopped: G%0d stays off (highest %.3f V)", i, gmax[i]));
        tclk_run = 1'b1;
        continue;
      end
      #(TCLK_PER - 3.0);
      s = now_snap();
      if (s !== exp_tr[k]) begin
        bad++;
        if (bad <= 3) $display("  [%s] before TCLK rise %0d: %s, want %s", scen, k + 1, show(s), show(exp_tr[k]));
      end
      if (exp_forced[k] >= 0)
        for (int i = 0; i < 4; i++)
          if (i == exp_forced[k])
            check(gate(i) > vforce - V_FORCE_TOL && gate(i) < vforce + V_FORCE_TOL,
                  $sformatf("G%0d at VFORCE %.3f V in its last SENSE cycle (%.4f V)", i, vforce, gate(i)));
          else
            check(gate(i) < V_ON, $sformatf("G%0d off while G%0d is tested (%.3f V)", i, exp_forced[k], gate(i)));
    end
    check(bad == 0, $sformatf("sequence from MASK %b, leaks %b: %0d of %0d TCLK cycles differ (first ones above)",
                              m0, leaky, bad, 2 * (K + 2)));
    check(mask === (m0 | (leaky & ~m0)), $sformatf("MASK %b after the test, want %b", mask, m0 | (leaky & ~m0)));
    check(t_done > 0.0, $sformatf("DONE rises at TCLK rise %0d (%0d segments tested)", K, n));
    if (n == 4 && stop_k == 0)
      check(t_done - t_te < 8000.0, $sformatf("DONE %.1f ns after TEST_EN's rise, under 8 us", t_done - t_te));
  endtask

  // TEST_EN low after a finished test: DONE stays, the drive starts at once.
  task automatic end_test();
    @(negedge PWM);
    #5.0 TEST_EN = 1'b0;
    #(SETTLE);
    check(DONE === 1'b1, "DONE stays high when TEST_EN falls after the test");
    check(en === sel_of(mask, {CODE1, CODE0}),
          $sformatf("drive at once on TEST_EN's fall: EN %b, want %b", en, sel_of(mask, {CODE1, CODE0})));
  endtask

  // The drive at one CODE (set while PWM is low), one PWM period: the selected gates reach VDDH while
  // PWM is high and fall below V_ON while it is low; the others stay below V_ON.
  task automatic drive_period(input int code);
    logic [3:0] want;
    set_code(code);
    want = sel_of(mask, code);
    #(SETTLE);
    check(en === want, $sformatf("CODE %0d, MASK %b: EN %b, want %b", code, mask, en, want));
    @(posedge PWM);
    window_start();
    #(PWM_HALF - 1.0);
    for (int i = 0; i < 4; i++)
      if (want[i])
        check(gate(i) > vddh - V_MARGIN,
              $sformatf("CODE %0d, MASK %b: G%0d at %.3f V at the end of PWM high, want VDDH", code, mask, i, gate(i)));
      else
        check(gmax[i] < V_ON,
              $sformatf("CODE %0d, MASK %b: G%0d on (%.3f V), not selected", code, mask, i, gmax[i]));
    @(negedge PWM);
    #(PWM_HALF - 1.0);
    for (int i = 0; i < 4; i++) begin
      check(gate(i) < V_ON,
            $sformatf("CODE %0d, MASK %b: G%0d at %.3f V at the end of PWM low", code, mask, i, gate(i)));
      check(swings[i] == int'(want[i]),
            $sformatf("CODE %0d, MASK %b: G%0d swung %0d times in one PWM period, want %0d",
                      code, mask, i, swings[i], want[i]));
    end
  endtask

  task automatic drive_every_code();
    for (int c = 0; c < 4; c++) drive_period(c);
  endtask

  // With TEST_EN high after a finished test (or before any) no gate is driven, PWM running.
  task automatic quiet(input real ns, input string what);
    window_start();
    #(ns);
    check_all_off(what);
    check(en === 4'b0, $sformatf("%s: EN %b", what, en));
  endtask

  // Abort: TEST_EN falls 40 ns after TCLK rise k of a test from mask m0 (leaks: leaky), TCLK
  // running. Every TST (the one of the segment under test among them), FEN, BYP and CCLK is low
  // 1 ps (SETTLE) after the fall, with no TCLK edge; the bits written so far stay; from rise 3 on
  // (the sequence has left IDLE) DONE stays low and nothing drives; before it the request never
  // reached the phase machine and the last result stands. Each abort in a phase of a segment's test
  // is marked in aborted (bit 4 * segment + phase, phases numbered as in phase_at).
  logic [15:0] aborted = 16'b0;

  task automatic abort_at(input int k_abort, input logic [3:0] leaky);
    logic [3:0] m0, m_want;
    logic done0;
    int K, seg, ph;
    string where;
    snap_t s;
    m0 = mask;
    done0 = DONE;
    K = expect_test(m0, leaky);
    ph = phase_at(k_abort);
    seg = seg_at(k_abort);
    where = phase_text(k_abort);
    @(posedge TCLK);
    #(20.0) TEST_EN = 1'b1;
    repeat (k_abort) @(posedge TCLK);
    #(40.0);
    check(now_snap() === exp_tr[k_abort],
          $sformatf("before the abort at rise %0d (%s): %s, want %s", k_abort, where, show(now_snap()),
                    show(exp_tr[k_abort])));
    s = exp_tr[k_abort];
    m_want = s.mask;
    TEST_EN = 1'b0;
    #(SETTLE);
    check(tst === 4'b0 && fen === 1'b0 && byp === 1'b0 && cclk === 1'b0,
          $sformatf("abort at rise %0d %s: TST, FEN, BYP, CCLK low at once", k_abort, where));
    check(mask === m_want,
          $sformatf("abort at rise %0d %s: MASK %b, want %b (bits written so far)", k_abort, where, mask, m_want));
    if (ph >= 0) aborted[4 * seg + ph] = 1'b1;
    if (k_abort >= 3) begin
      check(DONE === 1'b0, $sformatf("abort at rise %0d: DONE stays low", k_abort));
      check(en === 4'b0, $sformatf("abort at rise %0d: nothing drives", k_abort));
      #(T_OFF);
      quiet(1000.0, $sformatf("1 us after the abort at rise %0d, PWM running", k_abort));
      check(DONE === 1'b0 && mask === m_want && fen === 1'b0,
            $sformatf("1 us after the abort at rise %0d: DONE low, MASK %b kept, no test", k_abort, m_want));
    end else begin
      check(DONE === done0, $sformatf("request withdrawn at rise %0d, before the sequence left IDLE: DONE back to %b",
                                      k_abort, done0));
      check(en === (done0 ? sel_of(mask, {CODE1, CODE0}) : 4'b0),
            $sformatf("request withdrawn at rise %0d: EN %b, the last result's drive", k_abort, en));
      if (done0) drive_period({CODE1, CODE0});
      else quiet(1000.0, $sformatf("request withdrawn at rise %0d before any result", k_abort));
    end
  endtask

  // CODE changed from c1 to c2 off_ns after a PWM rise (mask as it stands, drive on). Gates that stay
  // selected stay at VDDH and keep switching; a newly selected one gives a shortened first pulse; a
  // deselected one falls below V_ON within T_OFF and stays there; masked ones never rise (monitor).
  task automatic code_change(input int c1, c2, input real off_ns);
    logic [3:0] s1, s2;
    real low_after[4];
    s1 = sel_of(mask, c1);
    s2 = sel_of(mask, c2);
    @(negedge PWM);
    set_code(c1);
    @(posedge PWM);
    window_start();
    #(off_ns);
    if (off_ns >= 10.0)
      for (int i = 0; i < 4; i++)
        if (s1[i]) check(gate(i) > vddh - V_MARGIN,
                         $sformatf("CODE %0d: G%0d at VDDH before the change (%.3f V)", c1, i, gate(i)));
    window_start();
    set_code(c2);
    #(SETTLE);
    check(en === s2, $sformatf("CODE %0d to %0d with PWM high, MASK %b: EN %b, want %b", c1, c2, mask, en, s2));
    #(T_OFF);
    for (int i = 0; i < 4; i++) begin
      if (s1[i] && !s2[i])
        check(gate(i) < V_ON, $sformatf("CODE %0d to %0d: deselected G%0d off within %.0f ns (%.3f V)",
                                        c1, c2, i, T_OFF, gate(i)));
      if (s1[i] && s2[i] && off_ns + T_OFF < PWM_HALF)
        check(gmin[i] > vddh - V_MARGIN,
              $sformatf("CODE %0d to %0d: G%0d stays at VDDH through the change (lowest %.3f V)",
                        c1, c2, i, gmin[i]));
      if (!s1[i] && s2[i] && off_ns + T_OFF < PWM_HALF)
        check(gate(i) > vddh - V_MARGIN,
              $sformatf("CODE %0d to %0d: newly selected G%0d at VDDH %.0f ns after the change (%.3f V)",
                        c1, c2, i, T_OFF, gate(i)));
    end
    // The next period at c2.
    @(negedge PWM);
    window_start();
    repeat (1) begin
      @(posedge PWM);
      #(PWM_HALF - 1.0);
      check($countones(s2) == $countones(en) && en === s2, "EN as selected");
      for (int i = 0; i < 4; i++)
        check(s2[i] ? gate(i) > vddh - V_MARGIN : gate(i) < V_ON,
              $sformatf("CODE %0d after the change: G%0d %.3f V at the end of PWM high (%s)", c2, i, gate(i),
                        s2[i] ? "selected" : "not selected"));
      @(negedge PWM);
      #(PWM_HALF - 1.0);
      for (int i = 0; i < 4; i++)
        check(gate(i) < V_ON,
              $sformatf("CODE %0d after the change: G%0d %.3f V at the end of PWM low", c2, i, gate(i)));
    end
    for (int i = 0; i < 4; i++)
      check(swings[i] == int'(s2[i]) && (s2[i] || gmax[i] < V_ON),
            $sformatf("CODE %0d after the change: G%0d swung %0d times in the next period (highest %.3f V)",
                      c2, i, swings[i], gmax[i]));
  endtask

  // A case that starts from reset: its name, RST_N pulsed, the leaks set, then a self-test as run_test.
  task automatic test_from_reset(input string name, input real l0, l1, l2, l3, input logic [3:0] leaky,
                                 input real te_ns, input int stop_k = 0, input real stop_ns = 0.0,
                                 input logic stop_level = 1'b0);
    scen = name;
    reset_ip();
    set_leaks(l0, l1, l2, l3);
    run_test(leaky, te_ns, stop_k, stop_ns, stop_level);
  endtask

  // A retest from the mask as it stands, then the drive at every CODE for the new mask.
  task automatic retest(input string name, input real l0, l1, l2, l3, input logic [3:0] leaky, input real te_ns);
    scen = name;
    set_leaks(l0, l1, l2, l3);
    run_test(leaky, te_ns);
    end_test();
    drive_every_code();
  endtask

  // ---------------- the cases ----------------
  initial begin : main
    real dt_s;
    logic [3:0] p, leaky;
    real lv[4];
    int K;

    dt_s = 20e-12;
    void'($value$plusargs("model_dt=%f", dt_s));
    #0.01;
    dut.dt = dt_s;
    vddh = dut.vddh;
    vforce = dut.vforce;
    $display("seq_tb: model step %.1f ps, VDDH %.3f V, VFORCE %.3f V, threshold %.1f uA",
             dut.dt * 1e12, vddh, vforce, dut.ith_ua);

    // ---- power-on: RST_N unknown, then low; TCLK and PWM running, CODE 3, TEST_EN low ----
    scen = "power-on";
    set_code(3);
    tclk_run = 1'b1;
    pwm_run = 1'b1;
    #20.0 reset_ip();
    quiet(2000.0, "before any test, TEST_EN low, CODE 3, PWM running");
    check(DONE === 1'b0 && mask === 4'b0, "no DONE, no mask bit before any test");
    // TEST_EN toggled with TCLK stopped before any test: nothing starts, nothing drives.
    stop_tclk(1'b0);
    TEST_EN = 1'b1;
    quiet(500.0, "TCLK stopped, TEST_EN high, before any test");
    TEST_EN = 1'b0;
    quiet(500.0, "TCLK stopped, TEST_EN low again, before any test");
    check(DONE === 1'b0 && fen === 1'b0, "TCLK stopped: no test ran, DONE low");
    tclk_run = 1'b1;
    // RST_N low with TEST_EN high: reset wins, no test output.
    scen = "reset with TEST_EN high";
    TEST_EN = 1'b1;
    #(4 * TCLK_PER);
    RST_N = 1'b0;
    #(SETTLE);
    check(tst === 4'b0 && fen === 1'b0 && byp === 1'b0 && cclk === 1'b0 && DONE === 1'b0 && mask === 4'b0,
          "RST_N low with TEST_EN high: no test output, MASK 0000, DONE 0");
    #(3 * TCLK_PER);
    check(tst === 4'b0 && fen === 1'b0 && DONE === 1'b0, "RST_N held low with TEST_EN high: still no test");
    TEST_EN = 1'b0;
    #(TCLK_PER);
    RST_N = 1'b1;

    // ---- every leak pattern from reset, then the drive at every CODE for its mask ----
    for (int pi = 0; pi < 16; pi++) begin
      p = 4'(pi);
      scen = $sformatf("pattern %b", p);
      reset_ip();
      for (int i = 0; i < 4; i++)
        lv[i] = p[i] ? ((pi >= 8 && i == pi % 4) ? 1000.0 : 20.0) : (((i + pi) % 2) ? 5.0 : 0.0);
      set_leaks(lv[0], lv[1], lv[2], lv[3]);
      set_code(pi % 4);
      run_test(p, 10.0 + 7.0 * pi);
      quiet(500.0, "TEST_EN still high after DONE");
      end_test();
      drive_every_code();
    end

    // ---- retests: flagged segments are never forced again, new faults are flagged, old bits kept ----
    test_from_reset("retest", 0.0, 20.0, 5.0, 0.0, 4'b0010, 30.0);
    end_test();
    drive_every_code();
    set_code(3);
    #(200.0);
    // From 0010: segment 1 not forced again, 3 flagged (1010); no new fault (1010 stays); a short on
    // 0 and a leak on 2 (1111); every segment flagged: nothing forced, DONE at rise 5.
    retest("retest 1: new fault on 3, 1 healed", 5.0, 0.0, 0.0, 20.0, 4'b1000, 45.0);
    retest("retest 2: no new fault", 0.0, 0.0, 5.0, 0.0, 4'b0000, 80.0);
    retest("retest 3: short on 0, leak on 2", 1000.0, 0.0, 20.0, 0.0, 4'b0101, 100.0);
    retest("retest 4: every segment flagged", 0.0, 0.0, 0.0, 0.0, 4'b0000, 60.0);

    // ---- aborts: TEST_EN low in the synchroniser, the warm-up and every phase of each segment's test ----
    // From reset (no result yet), every segment leaking, so that each WRITE sets its bit (segment i's
    // CHARGE after rises 5+14i to 8+14i, SENSE 9+14i to 16+14i, COMPARE 17+14i, WRITE 18+14i), each
    // abort then followed by a full test: in the synchroniser (rises 1, 2), WARM (3, 4), CHARGE after
    // the force has settled (8, 22), SENSE (12, 16), COMPARE (17, 31, 59), WRITE (18, 32, 46, 60).
    // Then, from reset and without the full test after it (the cases above show a test running after
    // an abort), one abort in each phase of a segment's test that has none above: SENSE of segment 1
    // (26), CHARGE, SENSE, COMPARE of segment 2 (34, 40, 45), CHARGE, SENSE of segment 3 (48, 54).
    // Then from a finished test (MASK 0100, drive running at CODE 3; segments 0, 1, 3 tested, DONE at
    // rise 47). The bench stops ($fatal, no figure) if the rises listed leave a phase of a segment's
    // test without an abort.
    begin : aborts
      int ks[15], kp[6], kt[9];
      ks = '{1, 2, 3, 4, 8, 12, 16, 17, 18, 22, 31, 32, 46, 59, 60};
      kp = '{26, 34, 40, 45, 48, 54};
      kt = '{1, 2, 3, 8, 17, 18, 31, 45, 46};
      for (int j = 0; j < 15; j++) begin
        scen = $sformatf("abort at rise %0d from reset", ks[j]);
        reset_ip();
        set_code(3);
        set_leaks(20.0, 20.0, 20.0, 20.0);
        abort_at(ks[j], 4'b1111);
        scen = $sformatf("test after the abort at rise %0d from reset", ks[j]);
        set_leaks(0.0, 20.0, 0.0, 5.0);
        run_test(4'b0010, 50.0);
        end_test();
      end
      for (int j = 0; j < 6; j++) begin
        scen = $sformatf("abort at rise %0d from reset", kp[j]);
        reset_ip();
        set_code(3);
        set_leaks(20.0, 20.0, 20.0, 20.0);
        abort_at(kp[j], 4'b1111);
      end
      if (aborted !== 16'hffff)
        $fatal(1, "seq_tb: no abort in some phase of a segment's test (bit 4 * segment + phase: %b)", aborted);
      for (int j = 0; j < 9; j++) begin
        test_from_reset($sformatf("abort at rise %0d after a test", kt[j]),
                        0.0, 0.0, 20.0, 0.0, 4'b0100, 40.0);
        set_code(3);
        end_test();
        drive_period(3);
        set_leaks(0.0, 20.0, 0.0, 20.0);
        abort_at(kt[j], 4'b1010);
        scen = $sformatf("test after the abort at rise %0d after a test", kt[j]);
        run_test(4'b1010, 25.0);
        end_test();
        drive_period(3);
      end
    end

    // ---- TCLK stopped ----
    // After DONE: TEST_EN toggled with TCLK stopped low, then high: the drive stops and resumes at once.
    for (int lvl = 0; lvl < 2; lvl++) begin
      test_from_reset($sformatf("TCLK stopped %s after DONE", lvl ? "high" : "low"),
                      0.0, 0.0, 20.0, 0.0, 4'b0100, 35.0);
      set_code(3);
      end_test();
      drive_period(3);
      stop_tclk(lvl[0]);
      @(posedge PWM);
      #(20.0) TEST_EN = 1'b1;      // while the selected gates are high
      #(SETTLE);
      check(en === 4'b0 && DONE === 1'b0, "TEST_EN high, TCLK stopped: drive stops and DONE falls at once");
      #(T_OFF);
      window_start();
      check_all_off("TEST_EN high, TCLK stopped, T_OFF after its rise");
      #(1000.0);
      check_all_off("TEST_EN high, TCLK stopped, 1 us");
      check(tst === 4'b0 && fen === 1'b0 && DONE === 1'b0 && mask === 4'b0100,
            "TEST_EN high, TCLK stopped: no test runs, MASK kept");
      @(posedge PWM);
      #(10.0) TEST_EN = 1'b0;      // while PWM is high: the drive resumes at once
      #(SETTLE);
      check(en === sel_of(4'b0100, 3) && DONE === 1'b1, "TEST_EN low, TCLK stopped: drive and DONE back at once");
      #(PWM_HALF - 11.0);
      leaky = sel_of(4'b0100, 3);
      for (int i = 0; i < 4; i++)
        check(leaky[i] ? gate(i) > vddh - V_MARGIN : gate(i) < V_ON,
              $sformatf("TEST_EN low, TCLK stopped: G%0d %.3f V in the PWM high it fell in", i, gate(i)));
      drive_period(3);
      drive_period(1);
      tclk_run = 1'b1;
    end
    // Mid-test: TCLK stopped for 2 us in SENSE of segment 1 (rise 24), low; then in COMPARE of
    // segment 2 (rise 45), high; the test then runs on to its end.
    set_code(2);
    test_from_reset("TCLK stopped mid-test in SENSE", 5.0, 20.0, 0.0, 0.0, 4'b0010, 15.0, 24, 2000.0, 1'b0);
    end_test();
    drive_period(2);
    test_from_reset("TCLK stopped mid-test in COMPARE", 0.0, 0.0, 20.0, 5.0, 4'b0100, 15.0, 45, 2000.0, 1'b1);
    end_test();
    drive_period(3);
    // After a test with TEST_EN still high, TCLK stops; TEST_EN falls and rises again with TCLK
    // stopped, and TCLK runs again: a new test runs (the synchroniser was cleared while TEST_EN was low).
    test_from_reset("TCLK stopped with TEST_EN high after DONE, TEST_EN toggled, TCLK restarted",
                    0.0, 20.0, 0.0, 0.0, 4'b0010, 70.0);
    stop_tclk(1'b1);
    #(300.0);
    @(posedge PWM);
    #(10.0) TEST_EN = 1'b0;
    #(SETTLE);
    check(DONE === 1'b1 && en === sel_of(4'b0010, {CODE1, CODE0}),
          "TEST_EN low, TCLK stopped: DONE and drive at once");
    #(300.0);
    set_leaks(0.0, 0.0, 20.0, 0.0);
    run_test(4'b0100, -500.0);   // segments 0, 2, 3 tested: MASK 0110
    end_test();
    drive_every_code();
    // Mid-test, TCLK stopped in CHARGE of segment 2 (after rise 35), TEST_EN falls while it is stopped:
    // the test outputs fall at once, bits 0 and 1 stay, DONE stays low, nothing drives; TEST_EN rises
    // again with TCLK still stopped, and the test runs once TCLK runs.
    scen = "TCLK stopped mid-test, TEST_EN low";
    reset_ip();
    set_code(3);
    set_leaks(20.0, 0.0, 20.0, 20.0);
    K = expect_test(4'b0000, 4'b1101);
    @(posedge TCLK);
    #(30.0) TEST_EN = 1'b1;
    repeat (35) @(posedge TCLK);
    #(1.0);
    check(now_snap() === exp_tr[35], $sformatf("at rise 35: %s, want %s", show(now_snap()), show(exp_tr[35])));
    stop_tclk(1'b0);
    #(500.0) TEST_EN = 1'b0;
    #(SETTLE);
    check(tst === 4'b0 && fen === 1'b0 && byp === 1'b0 && cclk === 1'b0,
          "TCLK stopped, TEST_EN low: TST, FEN, BYP, CCLK low at once");
    check(DONE === 1'b0 && en === 4'b0 && mask === 4'b0001, "TCLK stopped, TEST_EN low: DONE low, no drive, MASK 0001");
    #(T_OFF);
    quiet(1000.0, "TCLK stopped after the abort, PWM running");
    TEST_EN = 1'b1;
    quiet(1000.0, "TCLK stopped, TEST_EN high again");
    check(tst === 4'b0 && fen === 1'b0 && DONE === 1'b0, "TCLK stopped, TEST_EN high again: no test yet");
    TEST_EN = 1'b0;
    tclk_run = 1'b1;
    #(4 * TCLK_PER);
    scen = "test after the stopped abort";
    run_test(4'b1101, 55.0);    // segments 1, 2, 3 tested: 2 and 3 flagged, MASK 1101
    end_test();
    drive_every_code();

    // ---- CODE changed while PWM is high ----
    // Masks with healthy segments at different places; every pair of codes; the change at 10, 25, 40
    // or 47 ns into the 50 ns high phase (in turn).
    begin : code_changes
      logic [3:0] leaks_of[3];
      real offs[4];
      int n;
      leaks_of = '{4'b0000, 4'b0010, 4'b1001};
      offs = '{10.0, 25.0, 40.0, 47.0};
      n = 0;
      for (int mi = 0; mi < 3; mi++) begin
        leaky = leaks_of[mi];
        test_from_reset($sformatf("CODE change, MASK %b", leaky), leaky[0] ? 20.0 : 0.0, leaky[1] ? 20.0 : 0.0,
                        leaky[2] ? 20.0 : 0.0, leaky[3] ? 20.0 : 0.0, leaky, 20.0);
        end_test();
        for (int c1 = 0; c1 < 4; c1++)
          for (int c2 = 0; c2 < 4; c2++)
            if (c1 != c2) begin
              scen = $sformatf("CODE %0d to %0d at %.0f ns into PWM high, MASK %b", c1, c2, offs[n % 4], leaky);
              code_change(c1, c2, offs[n % 4]);
              n++;
            end
      end
    end

    // ---- the cases of the model's faults M1 and M2 (see the header) ----
    begin : model_fault_cases
      int failed_before;
      failed_before = failures;
      test_from_reset("model fault M1: CODE 0 to 3 at 49 ns into PWM high, MASK 0000",
                      0.0, 0.0, 0.0, 0.0, 4'b0000, 20.0);
      end_test();
      code_change(0, 3, 49.0);
      // The same with TEST_EN falling 0.5 ns before PWM does, after a test (drive at CODE 3).
      scen = "model fault M1: TEST_EN low 0.5 ns before PWM falls, MASK 0000";
      run_test(4'b0000, 30.0);
      @(posedge PWM);
      #(PWM_HALF - 0.5) TEST_EN = 1'b0;
      #(SETTLE);
      check(DONE === 1'b1 && en === 4'b1111, "TEST_EN low after the test: DONE and drive at once");
      drive_period(3);
      scen = "model fault M2: abort at rise 6 from reset";
      reset_ip();
      set_code(3);
      set_leaks(20.0, 20.0, 20.0, 20.0);
      abort_at(6, 4'b1111);
      scen = "test after the model fault M2 case";
      set_leaks(0.0, 20.0, 0.0, 5.0);
      run_test(4'b0010, 50.0);
      end_test();
      in_model_faults = failures - failed_before;
    end

    // ---- the end ----
    scen = "end";
    RST_N = 1'b0;
    #(SETTLE);
    check(mask === 4'b0 && DONE === 1'b0 && en === 4'b0, "RST_N clears MASK and DONE at once");
    #(200.0);
    $display("seq_tb: %0d checks, %0d failed (%0d in the model fault cases), %.1f us simulated",
             checks, failures, in_model_faults, $realtime / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(T_LIMIT);
    $display("FAIL %.3f ns [%s] time-out: the bench did not reach its end", $realtime, scen);
    $fatal(1, "seq_tb: time-out");
  end
endmodule

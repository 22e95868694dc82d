// Reset test of the self-test sequencer (module seq): no output may be unknown after reset, whatever
// its other inputs do at power-on. Icarus -g2012, on the RTL (rtl/seq.sv) and on the synthesised
// netlist (build/seq/seq.v with the kit's cell models, where an unknown spreads through real cells);
// benches/seq_tb.py compiles it with one or the other.
//
// One instance of seq for each combination of its inputs but RST_N: TCLK unknown, low, high or
// running (8 MHz); TEST_EN, CODE0, CODE1 and CMP each unknown, low or high (4 x 81 = 324 instances).
// Power-on: every input unknown; after 5 ns each input takes its level (or stays unknown), and at
// 10 ns RST_N falls. Phase 1, RST_N low: every output of seq (MASK0..3, DONE, EN0..3, TST0..3, FEN,
// BYP, CCLK) is read 20 ns after RST_N's fall and again after 8 TCLK cycles with RST_N still low, and
// must be known (0 or 1). Phase 2, RST_N released: the instances whose inputs are all known (TCLK
// low, high or running) must keep every output known for 70 TCLK cycles (with TEST_EN high, a
// whole self-test), read at every TCLK edge.
//
// An output counts once per instance and phase however often it is unknown. Prints a line starting
// "UNKNOWN" for each, at most 40 of them, and ends with "unknown_outputs = N"; no other line holds '='.
`timescale 1ns / 1ps

module seq_reset;
  localparam real TCLK_HALF = 62.5;  // ns: 8 MHz
  localparam int  NI = 324;

  // Level of input k (0: TCLK, 1: TEST_EN, 2: CODE0, 3: CODE1, 4: CMP) in instance n: TCLK takes
  // n / 81 (0 unknown, 1 low, 2 high, 3 running), the others a base-3 digit of n % 81
  // (0 unknown, 1 low, 2 high).
  function automatic int level_of(input int n, input int k);
    if (k == 0) return n / 81;
    return ((n % 81) / (3 ** (k - 1))) % 3;
  endfunction

  function automatic logic to_logic(input int lv);
    case (lv)
      1: return 1'b0;
      2: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  logic RST_N;
  logic clk = 1'b0;  // the running TCLK
  logic [NI-1:0] tclk, test_en, code0, code1, cmp;
  wire  [15:0] outs [NI];  // per instance: the 16 outputs of seq, bit b named by out_name(b)

  initial begin
    RST_N = 1'bx;
    tclk = 'x; test_en = 'x; code0 = 'x; code1 = 'x; cmp = 'x;
  end

  for (genvar n = 0; n < NI; n++) begin : g_inst
    wire EN0, EN1, EN2, EN3, TST0, TST1, TST2, TST3, FEN, BYP, CCLK, MASK0, MASK1, MASK2, MASK3, DONE;
    wire tclk_n = (level_of(n, 0) == 3) ? clk : tclk[n];
    seq dut (.TCLK(tclk_n), .RST_N(RST_N), .TEST_EN(test_en[n]), .CODE0(code0[n]), .CODE1(code1[n]),
      .CMP(cmp[n]), .EN0(EN0), .EN1(EN1), .EN2(EN2), .EN3(EN3), .TST0(TST0), .TST1(TST1),
      .TST2(TST2), .TST3(TST3), .FEN(FEN), .BYP(BYP), .CCLK(CCLK), .MASK0(MASK0), .MASK1(MASK1),
      .MASK2(MASK2), .MASK3(MASK3), .DONE(DONE));
    assign outs[n] = {CCLK, BYP, FEN, TST3, TST2, TST1, TST0, EN3, EN2, EN1, EN0,
                      DONE, MASK3, MASK2, MASK1, MASK0};
  end

  function automatic string out_name(input int b);
    string names[16];
    names = '{"MASK0", "MASK1", "MASK2", "MASK3", "DONE", "EN0", "EN1", "EN2", "EN3",
              "TST0", "TST1", "TST2", "TST3", "FEN", "BYP", "CCLK"};
    return names[b];
  endfunction

  function automatic string inputs_of(input int n);
    string lv[4];
    lv = '{"x", "0", "1", "running"};
    return $sformatf("TCLK %s TEST_EN %s CODE0 %s CODE1 %s CMP %s", lv[level_of(n, 0)], lv[level_of(n, 1)],
                     lv[level_of(n, 2)], lv[level_of(n, 3)], lv[level_of(n, 4)]);
  endfunction

  bit clk_run = 1'b0;
  always #(TCLK_HALF) if (clk_run) clk = ~clk;

  // seen[p][n]: the outputs found unknown in phase p (0 reset, 1 released) of instance n.
  logic [15:0] seen [2][NI];
  int unknown = 0, shown = 0;

  task automatic scan(input int phase, input bit known_inputs_only, input string when);
    logic [15:0] v;
    for (int n = 0; n < NI; n++) begin
      if (known_inputs_only && (level_of(n, 0) == 0 || level_of(n, 1) == 0 || level_of(n, 2) == 0
                                || level_of(n, 3) == 0 || level_of(n, 4) == 0)) continue;
      v = outs[n];
      if ((^v) !== 1'bx) continue;  // every bit 0 or 1 (not $isunknown: doc/failures.md)
      for (int b = 0; b < 16; b++)
        if (v[b] !== 1'b0 && v[b] !== 1'b1 && !seen[phase][n][b]) begin
          seen[phase][n][b] = 1'b1;
          unknown++;
          if (shown < 40) begin
            shown++;
            $display("UNKNOWN %.1f ns, %s: %s is %b with %s", $realtime, when, out_name(b), v[b], inputs_of(n));
          end
        end
    end
  endtask

  initial begin
    for (int p = 0; p < 2; p++)
      for (int n = 0; n < NI; n++) seen[p][n] = '0;
    #5;
    for (int n = 0; n < NI; n++) begin
      tclk[n] = to_logic(level_of(n, 0));
      test_en[n] = to_logic(level_of(n, 1));
      code0[n] = to_logic(level_of(n, 2));
      code1[n] = to_logic(level_of(n, 3));
      cmp[n] = to_logic(level_of(n, 4));
    end
    #5 RST_N = 1'b0;
    #20 scan(0, 1'b0, "RST_N low");
    clk_run = 1'b1;
    repeat (8) @(negedge clk);
    #1 scan(0, 1'b0, "RST_N low, 8 TCLK cycles");
    #20 RST_N = 1'b1;
    #1 scan(1, 1'b1, "RST_N released");
    repeat (140) begin
      @(clk);
      #1 scan(1, 1'b1, "after RST_N's release");
    end
    $display("seq_reset: %0d instances, %0d unknown outputs", NI, unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #1.0e6;
    $display("UNKNOWN time-out: the reset test did not reach its end");
    $fatal(1, "seq_reset: time-out");
  end
endmodule

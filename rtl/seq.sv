// Self-test sequencer of Orislicedrive. On a synchronised rise of TEST_EN it forces each segment whose
// MASK bit is 0 in turn (CHARGE 4, SENSE 8, COMPARE 1, WRITE 1 TCLK cycles after 2 of warm-up) and
// writes the comparator's decision into MASK; DONE rises after the last, 61 cycles (7.6 us at 8 MHz).
// Drive needs no clock: EN[i] = done & ~TEST_EN & sel_i(CODE, MASK), and lowering TEST_EN aborts a
// test at once; only RST_N clears MASK and done.
module seq (
  input  logic TCLK,
  input  logic RST_N,
  input  logic TEST_EN,
  input  logic CODE0,
  input  logic CODE1,
  input  logic CMP,
  output logic EN0,
  output logic EN1,
  output logic EN2,
  output logic EN3,
  output logic TST0,
  output logic TST1,
  output logic TST2,
  output logic TST3,
  output logic FEN,
  output logic BYP,
  output logic CCLK,
  output logic MASK0,
  output logic MASK1,
  output logic MASK2,
  output logic MASK3,
  output logic DONE
);
  localparam logic [2:0] WARM_LAST   = 3'd1;  // 2 cycles of warm-up (fa and bias settle)
  localparam logic [2:0] CHARGE_LAST = 3'd3;  // 4 cycles: FB charges through the bypassed pass device
  localparam logic [2:0] SENSE_LAST  = 3'd7;  // 8 cycles: SNS settles through RS

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    WARM    = 3'd1,
    CHARGE  = 3'd2,
    SENSE   = 3'd3,
    COMPARE = 3'd4,
    WRITE   = 3'd5
  } phase_t;

  // Test-domain reset: low while RST_N or TEST_EN is low.
  logic trst_n;
  assign trst_n = RST_N & TEST_EN;

  // ---------------- TEST_EN synchroniser and rise detector (test domain) ----------------
  logic sync1_q, sync2_q, seen_q;
  always_ff @(posedge TCLK or negedge trst_n) begin
    if (!trst_n) begin
      sync1_q <= 1'b0;
      sync2_q <= 1'b0;
      seen_q  <= 1'b0;
    end else begin
      sync1_q <= TEST_EN;
      sync2_q <= sync1_q;
      seen_q  <= sync2_q;
    end
  end
  logic start;
  assign start = sync2_q & ~seen_q;

  // ---------------- phase machine (test domain) ----------------
  phase_t     ph_q, ph_d;
  logic [2:0] cnt_q, cnt_d;   // cycles left in the phase, minus one
  logic [1:0] seg_q, seg_d;   // segment under test
  logic [3:0] tst_q, tst_d;
  logic       fen_q, fen_d, byp_q, byp_d, cclk_q, cclk_d;
  logic       fin_q;          // a test has ended since TEST_EN rose
  logic       test_end;       // this edge ends a test
  logic       write_en;       // this edge writes MASK[seg_q]

  logic [3:0] mask_q;
  logic       done_q;

  // First segment at index >= from whose MASK bit is 0; valid = 0 if there is none.
  function automatic logic [2:0] next_free(input logic [3:0] m, input logic [2:0] from);
    logic [2:0] r;
    r = 3'b000;
    for (int i = 3; i >= 0; i--)
      if (i >= int'(from) && !m[i]) r = {1'b1, 2'(i)};
    return r;
  endfunction

  logic       first_ok, after_ok;     // a segment is left to test
  logic [1:0] first_idx, after_idx;   // and which
  assign {first_ok, first_idx} = next_free(mask_q, 3'd0);
  assign {after_ok, after_idx} = next_free(mask_q, {1'b0, seg_q} + 3'd1);

  always_comb begin
    ph_d     = ph_q;
    cnt_d    = cnt_q;
    seg_d    = seg_q;
    test_end = 1'b0;
    write_en = 1'b0;
    case (ph_q)
      IDLE:
        if (start) begin
          ph_d  = WARM;
          cnt_d = WARM_LAST;
        end
      WARM:
        if (cnt_q != 3'd0) cnt_d = cnt_q - 3'd1;
        else if (first_ok) begin
          ph_d  = CHARGE;
          seg_d = first_idx;
          cnt_d = CHARGE_LAST;
        end else begin
          ph_d     = IDLE;   // every segment already flagged: nothing to force
          test_end = 1'b1;
        end
      CHARGE:
        if (cnt_q != 3'd0) cnt_d = cnt_q - 3'd1;
        else begin
          ph_d  = SENSE;
          cnt_d = SENSE_LAST;
        end
      SENSE:
        if (cnt_q != 3'd0) cnt_d = cnt_q - 3'd1;
        else ph_d = COMPARE;
      COMPARE: begin
        ph_d     = WRITE;
        write_en = 1'b1;     // CMP has had the whole COMPARE cycle to come back
      end
      WRITE:
        if (after_ok) begin
          ph_d  = CHARGE;
          seg_d = after_idx;
          cnt_d = CHARGE_LAST;
        end else begin
          ph_d     = IDLE;
          test_end = 1'b1;
        end
      default: ph_d = IDLE;
    endcase

    // Registered outputs are decoded from the next phase, so each comes straight from a flop.
    for (int i = 0; i < 4; i++)
      tst_d[i] = (ph_d == CHARGE || ph_d == SENSE || ph_d == COMPARE) && (seg_d == 2'(i));
    fen_d  = (ph_d != IDLE);
    byp_d  = (ph_d == CHARGE);
    cclk_d = (ph_d == COMPARE);
  end

  always_ff @(posedge TCLK or negedge trst_n) begin
    if (!trst_n) begin
      ph_q   <= IDLE;
      cnt_q  <= 3'd0;
      seg_q  <= 2'd0;
      tst_q  <= 4'b0000;
      fen_q  <= 1'b0;
      byp_q  <= 1'b0;
      cclk_q <= 1'b0;
      fin_q  <= 1'b0;
    end else begin
      ph_q   <= ph_d;
      cnt_q  <= cnt_d;
      seg_q  <= seg_d;
      tst_q  <= tst_d;
      fen_q  <= fen_d;
      byp_q  <= byp_d;
      cclk_q <= cclk_d;
      if (test_end) fin_q <= 1'b1;
    end
  end

  // ---------------- mask and done (RST_N only) ----------------
  always_ff @(posedge TCLK or negedge RST_N) begin
    if (!RST_N) begin
      mask_q <= 4'b0000;
      done_q <= 1'b0;
    end else begin
      if (write_en) mask_q[seg_q] <= CMP;
      if (start) done_q <= 1'b0;
      else if (test_end) done_q <= 1'b1;
    end
  end

  // ---------------- drive selection (combinational, no clock) ----------------
  logic [1:0] code;
  logic [3:0] sel;
  assign code = {CODE1, CODE0};
  always_comb begin
    logic [2:0] healthy_below;  // unmasked segments with a lower index
    healthy_below = 3'd0;
    for (int i = 0; i < 4; i++) begin
      sel[i] = !mask_q[i] && (healthy_below <= {1'b0, code});
      if (!mask_q[i]) healthy_below = healthy_below + 3'd1;
    end
  end

  logic drive;
  assign drive = done_q & ~TEST_EN;

  assign EN0 = drive & sel[0];
  assign EN1 = drive & sel[1];
  assign EN2 = drive & sel[2];
  assign EN3 = drive & sel[3];

  // Test outputs leave at once when TEST_EN falls, with TCLK running or stopped.
  assign TST0 = tst_q[0] & TEST_EN;
  assign TST1 = tst_q[1] & TEST_EN;
  assign TST2 = tst_q[2] & TEST_EN;
  assign TST3 = tst_q[3] & TEST_EN;
  assign FEN  = fen_q & TEST_EN;
  assign BYP  = byp_q & TEST_EN;
  assign CCLK = cclk_q & TEST_EN;

  assign MASK0 = mask_q[0];
  assign MASK1 = mask_q[1];
  assign MASK2 = mask_q[2];
  assign MASK3 = mask_q[3];

  // DONE never reads 1 while a requested test has not finished.
  assign DONE = done_q & (~TEST_EN | fin_q);
endmodule

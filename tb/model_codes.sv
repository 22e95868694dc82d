// Runs the real-number model (model/orislicedrive.sv) through a self-test with no leak and then
// drives PWM at 10 MHz at each CODE 0..3, two periods a code, CODE changed while PWM is low. Before
// the second period of each code it prints
//   model_measure code=C t_pwm=T
// T being the time (s) of that period's PWM rise; with +model_report the model prints one
// model_edge line for each gate edge (benches/model.py matches the two). Run with
// +model_params=FILE for a corner's parameters.
`timescale 1ns / 1ps
module model_codes;
  logic PWM = 1'b0, CODE0 = 1'b0, CODE1 = 1'b0, TEST_EN = 1'b0, TCLK = 1'b0, RST_N = 1'b0;
  real  G0, G1, G2, G3;
  logic MASK0, MASK1, MASK2, MASK3, DONE;

  orislicedrive_model dut (
    .PWM(PWM), .CODE0(CODE0), .CODE1(CODE1), .TEST_EN(TEST_EN), .TCLK(TCLK), .RST_N(RST_N),
    .LEAK0_UA(0.0), .LEAK1_UA(0.0), .LEAK2_UA(0.0), .LEAK3_UA(0.0),
    .G0(G0), .G1(G1), .G2(G2), .G3(G3),
    .MASK0(MASK0), .MASK1(MASK1), .MASK2(MASK2), .MASK3(MASK3), .DONE(DONE)
  );

  always #62.5 TCLK = ~TCLK;   // 8 MHz

  initial begin
    #200 RST_N = 1'b1;
    #100 TEST_EN = 1'b1;
    fork
      wait (DONE);
      #20000 begin
        $display("model_codes: no DONE within 20 us");
        $fatal(1);
      end
    join_any
    disable fork;
    if ({MASK3, MASK2, MASK1, MASK0} != 4'b0000) begin
      $display("model_codes: MASK %b after a test with no leak", {MASK3, MASK2, MASK1, MASK0});
      $fatal(1);
    end
    #100 TEST_EN = 1'b0;
    #500;
    for (int c = 0; c < 4; c++) begin
      {CODE1, CODE0} = 2'(c);    // PWM low
      #25 PWM = 1'b1;            // the first period settles, the second is measured
      #50 PWM = 1'b0;
      #50 $display("model_measure code=%0d t_pwm=%.6e", c, $realtime * 1e-9);
      PWM = 1'b1;
      #50 PWM = 1'b0;
      #25;
    end
    #100 $finish;
  end
endmodule

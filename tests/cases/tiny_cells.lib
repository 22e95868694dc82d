/* A made-up two-cell Liberty file for tests/test_wirecap.py (units as the kit's: 1 pF). */
library (tiny) {
  capacitive_load_unit (1,pf);
  cell (tiny_inv_1) {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
    }
  }
  cell (tiny_dff_1) {
    pin (Q) {
      direction : "output";
      capacitance : 0.9;
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
    }
  }
}

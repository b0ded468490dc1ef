/* A test input written for char/tests/shift_register.rs, not a corner of the library.
   DFFR_N1 holds D for 0.6 ns after CLK rises but reaches Q 0.4 ns after it, so every
   stage of a shift register of it shows a hold slack near -200 ps. */
library (hold_above_clock_to_q) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  cell (TIEHI) {
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (Y) { direction : output; function : "1"; }
  }
  cell (DFFR_N1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RN";
    }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.006; }
    pin (RN) { direction : input; capacitance : 0.021; }
    pin (D) {
      direction : input;
      capacitance : 0.0056;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.6"); }
        fall_constraint (scalar) { values ("0.6"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.4"); }
        rise_transition (scalar) { values ("0.07"); }
        cell_fall (scalar) { values ("0.4"); }
        fall_transition (scalar) { values ("0.07"); }
      }
    }
  }
}

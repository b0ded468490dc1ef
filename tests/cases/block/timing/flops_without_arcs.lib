/* Elstak gates with fixed delays and flip-flops without timing groups */
library (flops_without_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  cell (INV_S1) {
    area : 12.7008;
    pin (A) {
      direction : input;
      capacitance : 0.0108;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.2"); }
        rise_transition (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.3"); }
      }
    }
  }
  cell (NAND2_S1) {
    area : 21.168;
    pin (A) {
      direction : input;
      capacitance : 0.011;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0108;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.4"); }
        fall_transition (scalar) { values ("0.4"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.4"); }
        fall_transition (scalar) { values ("0.4"); }
      }
    }
  }
  cell (DFFR_S1) {
    area : 173.578;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0111;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0108;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0391;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (DFFR_N1) {
    area : 84.672;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0059;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0056;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0211;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}

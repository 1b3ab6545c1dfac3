library (tree) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (hvinv_x1) {
    pin (A) {
      direction : input;
      rise_capacitance : $inverter_rise_pf;
      fall_capacitance : $inverter_fall_pf;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (load_slew) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.201");
          values ("$rise_low, $rise_high", \
                  "$rise_low, $rise_high");
        }
        fall_transition (load_slew) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.201");
          values ("$fall_low, $fall_high", \
                  "$fall_low, $fall_high");
        }
      }
    }
  }
  cell (hvdptpl_x1) {
    pin (CLK) {
      direction : input;
      clock : true;
      rise_capacitance : $clock_rise_pf;
      fall_capacitance : $clock_fall_pf;
      max_transition : $max_transition;
    }
  }
}

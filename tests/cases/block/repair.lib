library (repair) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (hvinv_x1) {
    pin (A) {
      direction : input;
      rise_capacitance : $inverter_rise_pf;
      fall_capacitance : $inverter_fall_pf;
      max_transition : $inverter_limit;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$inverter_rise_low, $inverter_rise_high", \
                  "$inverter_rise_low, $inverter_rise_high");
        }
        fall_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$inverter_fall_low, $inverter_fall_high", \
                  "$inverter_fall_low, $inverter_fall_high");
        }
      }
    }
  }
  cell (hvaoi21_x1) {
    pin (A1) {
      direction : input;
      rise_capacitance : $gate_rise_pf;
      fall_capacitance : $gate_fall_pf;
      max_transition : $gate_limit;
    }
    pin (A2) {
      direction : input;
      rise_capacitance : $gate_rise_pf;
      fall_capacitance : $gate_fall_pf;
      max_transition : $gate_limit;
    }
    pin (B1) {
      direction : input;
      rise_capacitance : $gate_rise_pf;
      fall_capacitance : $gate_fall_pf;
      max_transition : $gate_limit;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        rise_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$and_rise_low, $and_rise_high", \
                  "$and_rise_low, $and_rise_high");
        }
        fall_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$and_fall_low, $and_fall_high", \
                  "$and_fall_low, $and_fall_high");
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        rise_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$and_rise_low, $and_rise_high", \
                  "$and_rise_low, $and_rise_high");
        }
        fall_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$and_fall_low, $and_fall_high", \
                  "$and_fall_low, $and_fall_high");
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        rise_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$or_rise_low, $or_rise_high", \
                  "$or_rise_low, $or_rise_high");
        }
        fall_transition (load_slew) {
          index_1 ("0.01, 2.0");
          index_2 ("0.001, 0.201");
          values ("$or_fall_low, $or_fall_high", \
                  "$or_fall_low, $or_fall_high");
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
      max_transition : $clock_limit;
    }
    pin (D) {
      direction : input;
      rise_capacitance : $data_rise_pf;
      fall_capacitance : $data_fall_pf;
      max_transition : $data_limit;
    }
    pin (DB) {
      direction : input;
      rise_capacitance : $data_rise_pf;
      fall_capacitance : $data_fall_pf;
      max_transition : $data_limit;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (load_slew) {
          index_1 ("0.01, $clock_index_top");
          index_2 ("0.001, 0.201");
          values ("$latch_rise_low, $latch_rise_high", \
                  "$latch_rise_low, $latch_rise_high");
        }
        fall_transition (load_slew) {
          index_1 ("0.01, $clock_index_top");
          index_2 ("0.001, 0.201");
          values ("$latch_fall_low, $latch_fall_high", \
                  "$latch_fall_low, $latch_fall_high");
        }
      }
    }
  }
}

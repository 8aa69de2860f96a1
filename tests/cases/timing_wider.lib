/* written for tests/timing.test: a sense group and the full-state group (!B * !C) of A to Y, in both orders */
library (timing_wider) {
  delay_model : table_lookup ;
  capacitive_load_unit (1, ff);
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 0.5 ;
  input_threshold_pct_fall : 50 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_derate_from_library : 1 ;
  operating_conditions (tt) {
    process : 1 ;
    temperature : 25 ;
    voltage : 0.5 ;
  }
  default_operating_conditions : tt ;
  lu_table_template (t2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (XOR3N) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (C) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (Y) {
      direction : output ;
      function : "(A ^ B ^ C)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(!B * !C)" ;
        sdf_cond : "(~B & ~C)" ;
        cell_rise (t2) {
          values ("30, 30", "30, 30");
        }
        rise_transition (t2) {
          values ("20, 20", "20, 20");
        }
        cell_fall (t2) {
          values ("30, 30", "30, 30");
        }
        fall_transition (t2) {
          values ("20, 20", "20, 20");
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(!B * !C) + (B * C)" ;
        sdf_cond : "(~B & ~C) | (B & C)" ;
        cell_rise (t2) {
          values ("50, 50", "50, 50");
        }
        rise_transition (t2) {
          values ("40, 40", "40, 40");
        }
        cell_fall (t2) {
          values ("50, 50", "50, 50");
        }
        fall_transition (t2) {
          values ("40, 40", "40, 40");
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "(!B * C) + (B * !C)" ;
        sdf_cond : "(~B & C) | (B & ~C)" ;
        cell_rise (t2) {
          values ("45, 45", "45, 45");
        }
        rise_transition (t2) {
          values ("35, 35", "35, 35");
        }
        cell_fall (t2) {
          values ("45, 45", "45, 45");
        }
        fall_transition (t2) {
          values ("35, 35", "35, 35");
        }
      }
    }
  }
  cell (XOR3W) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (C) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (Y) {
      direction : output ;
      function : "(A ^ B ^ C)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(!B * !C) + (B * C)" ;
        sdf_cond : "(~B & ~C) | (B & C)" ;
        cell_rise (t2) {
          values ("50, 50", "50, 50");
        }
        rise_transition (t2) {
          values ("40, 40", "40, 40");
        }
        cell_fall (t2) {
          values ("50, 50", "50, 50");
        }
        fall_transition (t2) {
          values ("40, 40", "40, 40");
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "(!B * !C)" ;
        sdf_cond : "(~B & ~C)" ;
        cell_rise (t2) {
          values ("30, 30", "30, 30");
        }
        rise_transition (t2) {
          values ("20, 20", "20, 20");
        }
        cell_fall (t2) {
          values ("30, 30", "30, 30");
        }
        fall_transition (t2) {
          values ("20, 20", "20, 20");
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "(!B * C) + (B * !C)" ;
        sdf_cond : "(~B & C) | (B & ~C)" ;
        cell_rise (t2) {
          values ("45, 45", "45, 45");
        }
        rise_transition (t2) {
          values ("35, 35", "35, 35");
        }
        cell_fall (t2) {
          values ("45, 45", "45, 45");
        }
        fall_transition (t2) {
          values ("35, 35", "35, 35");
        }
      }
    }
  }
}

/* tables of every shape that the table checks take */
library (liberty_tables) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10");
    index_2 ("1, 2, 4");
  }
  lu_table_template (constraint_template_2x2x2) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    variable_3 : related_out_total_output_net_capacitance ;
    index_1 ("5, 10");
    index_2 ("5, 10");
    index_3 ("1, 2");
  }
  power_lut_template (passive_template_3) {
    variable_1 : input_transition_time ;
    index_1 ("5, 10, 20");
  }
  output_current_template (ccs_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    variable_3 : time ;
  }
  lu_table_template (waveform_template) {
    variable_1 : input_net_transition ;
    variable_2 : normalized_voltage ;
    index_1 ("0, 1000");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform (waveform_template) {
    index_1 ("0, 1000");
    index_2 ("0, 0.5, 1");
    values ("0, 10, 20", "0, 500, 1000");
  }
  ccsn_template (ccsn_noise_template) {
    variable_1 : input_noise_height ;
    variable_2 : input_noise_width ;
    variable_3 : total_output_net_capacitance ;
    variable_4 : time ;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916 ;
    pin (QN) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (delay_template_2x3) {
          index_1 ("5, 10");
          index_2 ("1, 2, 4");
          values ("3, 4, 6", \
                  "5, 6, 8");
        }
        rise_transition (delay_template_2x3) {
          values ("1.5, 2.5, 4.5", "2, 3, 5");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("5, 10");
          index_2 ("1, 2, 4, 8");
          values ("3, 4, 6, 9", "5, 6, 8, 11");
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 5 ;
            index_1 ("10");
            index_2 ("1.5");
            index_3 ("5.1, 5.5, 6, 7");
            values ("-0.1, -0.3, -0.2, -0.05");
          }
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (passive_template_3) {
          index_1 ("5, 10, 20");
          values ("0.25, 0.5, 1e-3");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template_2x2x2) {
          values ("1, 2", "3, 4", "5, 6", "7, 8");
        }
      }
      ccsn_first_stage () {
        propagated_noise_low () {
          vector (ccsn_noise_template) {
            index_1 ("1.3");
            index_2 ("4.2");
            index_3 ("0.001");
            index_4 ("2.07, 2.18, 2.32, 2.53, 2.62");
            values ("0.38, 0.61, 0.76, 0.61, 0.38");
          }
        }
      }
    }
  }
}

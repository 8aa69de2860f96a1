/* edit case, the SL part of a corner */
library (edit_case_SL) {
  /* units and thresholds as in the kit */
  delay_model : table_lookup ;
  capacitive_load_unit (1, ff);
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (NAND2xp33_ASAP7_75t_SL) {
    area : 0.08748 ;
    pin (A) {
      direction : input ;
      capacitance : 0.5 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.6 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A * B)" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("9.5, 11.25", "12, 14.5");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("6.125, 8", "9.5, 11.75");
        }
      }
    }
  }
}

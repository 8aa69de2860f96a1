/* edit case with three cells in name order */
library (edit_cells) {
  delay_model : table_lookup ;
  capacitive_load_unit (1, ff);
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  default_max_transition : 320 ;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  power_lut_template (power_template_2x2) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  /* cells below */
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.06561 ;
    pin (Y) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("15.5, 64.2117", "18, 20.5");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("14.5, 16.25", "17, 19.5");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("6.5, 8.25", "9, 11.5");
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (power_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("0.25, 0.5", "0.75, 1");
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374 ;
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("3, 4", "5, 6");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("2.5, 3.75", "4.5, 5.125");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("2.25, 3.5", "4.25, 5");
        }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.08748 ;
    pin (Y) {
      direction : output ;
      function : "!(A * B)" ;
      timing () {
        related_pin : "B" ;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("21.5, 23.25", "24, 26.5");
        }
        fall_transition (scalar) {
          values ("12.5");
        }
      }
    }
  }
}

/* small library for the liberty-parser comparison */
library (peer_small) {
  comment : "cells for the \"peer\" check";
  delay_model : table_lookup;
  time_unit : "1ps";
  pulling_resistance_unit : 1kohm;
  nom_temperature : 25;
  nom_voltage : 0.7;
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  define (drive_class, cell, string);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44, 2.88");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    drive_class : "weak";
    pin (A) {
      direction : input;
      capacitance : 0.52;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "1.5, 2.25, 3e1", \
            "-0.125, 4, 5.0625" \
          );
        }
      }
    }
  }
}

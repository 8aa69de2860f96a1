/* every node kind the Liberty reader keeps */
library ("every_node") {
  /* units */
  delay_model : table_lookup;
  time_unit : "1ps";
  comment : "say \"hi\"";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  define (drive_class, cell, string);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44, 2.88");
  }
  cell (INVx8_ASAP7_75t_R) {
    area : 0.1458
    drive_class : "strong";
    leakage_power () {
      value : 1.5;
      when : "A";
    }
    vendor_extension (x1, "y 2")
    {
      /* unknown to the reader, kept as it is */
      inner_group (deep) {
        flag : true;
        pairs ("a, b", "c, d");
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x3) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "10.5, 12.25, 15", \
            "11, 13.125, 16.0625" \
          );
        }
      }
    }
  }
}

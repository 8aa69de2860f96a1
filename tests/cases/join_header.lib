library (join_case) {
  delay_model : table_lookup ;
  capacitive_load_unit (1, ff);
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
}

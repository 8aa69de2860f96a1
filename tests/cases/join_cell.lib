/* one inverter with one table */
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
      rise_power (scalar) {
        values ("0");
      }
    }
  }
}

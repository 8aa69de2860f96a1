/* the library group is never closed */
library (edit_unbalanced) {
  time_unit : "1ps" ;
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374 ;
  }

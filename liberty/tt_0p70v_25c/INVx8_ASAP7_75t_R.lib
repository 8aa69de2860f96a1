cell (INVx8_ASAP7_75t_R) {
  area : 0.1458 ;
  pg_pin (VDD) {
    voltage_name : VDD ;
    pg_type : primary_power ;
  }
  pg_pin (VSS) {
    voltage_name : VSS ;
    pg_type : primary_ground ;
  }
  pin (Y) {
    direction : output ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    function : "!A" ;
    max_capacitance : 368.64 ;
    max_transition : 1280 ;
    timing () {
      related_pin : "A" ;
      timing_sense : negative_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "7.107, 10.22, 16.28, 28.34, 52.49, 100.8, 197.2", \
          "8.949, 12.08, 18.2, 30.28, 54.48, 102.6, 198.8", \
          "11.9, 15.78, 22.02, 34.17, 58.36, 106.4, 202.9", \
          "15.95, 21.34, 29.35, 41.82, 66.12, 114.2, 210.9", \
          "21.41, 29.01, 40.16, 56.43, 81.52, 129.9, 226.6", \
          "28.59, 39.29, 55.04, 77.77, 110.6, 160.9, 257.7", \
          "38.14, 52.86, 74.95, 107.1, 153, 218.9, 319.3", \
          "50.9, 70.85, 101.1, 146.2, 211.1, 303.3, 435.5", \
          "67.85, 94.69, 136.1, 197.6, 288.6, 419.2, 604.1" \
        );
      }
      rise_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "8.725, 15.52, 29.16, 56.54, 111.5, 221.9, 441.3", \
          "9.646, 15.98, 29.4, 56.52, 111.7, 221.2, 440.5", \
          "12.39, 18.13, 30.72, 57.08, 111.9, 220.7, 440.3", \
          "17.35, 23.82, 35.12, 59.91, 112.8, 220.7, 441.1", \
          "24.67, 33.17, 46.42, 69.43, 119, 223.8, 441.7", \
          "35.34, 47.08, 64.55, 91.5, 137.6, 236.9, 446.8", \
          "51.14, 67.45, 91.42, 127.5, 181.7, 275.4, 472.2", \
          "75.61, 97.71, 131.3, 180.9, 253.8, 362.1, 549.3", \
          "114.6, 144.9, 190.5, 259.5, 359.8, 505.7, 722.9" \
        );
      }
      cell_fall (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "6.393, 8.982, 14.05, 24.1, 44.23, 84.44, 164.8", \
          "8.158, 10.81, 15.91, 26, 46.13, 86.25, 166.7", \
          "10.75, 14.25, 19.64, 29.78, 49.88, 90.13, 170.6", \
          "14.29, 19.16, 26.39, 37.28, 57.45, 97.64, 178.2", \
          "19.07, 25.88, 35.93, 50.62, 72.54, 112.9, 193.4", \
          "25.31, 34.87, 49, 69.39, 99.03, 143.1, 223.8", \
          "33.42, 46.58, 66.3, 95.09, 136.3, 195.9, 284.2", \
          "43.19, 61.65, 89.05, 129.1, 187.5, 270.1, 389.6", \
          "54.87, 79.83, 118, 173.7, 254.9, 372.2, 537.9" \
        );
      }
      fall_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "6.961, 12.26, 23.1, 44.88, 88.39, 175.4, 349.6", \
          "7.892, 12.88, 23.33, 44.9, 88.39, 175.5, 349.7", \
          "10.45, 15.05, 24.84, 45.52, 88.41, 175.5, 349.6", \
          "14.42, 19.97, 29.42, 48.85, 90, 175.6, 349.7", \
          "20.78, 27.75, 39.12, 58.27, 96.99, 178.9, 349.6", \
          "30.56, 40, 54.34, 77.42, 116.1, 193.1, 356.9", \
          "46.03, 58.83, 78.14, 107.7, 154.1, 231.9, 385.5", \
          "70.48, 88.65, 115.6, 154.8, 214.2, 307.5, 463.2", \
          "110.4, 136.1, 173.7, 228.2, 307.9, 426.9, 614.2" \
        );
      }
    }
  }
  pin (A) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 4.535 ;
    rise_capacitance : 4.534 ;
    fall_capacitance : 4.535 ;
    max_transition : 1280 ;
  }
}

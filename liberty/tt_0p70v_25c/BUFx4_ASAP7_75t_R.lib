cell (BUFx4_ASAP7_75t_R) {
  area : 0.10206 ;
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
    function : "A" ;
    max_capacitance : 184.32 ;
    max_transition : 1280 ;
    timing () {
      related_pin : "A" ;
      timing_sense : positive_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "25.13, 29.07, 35.79, 48.09, 71.92, 119.6, 214.1", \
          "26.98, 30.92, 37.64, 49.95, 73.88, 121.5, 216.4", \
          "30.71, 34.64, 41.36, 53.68, 77.63, 125.2, 219.9", \
          "37.94, 41.86, 48.57, 60.88, 84.78, 132.2, 227.4", \
          "49.22, 53.33, 60.16, 72.51, 96.45, 144, 238.9", \
          "64.91, 69.42, 76.55, 89.03, 112.8, 160.2, 254.7", \
          "86.12, 91.34, 99.12, 111.9, 135.7, 182.9, 277.2", \
          "114, 120.2, 129.3, 143, 167, 213.9, 308.1", \
          "150.2, 157.7, 168.6, 184.4, 209.3, 256.1, 350.8" \
        );
      }
      rise_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "14.14, 20.37, 32.86, 58.48, 110, 216, 426.7", \
          "14.17, 20.37, 32.86, 58.27, 110.6, 216.1, 427.8", \
          "14.14, 20.41, 32.94, 58.42, 110.7, 216.1, 426", \
          "14.54, 20.67, 33.02, 58.42, 110.4, 215.3, 427.8", \
          "16.57, 22.39, 34.2, 59.26, 111, 216.2, 427.6", \
          "20, 25.52, 36.96, 60.9, 111.8, 216.3, 425.3", \
          "25.61, 31.08, 41.6, 64.22, 113.4, 217.1, 425.2", \
          "33.77, 39.73, 49.88, 70.88, 117.8, 219, 427.2", \
          "45.85, 52.48, 63.46, 82.99, 126.7, 223.7, 429.9" \
        );
      }
      cell_fall (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "27.69, 31.52, 37.76, 48.6, 68.82, 108.6, 187.9", \
          "29.57, 33.4, 39.65, 50.49, 70.7, 110.5, 189.7", \
          "33.38, 37.2, 43.45, 54.32, 74.54, 114.2, 193.5", \
          "40.97, 44.79, 51.05, 61.91, 82.17, 121.9, 201.1", \
          "53.61, 57.64, 64.07, 75.02, 95.28, 135, 214.3", \
          "71.29, 75.75, 82.68, 94.09, 114.6, 154.2, 233.3", \
          "95.14, 100.3, 108, 120, 140.9, 180.6, 259.4", \
          "126.7, 132.7, 141.6, 155, 176.7, 216.5, 295.1", \
          "168.7, 175.7, 186.2, 201.6, 224.9, 265.3, 343.9" \
        );
      }
      fall_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "13.69, 18.73, 28.48, 48.06, 87.85, 168.8, 332.3", \
          "13.73, 18.77, 28.49, 48.08, 87.85, 168.8, 332.1", \
          "13.71, 18.75, 28.52, 48.09, 87.87, 168.8, 332.2", \
          "13.89, 18.87, 28.59, 48.13, 87.9, 168.8, 332.3", \
          "16.13, 20.9, 30.09, 49.05, 88.35, 169, 332.3", \
          "20.14, 24.8, 33.74, 51.94, 90.17, 170.1, 332.6", \
          "26.35, 30.98, 39.46, 56.93, 93.88, 172.1, 333.1", \
          "35.26, 40.1, 48.62, 65.18, 100.1, 176.4, 335.6", \
          "48.21, 53.23, 61.85, 78.18, 110.9, 183.7, 339.4" \
        );
      }
    }
  }
  pin (A) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 0.536 ;
    rise_capacitance : 0.5358 ;
    fall_capacitance : 0.536 ;
    max_transition : 1280 ;
  }
}

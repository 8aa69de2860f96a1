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
    max_transition : 2560 ;
    timing () {
      related_pin : "A" ;
      timing_sense : positive_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "48.34, 56.01, 69.37, 94.33, 143.3, 240.5, 434.1", \
          "50.86, 58.53, 71.87, 96.83, 145.6, 243.1, 436.6", \
          "55.9, 63.57, 76.93, 101.9, 150.7, 248.2, 442.1", \
          "66.02, 73.68, 87.03, 112, 160.8, 258.1, 452.2", \
          "86.27, 93.9, 107.3, 132.2, 181.3, 278.6, 472.5", \
          "123.6, 131.4, 144.8, 169.8, 218.5, 316.1, 509.8", \
          "183.3, 191.9, 205.9, 231, 279.6, 376.4, 570.8", \
          "276.6, 286.9, 302.1, 327.7, 376.3, 472.6, 666.1", \
          "419.2, 432.7, 451.1, 478.7, 527.3, 623.1, 815.4", \
          "630.9, 650.4, 675.4, 708.7, 759.4, 854.3, 1046" \
        );
      }
      rise_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "26.3, 38.39, 62.93, 112.3, 211.4, 411.4, 815", \
          "26.31, 38.44, 62.76, 112.3, 212.4, 412.2, 815.1", \
          "26.29, 38.55, 62.88, 112.4, 212.3, 412, 818.5", \
          "26.23, 38.36, 62.56, 112.4, 212.7, 412.5, 818.8", \
          "26.38, 38.67, 62.65, 111.8, 211.2, 412.1, 817.3", \
          "29.1, 40.52, 64.18, 112.5, 212, 414.1, 815.9", \
          "36.5, 46.95, 68.75, 115.7, 212.2, 414.5, 818.3", \
          "50.52, 59.83, 79.7, 123.1, 217.6, 413.3, 817.7", \
          "76.19, 84.58, 101.2, 140.4, 229.5, 419.5, 816", \
          "122.2, 130.6, 145.7, 177, 255.5, 438, 823.8" \
        );
      }
      cell_fall (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "57.92, 65.05, 76.63, 96.88, 135, 209.6, 358.7", \
          "60.38, 67.5, 79.09, 99.35, 137.4, 212.1, 361.1", \
          "65.29, 72.4, 84, 104.3, 142.3, 217, 366.1", \
          "75.16, 82.27, 93.86, 114.1, 152.2, 226.9, 376", \
          "95.01, 102.1, 113.7, 134, 172.1, 246.8, 395.9", \
          "133.3, 140.5, 152.1, 172.4, 210.5, 285.3, 434.1", \
          "194.6, 202.8, 215.4, 236.3, 274.4, 348.7, 497.4", \
          "286.8, 296.6, 310.7, 332.9, 371.7, 446.1, 593.8", \
          "421.9, 434.5, 451.8, 476.8, 517.4, 592, 739.8", \
          "611.2, 628.6, 651.5, 682.2, 726.7, 802.3, 948.9" \
        );
      }
      fall_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
        values ( \
          "26.89, 35.98, 53.49, 88.26, 158.2, 300.1, 586.7", \
          "26.88, 35.99, 53.45, 88.06, 158.2, 300.2, 586.6", \
          "26.88, 36, 53.49, 88.31, 158.2, 300.1, 586.9", \
          "26.89, 36.07, 53.49, 88.09, 158.3, 300.4, 586.7", \
          "26.95, 36.1, 53.49, 88.06, 158.3, 300.4, 586.7", \
          "29.06, 37.6, 54.67, 88.69, 158.6, 300.4, 586.5", \
          "37.8, 45.68, 61.61, 93.84, 161.4, 302, 586.9", \
          "53.16, 60.48, 74.96, 105.4, 170.2, 306.1, 588.8", \
          "79.97, 86.48, 99.48, 126.3, 187.8, 318.3, 595", \
          "127.6, 134.1, 145.5, 168.9, 221.1, 343.7, 611.6" \
        );
      }
    }
  }
  pin (A) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 0.5038 ;
    rise_capacitance : 0.5036 ;
    fall_capacitance : 0.5038 ;
    max_transition : 2560 ;
  }
}

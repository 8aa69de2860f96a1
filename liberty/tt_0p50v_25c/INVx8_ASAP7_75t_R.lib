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
    max_transition : 2560 ;
    timing () {
      related_pin : "A" ;
      timing_sense : negative_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "12.75, 18.94, 31.18, 55.61, 104.5, 202, 397.2", \
          "15.14, 21.38, 33.66, 57.97, 106.9, 204.1, 398.9", \
          "20, 26.26, 38.61, 63.11, 112.1, 209.7, 404.9", \
          "29.31, 36.15, 48.54, 73.13, 122, 219.2, 414.4", \
          "43.68, 54.06, 68.46, 93.08, 142, 239.8, 434.7", \
          "65.16, 81.31, 103.4, 133.1, 182.1, 280, 474.9", \
          "96.61, 122.1, 156.4, 201.8, 262.1, 360.3, 556", \
          "140.6, 181.6, 235.3, 306.3, 398.6, 520.3, 715.9", \
          "198.6, 263.9, 350.5, 461.8, 605.9, 792, 1037", \
          "271.7, 373.5, 510.2, 687.9, 915.1, 1205, 1579" \
        );
      }
      rise_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "16.12, 28.8, 54.18, 105.2, 208.5, 413.1, 823.3", \
          "16.11, 28.93, 54.66, 105.3, 207.2, 411, 818.8", \
          "17.06, 29.03, 54.17, 105.9, 207.5, 413.5, 824", \
          "21.38, 32.38, 56.04, 105.4, 208.6, 414.7, 826", \
          "32.39, 42.39, 63.33, 110.1, 209.3, 411.2, 825.4", \
          "51.03, 64.43, 84.76, 125.3, 218.2, 415.3, 825.6", \
          "82.4, 101.2, 128.9, 169.6, 250.8, 434, 823.4", \
          "134.9, 163.1, 202.2, 257.9, 339.5, 501.4, 864.5", \
          "219, 265.4, 324.3, 404.3, 516.3, 679.9, 1002", \
          "350.5, 427.6, 526.2, 647.4, 807.8, 1033, 1360" \
        );
      }
      cell_fall (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "10.64, 15.36, 24.73, 43.42, 80.78, 155.5, 304.9", \
          "13.1, 17.87, 27.28, 45.96, 83.32, 158, 307.4", \
          "18.07, 22.89, 32.33, 51.1, 88.52, 163.5, 313.2", \
          "27.09, 32.97, 42.49, 61.29, 98.67, 173.5, 322.9", \
          "41.15, 50.19, 62.59, 81.68, 119.1, 194, 343.8", \
          "63.04, 77.08, 96.04, 121.8, 160.1, 234.8, 384.4", \
          "96.9, 118.9, 148.7, 187.7, 240, 316.8, 466.5", \
          "147.3, 183.3, 230.5, 291.8, 371, 476.5, 630.2", \
          "220.5, 279.4, 356, 453.7, 577.8, 737.7, 949.3", \
          "324, 418.9, 542.8, 701.3, 899.6, 1149, 1471" \
        );
      }
      fall_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
        values ( \
          "11.6, 20.83, 39.27, 76.18, 150, 297.6, 592.8", \
          "11.64, 20.81, 39.29, 76.19, 150, 297.6, 592.8", \
          "12.84, 21.39, 39.34, 76.17, 150.1, 297.8, 593.5", \
          "17.25, 24.71, 41.3, 76.61, 150, 297.6, 593.3", \
          "26.42, 34.56, 48.98, 81.48, 151.3, 297.7, 593.4", \
          "42.48, 53.13, 69.58, 97.94, 162.1, 300.8, 593.1", \
          "70.1, 85.22, 107.1, 139.8, 196.1, 323, 599.7", \
          "118.3, 140.4, 170.7, 215, 280.4, 392, 644.2", \
          "199.1, 234.9, 281.5, 341.8, 431.2, 561.5, 784.4", \
          "326.7, 391.4, 469, 563.1, 685.3, 863.7, 1124" \
        );
      }
    }
  }
  pin (A) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 4.145 ;
    rise_capacitance : 4.145 ;
    fall_capacitance : 4.137 ;
    max_transition : 2560 ;
  }
}

cell (NAND2xp33_ASAP7_75t_R) {
  area : 0.05832 ;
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
    function : "(!A) + (!B)" ;
    max_capacitance : 23.04 ;
    max_transition : 2560 ;
    timing () {
      related_pin : "A" ;
      timing_sense : negative_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "22.02, 31.17, 49.33, 85.55, 157.9, 302.5, 591.6", \
          "24.41, 33.6, 51.79, 88.05, 160.5, 305.3, 594.6", \
          "29.27, 38.5, 56.8, 93.04, 165.4, 309.9, 598.9", \
          "39.11, 48.38, 66.72, 103, 175.4, 320.1, 609.5", \
          "58.03, 68.31, 86.66, 123.1, 195.6, 340.5, 629.4", \
          "87.61, 103.3, 126.4, 163.2, 235.8, 380.5, 670.6", \
          "132.3, 156.5, 191.9, 241.8, 316.4, 461.2, 750.3", \
          "198.7, 236.5, 291.8, 368.2, 472.2, 622.6, 912", \
          "293.7, 353.9, 440.8, 560, 719.1, 932.4, 1235", \
          "427.9, 520.7, 657.8, 845.6, 1095, 1422, 1852" \
        );
      }
      rise_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "30.95, 49.87, 87.31, 161.8, 310.6, 608.4, 1204", \
          "31.05, 49.68, 87.18, 161.4, 310.3, 605.5, 1200", \
          "31.16, 49.7, 86.99, 161.4, 310.7, 608.7, 1205", \
          "33.57, 51.06, 86.91, 161.9, 310.3, 607.8, 1199", \
          "42.7, 58.28, 91.81, 162.3, 309.6, 605.5, 1203", \
          "64.49, 79.41, 108.6, 174.3, 312.5, 608.3, 1207", \
          "101.6, 122.1, 154.2, 210.2, 338.3, 616.4, 1207", \
          "162.5, 192.3, 237.8, 303.4, 415.8, 665.5, 1225", \
          "262, 308.4, 374.1, 468, 602, 825.9, 1319", \
          "418.8, 495.4, 597.6, 739.3, 930.2, 1199, 1647" \
        );
      }
      cell_fall (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "16.4, 23.22, 36.81, 63.99, 118.3, 227, 444.4", \
          "18.8, 25.64, 39.26, 66.44, 120.8, 229.5, 447", \
          "23.18, 30.03, 43.65, 70.86, 125.2, 234, 451.4", \
          "31.46, 38.47, 52.13, 79.36, 133.7, 242.4, 459.8", \
          "45.54, 54.18, 68.81, 96.11, 150.5, 259.4, 476.7", \
          "68.43, 80.26, 99.05, 129.4, 184, 292.7, 510.3", \
          "104.1, 122, 148.7, 188.2, 250.2, 359.7, 577.1", \
          "157.1, 186.2, 227.6, 284.8, 366.5, 491.9, 711.1", \
          "230.6, 280, 347.5, 437.2, 556.4, 722.7, 975.2", \
          "325.2, 407.8, 521, 669, 855.8, 1099, 1435" \
        );
      }
      fall_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "20.29, 33.02, 58.65, 109.8, 212.3, 417.1, 826.7", \
          "20.28, 33.04, 58.66, 109.9, 212.2, 417, 826.7", \
          "20.52, 33.1, 58.65, 109.8, 212.4, 417.3, 827.2", \
          "22.35, 34.59, 59.3, 109.9, 212.3, 417.1, 826.9", \
          "28.35, 39.82, 63.3, 112.1, 212.7, 416.9, 826.6", \
          "40.43, 53.34, 76.47, 121.5, 218.1, 418.1, 826.9", \
          "63.33, 79.38, 105.6, 150.4, 239.3, 430.3, 828.8", \
          "105.5, 126.6, 159.2, 210.5, 299.8, 474.8, 854.5", \
          "184.8, 214.9, 258.7, 321.6, 422.3, 598.6, 946.8", \
          "325.4, 371.9, 436.8, 524.1, 648.1, 848.5, 1196" \
        );
      }
    }
    timing () {
      related_pin : "B" ;
      timing_sense : negative_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "21.12, 30.36, 48.56, 84.88, 157.3, 302.2, 591.8", \
          "23.39, 32.75, 51.05, 87.37, 159.9, 304.6, 594.2", \
          "28.08, 37.52, 55.95, 92.3, 164.7, 309.4, 598.6", \
          "37.71, 47.2, 65.76, 102.3, 174.9, 319.6, 608.9", \
          "55.84, 66.87, 85.48, 122.2, 194.7, 339.8, 629.4", \
          "83.62, 100.6, 124.7, 161.9, 235, 380.3, 669.1", \
          "125.4, 151.6, 188.8, 240, 315.1, 460.1, 751", \
          "186.7, 227.9, 286.1, 364.7, 470.2, 621.4, 910.5", \
          "273.7, 339, 430.9, 553.6, 715.8, 930.1, 1234", \
          "396.1, 497.8, 641.9, 835.7, 1089, 1418, 1850" \
        );
      }
      rise_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "28.51, 47.37, 84.63, 159.5, 308.7, 606.9, 1203", \
          "28.4, 47.42, 84.86, 159.8, 308.7, 608.9, 1208", \
          "28.58, 47.47, 84.59, 159.5, 309.7, 609.2, 1208", \
          "31.11, 48.3, 84.57, 159.1, 309.4, 607.9, 1205", \
          "40.55, 55.66, 88.87, 159.5, 306.7, 605.5, 1206", \
          "62.4, 77.41, 106.1, 170.2, 310, 607.9, 1200", \
          "99.13, 119.9, 151.7, 206.9, 336.1, 615, 1204", \
          "159.8, 190.1, 235.4, 300.8, 412.5, 664.8, 1223", \
          "259.1, 305.4, 371.7, 466, 599, 822.2, 1321", \
          "412.2, 491, 594.8, 734.7, 927.8, 1196, 1639" \
        );
      }
      cell_fall (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "16.42, 23.28, 36.9, 64.14, 118.6, 227.4, 445.1", \
          "18.64, 25.54, 39.19, 66.4, 120.8, 229.5, 446.8", \
          "23.13, 30.08, 43.78, 71.03, 125.4, 234.2, 451.7", \
          "32.17, 39.26, 53.01, 80.28, 134.7, 243.5, 461", \
          "46.91, 56.66, 71.54, 98.9, 153.3, 262.1, 479.7", \
          "69.42, 83.82, 105.1, 136.1, 190.6, 299.4, 516.9", \
          "103.1, 124.8, 156.9, 201.8, 265.3, 374.1, 591.6", \
          "152.4, 187, 235.3, 302.5, 394.5, 523.5, 741.1", \
          "220.9, 275.4, 352.5, 455.4, 593.5, 779.6, 1040", \
          "311.1, 398.8, 519.9, 681.9, 895.2, 1175, 1550" \
        );
      }
      fall_transition (delay_template_10x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "20.24, 33.03, 58.63, 109.9, 212.4, 417.5, 827.6", \
          "20.25, 33.05, 58.66, 109.9, 212.3, 417.2, 826.9", \
          "20.59, 33.09, 58.64, 109.9, 212.3, 417.2, 826.8", \
          "23.8, 35.26, 59.52, 109.8, 212.3, 417.2, 827", \
          "33.21, 43.45, 65.38, 112.8, 212.5, 417.3, 827.1", \
          "49.87, 62.4, 83.99, 126.3, 219.9, 417.7, 827.1", \
          "78.6, 95.57, 122.3, 165.4, 248.8, 434.2, 828.9", \
          "129, 152.4, 187.1, 242.7, 328.4, 494.8, 862.8", \
          "215, 249.8, 299.2, 371.4, 483.1, 654.9, 986.4", \
          "355.8, 412, 492, 593, 740.1, 963.4, 1308" \
        );
      }
    }
  }
  pin (A) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 0.3072 ;
    rise_capacitance : 0.3072 ;
    fall_capacitance : 0.301 ;
    max_transition : 2560 ;
  }
  pin (B) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 0.3295 ;
    rise_capacitance : 0.3295 ;
    fall_capacitance : 0.3293 ;
    max_transition : 2560 ;
  }
}

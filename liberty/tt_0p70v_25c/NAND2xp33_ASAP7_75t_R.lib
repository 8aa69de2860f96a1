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
    max_transition : 1280 ;
    timing () {
      related_pin : "A" ;
      timing_sense : negative_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "11.79, 16.25, 25.07, 42.65, 77.71, 147.8, 288", \
          "13.63, 18.13, 27, 44.57, 79.63, 149.7, 289.9", \
          "17.43, 21.94, 30.84, 48.43, 83.59, 153.6, 293.7", \
          "23.79, 29.39, 38.6, 56.28, 91.39, 161.6, 301.8", \
          "32.8, 40.52, 52.82, 71.88, 107.1, 177.2, 317.7", \
          "45.46, 56.24, 73.36, 99.38, 138.5, 208.8, 349", \
          "63.47, 78.43, 102.2, 138.5, 192.2, 271.6, 412.3", \
          "90.3, 110.3, 143, 193.5, 268.5, 377.9, 537.9", \
          "132.2, 158.7, 202.4, 271.2, 375.7, 528.3, 749.1" \
        );
      }
      rise_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "16.7, 26.29, 45.37, 83.88, 160.7, 314.4, 620.7", \
          "17, 26.34, 45.56, 83.45, 160.4, 314.2, 621.5", \
          "18.86, 27.62, 46, 83.79, 160.5, 314, 620", \
          "24.18, 32.31, 49.43, 85.21, 160.8, 312.3, 619", \
          "33.88, 43.19, 59.34, 93.01, 165, 314.6, 617.6", \
          "47.74, 60.46, 80.77, 113.6, 179.5, 322.4, 620.7", \
          "67.72, 85.44, 113.1, 155.3, 222.5, 353.7, 638.2", \
          "96.71, 121.1, 159.2, 217.3, 304.2, 439.1, 702.4", \
          "140.8, 173.4, 226.2, 306.5, 426.6, 601.9, 872.1" \
        );
      }
      cell_fall (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "8.626, 11.91, 18.43, 31.45, 57.47, 109.5, 213.6", \
          "9.993, 13.29, 19.82, 32.85, 58.88, 110.9, 215", \
          "12.27, 15.89, 22.49, 35.54, 61.55, 113.6, 217.7", \
          "15.66, 20.01, 27.51, 40.83, 66.95, 118.9, 222.9", \
          "20.29, 26.06, 35.37, 50.72, 77.5, 129.6, 233.7", \
          "25.83, 34, 46.64, 65.96, 97.13, 150.8, 255", \
          "31.33, 43.1, 61, 87.49, 127.1, 189.9, 297.5", \
          "35.1, 51.93, 77.37, 114.8, 169.2, 249.2, 375.3", \
          "34.04, 57.12, 93.02, 146.1, 222.7, 332.7, 493.7" \
        );
      }
      fall_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "10.91, 17.62, 31.07, 57.98, 111.8, 219.6, 435", \
          "11.3, 17.86, 31.13, 57.95, 111.8, 219.5, 434.9", \
          "12.63, 18.89, 31.85, 58.25, 111.7, 219.5, 434.9", \
          "15.74, 22.2, 34.33, 59.93, 112.6, 219.4, 434.7", \
          "21.14, 28.22, 41.17, 65.59, 116.3, 221, 434.7", \
          "30.82, 39.17, 53.56, 79.49, 128.1, 228.8, 438", \
          "47.57, 57.99, 75.26, 104.6, 156.1, 253, 453.9", \
          "76.03, 89.53, 112, 147.5, 207.1, 310.2, 503.8", \
          "120.2, 140.3, 171.1, 218.4, 291.2, 411.8, 617.9" \
        );
      }
    }
    timing () {
      related_pin : "B" ;
      timing_sense : negative_unate ;
      timing_type : combinational ;
      cell_rise (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "10.97, 15.54, 24.5, 42.1, 77.19, 147.5, 288.2", \
          "12.69, 17.33, 26.36, 44.1, 79.06, 149.1, 289.3", \
          "16.33, 20.98, 30.07, 47.87, 83.21, 153.1, 293", \
          "21.96, 28.07, 37.63, 55.49, 90.87, 161.1, 302", \
          "29.94, 38.38, 51.36, 70.93, 106.3, 177.1, 317", \
          "41.13, 52.9, 70.97, 97.79, 137.5, 208.2, 349.2", \
          "57.07, 73.33, 98.52, 135.9, 190.6, 270.6, 412.1", \
          "80.74, 102.7, 137.1, 189.4, 265.8, 376.2, 536.9", \
          "117.2, 146.6, 193.1, 264.4, 371.1, 525.5, 747.4" \
        );
      }
      rise_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "14.75, 24.39, 43.51, 81.81, 158.6, 311.5, 617.2", \
          "15, 24.36, 43.47, 81.88, 158.8, 312.2, 619.1", \
          "17.01, 25.7, 43.94, 81.58, 158.3, 312.4, 619.4", \
          "22.83, 30.44, 47.28, 83.41, 158.6, 312.3, 618", \
          "32.1, 41.72, 57.44, 90.98, 162.8, 312.3, 619.7", \
          "45.47, 58.56, 79.07, 111.8, 177.6, 321.1, 617.9", \
          "64.87, 82.91, 110.9, 153.6, 220.4, 351.7, 635.1", \
          "93.15, 118.3, 157.2, 215.4, 302.7, 437.6, 698.8", \
          "137.4, 170.8, 224.4, 305, 425.1, 600.6, 872" \
        );
      }
      cell_fall (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "8.57, 11.89, 18.44, 31.48, 57.51, 109.5, 213.6", \
          "10.23, 13.58, 20.15, 33.21, 59.24, 111.3, 215.3", \
          "13.2, 17.02, 23.63, 36.75, 62.78, 114.8, 218.8", \
          "17.14, 22.34, 30.46, 43.75, 69.85, 121.9, 226", \
          "22.15, 29.39, 40.47, 57.25, 83.96, 136.1, 240.1", \
          "28.27, 38.17, 53.66, 76.64, 110.8, 164.4, 268.6", \
          "35.04, 48.84, 70.13, 102.1, 148.9, 217.8, 325.3", \
          "41.12, 59.96, 89.37, 133.7, 198.9, 293.4, 431.8", \
          "43.2, 68.96, 108.8, 170.3, 260.6, 392.6, 582.5" \
        );
      }
      fall_transition (delay_template_9x7) {
        index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
        index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
        values ( \
          "10.89, 17.62, 31.09, 58, 111.8, 219.4, 434.6", \
          "11.52, 17.91, 31.07, 57.97, 111.8, 219.4, 434.7", \
          "13.79, 19.71, 32.21, 58.29, 111.8, 219.4, 434.6", \
          "18.34, 24.78, 36.26, 60.91, 112.6, 219.4, 434.8", \
          "25.25, 32.98, 46.32, 69.51, 118.5, 221.4, 434.6", \
          "36.24, 46.27, 62.31, 89.3, 136.4, 233.6, 439", \
          "53.96, 66.82, 87.9, 121.1, 175.4, 270.1, 464", \
          "81.8, 100, 128.5, 171.1, 238.5, 347.8, 537.6", \
          "127.7, 152.6, 191.5, 250.6, 337.6, 474, 692.8" \
        );
      }
    }
  }
  pin (A) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 0.3319 ;
    rise_capacitance : 0.3319 ;
    fall_capacitance : 0.3279 ;
    max_transition : 1280 ;
  }
  pin (B) {
    direction : input ;
    related_power_pin : VDD ;
    related_ground_pin : VSS ;
    capacitance : 0.354 ;
    rise_capacitance : 0.354 ;
    fall_capacitance : 0.354 ;
    max_transition : 1280 ;
  }
}

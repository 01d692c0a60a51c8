/* Written by adcurra build from config/ci.toml: current-source models of the kit netlists, tables filled by the model's own ramp integration */
library (adcurra_asap7_SL_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  default_operating_conditions : PVT_0P7V_25C;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  cell (INVx2_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.2661;
      rise_capacitance : 1.26607;
      fall_capacitance : 1.2661;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "4.51961, 6.70203, 8.85853, 11.0075, 15.2767, 19.5309, 28.0296, 36.5149, 53.4669, 70.431, 104.334, 138.258", \
            "5.58386, 7.7889, 9.92219, 12.0544, 16.315, 20.5658, 29.0623, 37.5448, 54.5212, 71.4737, 105.396, 139.286", \
            "7.08096, 9.83794, 12.2063, 14.3138, 18.5224, 22.7472, 31.2139, 39.6851, 56.6344, 73.5894, 107.488, 141.397", \
            "9.41858, 12.8259, 15.7397, 18.3746, 23.1047, 27.3484, 35.7132, 44.1232, 61.0007, 77.9106, 111.773, 145.654", \
            "11.3255, 15.2566, 18.5726, 21.5555, 26.9171, 31.7435, 40.3812, 48.7189, 65.4998, 82.3509, 116.137, 149.981", \
            "12.9935, 17.3778, 21.0442, 24.3195, 30.1817, 35.4609, 44.9168, 53.4129, 70.0954, 86.8755, 120.577, 154.364", \
            "15.9113, 21.0599, 25.3297, 29.1117, 35.8136, 41.8088, 52.55, 62.2023, 79.4727, 96.1172, 129.625, 163.288", \
            "18.49, 24.277, 29.0598, 33.2792, 40.7085, 47.3075, 59.0706, 69.6396, 88.5483, 105.534, 138.852, 172.377", \
            "23.0734, 29.908, 35.5454, 40.5015, 49.1759, 56.8158, 70.2955, 82.3179, 103.82, 123.125, 157.655, 190.911", \
            "27.2027, 34.8934, 41.2381, 46.8098, 56.538, 65.0715, 80.0346, 93.2834, 116.851, 138, 175.815, 209.776" \
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "6.44675, 11.0865, 15.8677, 20.732, 30.4606, 40.1893, 59.6466, 79.1039, 118.018, 156.933, 234.762, 312.591", \
            "7.53752, 11.8787, 16.4352, 21.0921, 30.5756, 40.1899, 59.6466, 79.1039, 118.019, 156.933, 234.762, 312.591", \
            "10.2539, 14.1101, 18.3323, 22.7232, 31.7862, 41.0668, 59.9841, 79.1789, 118.018, 156.933, 234.762, 312.592", \
            "14.4378, 19.1552, 23.2272, 27.2312, 35.654, 44.4036, 62.4766, 80.9987, 118.777, 157.133, 234.762, 312.591", \
            "18.3694, 23.4771, 28.0929, 32.3807, 40.3442, 48.6984, 66.0854, 84.0435, 120.93, 158.567, 235.084, 312.591", \
            "22.1323, 27.5796, 32.4711, 37.0396, 45.3974, 53.4536, 70.2935, 87.7663, 123.858, 160.86, 236.359, 313.034", \
            "29.2983, 35.3937, 40.7352, 45.7003, 54.942, 63.5135, 79.669, 96.3896, 131.126, 167.006, 240.718, 315.95", \
            "36.1632, 42.8273, 48.5991, 53.893, 63.7056, 72.8484, 89.679, 105.882, 139.573, 174.487, 246.615, 320.579", \
            "49.4981, 56.9648, 63.5142, 69.4402, 80.2119, 90.1701, 108.666, 125.806, 158.308, 191.769, 261.21, 332.929", \
            "62.7655, 70.533, 77.702, 84.1987, 95.8846, 106.532, 126.193, 144.485, 178.212, 210.732, 278.129, 347.933" \
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "4.07394, 5.94863, 7.803, 9.64003, 13.3103, 16.967, 24.2687, 31.5608, 46.1642, 60.759, 89.9157, 119.102", \
            "4.86638, 6.92753, 8.76857, 10.6035, 14.2683, 17.9225, 25.2243, 32.5241, 47.1146, 61.703, 90.8822, 120.039", \
            "5.75347, 8.40651, 10.6367, 12.6205, 16.2647, 19.9053, 27.1917, 34.481, 49.0571, 63.6378, 92.8065, 121.974", \
            "6.72197, 10.1311, 12.9776, 15.506, 19.9818, 23.9614, 31.2488, 38.5026, 53.0365, 67.59, 96.7216, 125.866", \
            "7.21777, 11.1969, 14.5087, 17.4399, 22.6096, 27.1932, 35.3019, 42.6106, 57.1002, 71.6181, 100.701, 129.82", \
            "7.47036, 11.919, 15.6179, 18.8861, 24.6335, 29.7143, 38.6828, 46.6438, 61.2136, 75.6962, 104.729, 133.812", \
            "7.56568, 12.7762, 17.1085, 20.9328, 27.6407, 33.5466, 43.9245, 53.1059, 69.3286, 83.947, 112.889, 141.896", \
            "7.33719, 13.1657, 18.0151, 22.296, 29.7995, 36.3951, 47.9485, 58.1351, 76.09, 92.0143, 121.142, 150.082", \
            "6.34502, 13.1634, 18.8474, 23.8677, 32.6684, 40.3978, 53.9037, 65.7611, 86.5568, 104.935, 137.386, 166.619", \
            "4.93815, 12.5478, 18.9053, 24.5253, 34.3819, 43.0397, 58.1593, 71.4122, 94.5797, 114.979, 150.907, 182.758" \
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "5.31576, 9.01826, 12.8382, 16.7516, 24.6252, 32.4988, 48.246, 63.9932, 95.4877, 126.982, 189.971, 252.96", \
            "6.54415, 9.94234, 13.5496, 17.2584, 24.8463, 32.5595, 48.246, 63.9932, 95.4876, 126.982, 189.971, 252.96", \
            "9.15303, 12.4656, 15.7479, 19.1881, 26.3412, 33.7109, 48.8185, 64.2115, 95.4877, 126.982, 189.971, 252.96", \
            "13.5321, 17.421, 20.9922, 24.2611, 30.8278, 37.6812, 51.9183, 66.605, 96.7484, 127.489, 189.971, 252.96", \
            "17.6311, 21.9008, 25.714, 29.3153, 36.0356, 42.5619, 56.1716, 70.2927, 99.4995, 129.489, 190.764, 253.055", \
            "21.5189, 26.18, 30.2334, 34.0128, 41.1349, 47.8019, 60.9815, 74.6634, 103.071, 132.391, 192.601, 254.035", \
            "28.8828, 34.2777, 38.8313, 42.9689, 50.6164, 57.8106, 71.3257, 84.4432, 111.647, 139.844, 198.176, 258.098", \
            "35.9066, 41.9376, 46.9754, 51.4828, 59.652, 67.2237, 81.451, 94.8441, 121.285, 148.63, 205.376, 263.961", \
            "49.4392, 56.4489, 62.3439, 67.5531, 76.7856, 85.1152, 100.44, 114.821, 141.876, 168.197, 222.595, 278.945", \
            "62.6973, 70.3181, 76.9137, 82.7467, 92.9895, 102.089, 118.5, 133.658, 162.099, 188.903, 241.887, 296.562" \
          );
        }
      }
    }
  }
}

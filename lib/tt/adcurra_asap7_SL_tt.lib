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
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "4.51961, 6.70212, 8.86299, 11.0076, 15.2769, 19.5311, 28.0298, 36.5151, 53.4672, 70.4312, 104.334, 138.258", \
            "5.58389, 7.78893, 9.92227, 12.0545, 16.3152, 20.5659, 29.0625, 37.545, 54.5215, 71.474, 105.396, 139.286", \
            "7.081, 9.83798, 12.2063, 14.3138, 18.5225, 22.7473, 31.214, 39.6852, 56.6346, 73.5896, 107.488, 141.397", \
            "9.41875, 12.826, 15.7398, 18.3747, 23.1047, 27.3484, 35.7133, 44.1233, 61.0009, 77.9107, 111.774, 145.654", \
            "12.9938, 17.378, 21.0443, 24.3196, 30.1817, 35.461, 44.9169, 53.4129, 70.0955, 86.8756, 120.577, 154.364", \
            "15.9116, 21.0602, 25.3299, 29.1119, 35.8137, 41.8089, 52.55, 62.2024, 79.4728, 96.1173, 129.625, 163.288", \
            "18.4904, 24.2773, 29.0601, 33.2794, 40.7087, 47.3076, 59.0706, 69.6397, 88.5484, 105.534, 138.852, 172.377", \
            "20.8564, 27.1976, 32.4308, 37.0372, 45.1185, 52.2603, 64.9191, 76.2569, 96.5571, 114.763, 148.206, 181.593", \
            "23.0738, 29.9084, 35.5458, 40.5018, 49.1761, 56.816, 70.2956, 82.318, 103.82, 123.125, 157.655, 190.911", \
            "25.181, 32.4626, 38.4682, 43.744, 52.9644, 61.0661, 75.3104, 87.9651, 110.542, 130.818, 167.038, 200.312", \
            "27.2031, 34.8938, 41.2384, 46.8101, 56.5383, 65.0717, 80.0347, 93.2835, 116.851, 138, 175.815, 209.776" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "6.4459, 11.0858, 15.8671, 20.7314, 30.4601, 40.1888, 59.646, 79.1033, 118.018, 156.932, 234.762, 312.591", \
            "7.53623, 11.8778, 16.4344, 21.0913, 30.575, 40.1893, 59.646, 79.1034, 118.018, 156.933, 234.762, 312.591", \
            "10.2522, 14.1086, 18.331, 22.7221, 31.7853, 41.066, 59.9834, 79.1783, 118.018, 156.932, 234.762, 312.591", \
            "14.4357, 19.1534, 23.2256, 27.2297, 35.6527, 44.4025, 62.4757, 80.9979, 118.776, 157.133, 234.762, 312.591", \
            "22.1299, 27.5774, 32.4691, 37.0378, 45.3958, 53.4521, 70.2922, 87.7651, 123.857, 160.859, 236.359, 313.033", \
            "29.2957, 35.3913, 40.733, 45.6982, 54.9402, 63.5118, 79.6675, 96.3882, 131.125, 167.005, 240.717, 315.95", \
            "36.1604, 42.8248, 48.5968, 53.8908, 63.7036, 72.8466, 89.6774, 105.881, 139.572, 174.486, 246.614, 320.578", \
            "42.8631, 49.9912, 56.1681, 61.7826, 72.0856, 81.6689, 99.4392, 115.816, 148.721, 182.833, 253.536, 326.336", \
            "49.4951, 56.9622, 63.5118, 69.4378, 80.2097, 90.168, 108.664, 125.804, 158.307, 191.767, 261.209, 332.928", \
            "56.1115, 63.7935, 70.6771, 76.8967, 88.1318, 98.4397, 117.55, 135.309, 168.164, 201.108, 269.45, 340.17", \
            "62.7622, 70.5302, 77.6994, 84.1962, 95.8823, 106.53, 126.191, 144.483, 178.21, 210.731, 278.128, 347.932" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "4.07388, 5.94861, 7.80301, 9.64005, 13.3104, 16.967, 24.2687, 31.5609, 46.1643, 60.7591, 89.9157, 119.102", \
            "4.86642, 6.92751, 8.76856, 10.6035, 14.2683, 17.9225, 25.2243, 32.5242, 47.1147, 61.703, 90.8823, 120.039", \
            "5.75362, 8.40658, 10.6368, 12.6205, 16.2647, 19.9053, 27.1917, 34.481, 49.0572, 63.6379, 92.8066, 121.974", \
            "6.72225, 10.1312, 12.9777, 15.5061, 19.9818, 23.9614, 31.2488, 38.5026, 53.0365, 67.5901, 96.7217, 125.866", \
            "7.47077, 11.9193, 15.6181, 18.8863, 24.6337, 29.7144, 38.6828, 46.6438, 61.2136, 75.6962, 104.729, 133.812", \
            "7.56615, 12.7766, 17.1088, 20.933, 27.6409, 33.5467, 43.9246, 53.106, 69.3287, 83.947, 112.889, 141.896", \
            "7.3377, 13.1662, 18.0155, 22.2963, 29.7998, 36.3954, 47.9486, 58.1352, 76.0901, 92.0143, 121.142, 150.082", \
            "6.91007, 13.2654, 18.558, 23.2312, 31.4223, 38.6173, 51.2001, 62.2656, 81.719, 98.9414, 129.426, 158.333", \
            "6.3455, 13.1639, 18.8479, 23.8681, 32.6687, 40.3981, 53.9039, 65.7612, 86.5569, 104.935, 137.386, 166.619", \
            "5.68074, 12.9138, 18.9498, 24.2833, 33.6351, 41.8482, 56.1942, 68.7766, 90.8021, 110.23, 144.492, 174.906", \
            "4.93864, 12.5483, 18.9058, 24.5258, 34.3822, 43.04, 58.1596, 71.4124, 94.5799, 114.979, 150.907, 182.758" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "5.31457, 9.01719, 12.8372, 16.7506, 24.6242, 32.4979, 48.2451, 63.9923, 95.4868, 126.981, 189.97, 252.959", \
            "6.5427, 9.94105, 13.5484, 17.2573, 24.8453, 32.5586, 48.2451, 63.9922, 95.4867, 126.981, 189.97, 252.959", \
            "9.15125, 12.4641, 15.7465, 19.1868, 26.3399, 33.7098, 48.8174, 64.2105, 95.4868, 126.981, 189.97, 252.959", \
            "13.5301, 17.4191, 20.9905, 24.2595, 30.8264, 37.6798, 51.917, 66.6038, 96.7474, 127.488, 189.97, 252.959", \
            "21.5165, 26.1779, 30.2315, 34.011, 41.1331, 47.8003, 60.9801, 74.662, 103.07, 132.39, 192.599, 254.034", \
            "28.8802, 34.2754, 38.8292, 42.9669, 50.6145, 57.8088, 71.3241, 84.4417, 111.646, 139.842, 198.175, 258.097", \
            "35.9037, 41.9351, 46.9732, 51.4807, 59.65, 67.2218, 81.4493, 94.8425, 121.283, 148.629, 205.374, 263.96", \
            "42.7299, 49.2972, 54.7833, 59.6517, 68.3542, 76.3003, 91.0901, 105.035, 131.443, 158.186, 213.625, 271.019", \
            "49.4359, 56.4462, 62.3414, 67.5509, 76.7835, 85.1132, 100.439, 114.819, 141.874, 168.196, 222.594, 278.943", \
            "56.0786, 63.4388, 69.7039, 75.234, 84.9833, 93.6999, 109.563, 124.339, 152.141, 178.468, 232.065, 287.507", \
            "62.6936, 70.3151, 76.9111, 82.7443, 92.9873, 102.087, 118.498, 133.656, 162.098, 188.902, 241.886, 296.56" \
          );
        }
      }
    }
  }
}

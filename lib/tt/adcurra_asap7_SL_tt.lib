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
      capacitance : 1.26611;
      rise_capacitance : 1.26607;
      fall_capacitance : 1.26611;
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
            "4.51965, 6.70218, 8.86306, 11.0077, 15.277, 19.5312, 28.03, 36.5153, 53.4673, 70.4313, 104.335, 138.258", \
            "5.58391, 7.78896, 9.92233, 12.0546, 16.3153, 20.566, 29.0626, 37.5451, 54.5216, 71.4741, 105.396, 139.287", \
            "7.08101, 9.83801, 12.2064, 14.3139, 18.5225, 22.7474, 31.2141, 39.6853, 56.6347, 73.5897, 107.489, 141.398", \
            "9.41876, 12.826, 15.7398, 18.3747, 23.1048, 27.3485, 35.7134, 44.1234, 61.001, 77.9108, 111.774, 145.655", \
            "12.9938, 17.378, 21.0443, 24.3196, 30.1817, 35.461, 44.9169, 53.413, 70.0956, 86.8757, 120.577, 154.364", \
            "15.9116, 21.0602, 25.3299, 29.1119, 35.8137, 41.8089, 52.55, 62.2024, 79.4728, 96.1174, 129.625, 163.288", \
            "18.4904, 24.2773, 29.0601, 33.2794, 40.7087, 47.3077, 59.0706, 69.6397, 88.5484, 105.534, 138.852, 172.377", \
            "20.8564, 27.1976, 32.4308, 37.0372, 45.1185, 52.2603, 64.9192, 76.257, 96.5571, 114.763, 148.206, 181.593", \
            "23.0738, 29.9084, 35.5458, 40.5018, 49.1761, 56.816, 70.2956, 82.318, 103.82, 123.125, 157.655, 190.911", \
            "25.1811, 32.4626, 38.4682, 43.7441, 52.9644, 61.0661, 75.3104, 87.9651, 110.542, 130.818, 167.038, 200.312", \
            "27.2031, 34.8938, 41.2385, 46.8101, 56.5383, 65.0717, 80.0348, 93.2835, 116.851, 138, 175.815, 209.776" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "6.44588, 11.0858, 15.8671, 20.7314, 30.4601, 40.1888, 59.646, 79.1033, 118.018, 156.932, 234.762, 312.591", \
            "7.5362, 11.8777, 16.4343, 21.0913, 30.5749, 40.1893, 59.646, 79.1034, 118.018, 156.933, 234.762, 312.591", \
            "10.2522, 14.1086, 18.331, 22.722, 31.7853, 41.066, 59.9834, 79.1783, 118.018, 156.932, 234.762, 312.591", \
            "14.4356, 19.1533, 23.2256, 27.2297, 35.6527, 44.4024, 62.4756, 80.9979, 118.776, 157.133, 234.762, 312.591", \
            "22.1298, 27.5774, 32.4691, 37.0378, 45.3957, 53.4521, 70.2921, 87.7651, 123.857, 160.859, 236.359, 313.033", \
            "29.2956, 35.3912, 40.733, 45.6982, 54.9402, 63.5117, 79.6674, 96.3882, 131.125, 167.005, 240.717, 315.95", \
            "36.1604, 42.8248, 48.5968, 53.8907, 63.7036, 72.8465, 89.6773, 105.881, 139.572, 174.486, 246.614, 320.578", \
            "42.863, 49.9911, 56.1681, 61.7825, 72.0855, 81.6689, 99.4391, 115.816, 148.721, 182.833, 253.536, 326.336", \
            "49.495, 56.9622, 63.5117, 69.4378, 80.2097, 90.1679, 108.664, 125.804, 158.307, 191.767, 261.209, 332.928", \
            "56.1115, 63.7934, 70.677, 76.8966, 88.1317, 98.4396, 117.55, 135.309, 168.164, 201.108, 269.45, 340.17", \
            "62.7621, 70.5302, 77.6994, 84.1962, 95.8822, 106.53, 126.191, 144.483, 178.21, 210.731, 278.128, 347.932" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "4.07393, 5.94868, 7.8031, 9.64015, 13.3105, 16.9671, 24.2688, 31.561, 46.1644, 60.7592, 89.9159, 119.102", \
            "4.86647, 6.92756, 8.76863, 10.6036, 14.2685, 17.9226, 25.2244, 32.5243, 47.1148, 61.7032, 90.8824, 120.039", \
            "5.75366, 8.40663, 10.6368, 12.6206, 16.2648, 19.9054, 27.1918, 34.4812, 49.0573, 63.638, 92.8067, 121.974", \
            "6.72228, 10.1313, 12.9778, 15.5062, 19.9819, 23.9615, 31.2489, 38.5027, 53.0366, 67.5902, 96.7218, 125.866", \
            "7.47078, 11.9193, 15.6181, 18.8863, 24.6337, 29.7144, 38.6829, 46.6439, 61.2137, 75.6963, 104.729, 133.812", \
            "7.56616, 12.7766, 17.1089, 20.9331, 27.6409, 33.5468, 43.9246, 53.106, 69.3287, 83.9471, 112.89, 141.896", \
            "7.33771, 13.1662, 18.0155, 22.2963, 29.7998, 36.3954, 47.9487, 58.1353, 76.0902, 92.0144, 121.142, 150.082", \
            "6.91008, 13.2655, 18.558, 23.2312, 31.4223, 38.6173, 51.2001, 62.2657, 81.719, 98.9415, 129.426, 158.333", \
            "6.34552, 13.1639, 18.8479, 23.8681, 32.6687, 40.3981, 53.9039, 65.7613, 86.5569, 104.935, 137.386, 166.619", \
            "5.68075, 12.9138, 18.9499, 24.2833, 33.6351, 41.8482, 56.1943, 68.7767, 90.8022, 110.23, 144.492, 174.906", \
            "4.93865, 12.5483, 18.9058, 24.5258, 34.3823, 43.04, 58.1596, 71.4125, 94.5799, 114.979, 150.907, 182.758" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "5.31454, 9.01716, 12.8371, 16.7506, 24.6242, 32.4979, 48.2451, 63.9923, 95.4868, 126.981, 189.97, 252.959", \
            "6.54264, 9.94099, 13.5484, 17.2573, 24.8453, 32.5586, 48.2451, 63.9922, 95.4867, 126.981, 189.97, 252.959", \
            "9.15115, 12.464, 15.7464, 19.1867, 26.3399, 33.7097, 48.8174, 64.2105, 95.4868, 126.981, 189.97, 252.959", \
            "13.53, 17.419, 20.9904, 24.2594, 30.8263, 37.6797, 51.917, 66.6037, 96.7473, 127.488, 189.97, 252.959", \
            "21.5164, 26.1778, 30.2314, 34.0108, 41.133, 47.8002, 60.98, 74.6619, 103.07, 132.39, 192.599, 254.034", \
            "28.8801, 34.2753, 38.8291, 42.9668, 50.6144, 57.8087, 71.3239, 84.4415, 111.646, 139.842, 198.175, 258.097", \
            "35.9036, 41.935, 46.9731, 51.4806, 59.6499, 67.2217, 81.4491, 94.8424, 121.283, 148.629, 205.374, 263.96", \
            "42.7298, 49.2971, 54.7832, 59.6516, 68.3541, 76.3001, 91.0899, 105.035, 131.443, 158.186, 213.625, 271.019", \
            "49.4358, 56.446, 62.3413, 67.5507, 76.7834, 85.1131, 100.438, 114.819, 141.874, 168.196, 222.594, 278.943", \
            "56.0785, 63.4386, 69.7038, 75.2339, 84.9832, 93.6998, 109.563, 124.339, 152.141, 178.468, 232.065, 287.507", \
            "62.6935, 70.315, 76.911, 82.7442, 92.9872, 102.087, 118.498, 133.656, 162.098, 188.902, 241.885, 296.56" \
          );
        }
      }
    }
  }
}

/* Written by adcurra build from config/ci.toml: current-source models of the kit netlists, tables filled by the model's own ramp integration */
library (adcurra_asap7_R_tt) {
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
  cell (INVx2_ASAP7_75t_R) {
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
      capacitance : 1.17401;
      rise_capacitance : 1.17398;
      fall_capacitance : 1.17401;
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
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.31938, 7.84963, 9.35207, 12.3282, 15.283, 21.1649, 27.0289, 38.7217, 50.4401, 73.8125, 97.1895, 190.695", \
            "7.84503, 9.37096, 10.8803, 13.8714, 16.8342, 22.7356, 28.6047, 40.3307, 52.027, 75.4403, 98.8181, 192.399", \
            "10.7626, 12.5226, 14.0276, 17.0178, 19.9898, 25.8998, 31.7913, 43.534, 55.2533, 78.655, 102.066, 195.625", \
            "14.9096, 17.4531, 19.6171, 23.2743, 26.3736, 32.2961, 38.1955, 49.9536, 61.6885, 85.1185, 108.532, 202.101", \
            "18.0171, 21.2074, 23.9132, 28.4545, 32.2822, 38.7169, 44.6266, 56.3997, 68.143, 91.5858, 115.005, 208.593", \
            "20.5648, 24.3114, 27.4912, 32.8176, 37.2872, 44.7585, 51.0591, 62.8519, 74.604, 98.0587, 121.483, 215.09", \
            "24.6962, 29.3707, 33.3565, 40.0436, 45.6441, 54.9474, 62.726, 75.7408, 87.526, 111.011, 134.449, 228.08", \
            "28.0616, 33.4986, 38.1579, 46.0047, 52.5879, 63.5096, 72.6047, 87.7176, 100.421, 123.956, 147.414, 241.069", \
            "33.523, 40.189, 45.9444, 55.7121, 63.9553, 77.668, 89.074, 107.916, 123.604, 149.778, 173.321, 267.061", \
            "37.9907, 45.6495, 52.2932, 63.6324, 73.2558, 89.3372, 102.744, 124.873, 143.226, 173.63, 199.132, 293.037" \
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "8.06891, 11.2809, 14.4929, 20.9169, 27.3409, 40.1888, 53.0367, 78.7327, 104.429, 155.82, 207.212, 412.78", \
            "8.61131, 11.5931, 14.6589, 20.9312, 27.3408, 40.1888, 53.0368, 78.7327, 104.429, 155.82, 207.212, 412.78", \
            "10.6931, 13.3357, 16.1283, 21.9667, 28.006, 40.4118, 53.0663, 78.7327, 104.429, 155.82, 207.212, 412.779", \
            "15.5602, 18.1528, 20.5537, 25.7432, 31.2399, 42.7761, 54.7484, 79.4007, 104.599, 155.82, 207.212, 412.78", \
            "19.4664, 22.7007, 25.5253, 30.4175, 35.5267, 46.3739, 57.7674, 81.5021, 105.979, 156.134, 207.212, 412.779", \
            "22.8763, 26.6151, 29.8407, 35.4181, 40.2805, 50.6013, 61.5129, 84.4374, 108.26, 157.395, 207.671, 412.78", \
            "28.7498, 33.4015, 37.3716, 44.1191, 49.9196, 60.0024, 70.202, 91.7963, 114.48, 161.78, 210.606, 412.786", \
            "33.8159, 39.2696, 43.9111, 51.7415, 58.396, 69.7639, 79.7189, 100.337, 122.082, 167.776, 215.299, 413.821", \
            "42.5403, 49.3473, 55.1527, 64.9133, 73.1332, 86.9487, 98.7199, 119.149, 139.561, 182.656, 227.921, 419.869", \
            "50.1348, 58.0648, 64.853, 76.2906, 85.9069, 101.965, 115.5, 138.469, 158.578, 199.818, 243.232, 429.389" \
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.66853, 6.95076, 8.2102, 10.707, 13.1806, 18.1161, 23.053, 32.895, 42.7304, 62.3796, 82.0717, 160.714", \
            "7.15877, 8.4463, 9.71723, 12.2283, 14.7166, 19.6667, 24.606, 34.4559, 44.2991, 63.9838, 83.6414, 162.304", \
            "9.77529, 11.4039, 12.7897, 15.3128, 17.8117, 22.7801, 27.7256, 37.5965, 47.4457, 67.13, 86.7988, 165.483", \
            "13.4103, 15.7529, 17.7513, 21.1293, 24, 29.0396, 33.9982, 43.8834, 53.7431, 73.4429, 93.1256, 171.8", \
            "16.1286, 19.0428, 21.5266, 25.7112, 29.2448, 35.1916, 40.286, 50.1858, 60.0559, 79.7623, 99.4478, 178.14", \
            "18.3591, 21.7618, 24.6639, 29.5504, 33.6675, 40.5626, 46.3827, 56.4912, 66.3717, 86.087, 105.779, 184.478", \
            "21.9713, 26.1948, 29.8059, 35.8938, 41.02, 49.5759, 56.7506, 68.7642, 79, 98.7447, 118.446, 197.159", \
            "24.8936, 29.805, 34.0139, 41.1237, 47.1171, 57.116, 65.4821, 79.4218, 91.1455, 111.397, 131.118, 209.845", \
            "29.5576, 35.6097, 40.8134, 49.6345, 57.0928, 69.5567, 79.9812, 97.2921, 111.754, 135.907, 156.426, 235.226", \
            "33.2712, 40.2713, 46.3036, 56.5553, 65.2458, 79.8015, 91.9924, 112.23, 129.1, 157.135, 180.668, 260.609" \
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.30152, 8.81295, 11.3244, 16.3472, 21.3701, 31.4157, 41.4614, 61.5528, 81.6442, 121.827, 162.01, 322.741", \
            "6.92815, 9.21676, 11.581, 16.4275, 21.3701, 31.4158, 41.4615, 61.5528, 81.6442, 121.827, 162.01, 322.741", \
            "9.00216, 11.0043, 13.1296, 17.5988, 22.2378, 31.8063, 41.5927, 61.5528, 81.6443, 121.827, 162.01, 322.74", \
            "13.085, 15.4334, 17.4943, 21.4402, 25.6242, 34.4308, 43.6079, 62.5933, 82.0652, 121.827, 162.01, 322.741", \
            "16.4386, 19.191, 21.6338, 25.9876, 29.8862, 38.1433, 46.8256, 64.9946, 83.8159, 122.541, 162.113, 322.74", \
            "19.4354, 22.5588, 25.3022, 30.1295, 34.4325, 42.3683, 50.67, 68.1421, 86.3837, 124.184, 163.017, 322.741", \
            "24.7522, 28.5398, 31.8289, 37.5296, 42.5225, 51.3318, 59.2788, 75.7301, 92.9963, 129.168, 166.685, 323.012", \
            "29.4856, 33.8619, 37.639, 44.1309, 49.7589, 59.5638, 68.2369, 84.2445, 100.793, 135.594, 171.954, 324.925", \
            "37.8894, 43.2963, 47.9324, 55.8304, 62.6011, 74.2222, 84.3262, 102.054, 118.07, 150.924, 185.358, 332.437", \
            "45.3944, 51.6996, 57.0913, 66.2304, 74.0181, 87.2756, 98.6868, 118.456, 135.873, 168.011, 201.057, 343.106" \
          );
        }
      }
    }
  }
}

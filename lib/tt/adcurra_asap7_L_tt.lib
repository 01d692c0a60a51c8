/* Written by adcurra build from config/ci.toml: current-source models of the kit netlists, tables filled by the model's own ramp integration */
library (adcurra_asap7_L_tt) {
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
  cell (INVx2_ASAP7_75t_L) {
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
      capacitance : 1.22002;
      rise_capacitance : 1.21999;
      fall_capacitance : 1.22002;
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
            "5.2365, 6.50151, 7.74991, 10.2216, 12.6685, 17.5429, 22.3923, 32.0864, 41.7703, 61.1409, 80.4801, 157.827", \
            "6.55326, 7.79649, 9.0401, 11.5076, 13.9634, 18.8444, 23.71, 33.4065, 43.1047, 62.4597, 81.8221, 159.205", \
            "8.56425, 10.217, 11.6695, 14.1861, 16.6298, 21.5053, 26.3735, 36.0823, 45.7778, 65.1493, 84.5069, 161.889", \
            "11.366, 13.5711, 15.5158, 18.9017, 21.8484, 26.9502, 31.8002, 41.4963, 51.1863, 70.5528, 89.9105, 167.311", \
            "13.5411, 16.1389, 18.4397, 22.4632, 25.971, 32.0299, 37.2857, 46.9696, 56.645, 75.9962, 95.3468, 172.728", \
            "15.4061, 18.3219, 20.9071, 25.4421, 29.4093, 36.2714, 42.212, 52.4698, 62.1369, 81.4698, 100.809, 178.171", \
            "18.6064, 22.0442, 25.0893, 30.4381, 35.1354, 43.3001, 50.3853, 62.5764, 73.12, 92.4721, 111.784, 189.09", \
            "21.3763, 25.2492, 28.6742, 34.6849, 39.9665, 49.1727, 57.1903, 71.0101, 82.941, 103.505, 122.806, 200.048", \
            "26.1757, 30.7699, 34.825, 41.9254, 48.1543, 59.0203, 68.5171, 84.9697, 99.2121, 123.67, 144.791, 222.06", \
            "30.3768, 35.5705, 40.1508, 48.1584, 55.172, 67.3909, 78.0727, 96.6279, 112.749, 140.487, 164.4, 244.142" \
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.98255, 9.60873, 12.3213, 17.7751, 23.2288, 34.1363, 45.0438, 66.8589, 88.6737, 132.304, 175.934, 350.454", \
            "7.90942, 10.3443, 12.8669, 18.0502, 23.3465, 34.1363, 45.0439, 66.8588, 88.6739, 132.304, 175.934, 350.454", \
            "10.335, 12.5103, 14.8177, 19.6386, 24.6332, 34.922, 45.4535, 66.9063, 88.6739, 132.304, 175.934, 350.454", \
            "14.4578, 17.2113, 19.6607, 24.0169, 28.6253, 38.2288, 48.1721, 68.6685, 89.66, 132.472, 175.934, 350.454", \
            "17.7085, 20.9057, 23.7651, 28.8417, 33.263, 42.4264, 51.955, 71.7139, 92.076, 133.865, 176.507, 350.454", \
            "20.6233, 24.1734, 27.3552, 32.9977, 38.0101, 46.9964, 56.2275, 75.4102, 95.2545, 136.159, 178.073, 350.454", \
            "25.9011, 30.006, 33.6944, 40.256, 46.0797, 56.3527, 65.44, 83.8277, 102.875, 142.338, 183.004, 351.692", \
            "30.7331, 35.2935, 39.3843, 46.6722, 53.157, 64.5901, 74.6983, 92.9272, 111.427, 149.775, 189.422, 354.893", \
            "39.5997, 44.9386, 49.6934, 58.1352, 65.6559, 78.9596, 90.7198, 111.392, 129.762, 166.624, 204.713, 364.864", \
            "47.8008, 53.8054, 59.1322, 68.533, 76.8839, 91.6642, 104.762, 127.785, 148.088, 184.775, 221.821, 377.757" \
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "4.69863, 5.76769, 6.82163, 8.90901, 10.9789, 15.1022, 19.2131, 27.4293, 35.6295, 52.0418, 68.4345, 134.071", \
            "5.8663, 6.97965, 8.03495, 10.1277, 12.2036, 16.3373, 20.4526, 28.6683, 36.8849, 53.2859, 69.692, 135.325", \
            "7.36178, 8.91564, 10.274, 12.6245, 14.7044, 18.842, 22.9617, 31.1874, 39.4016, 55.8208, 72.224, 137.836", \
            "9.21467, 11.3081, 13.146, 16.3341, 19.0968, 23.8576, 28.0387, 36.2657, 44.4788, 60.8915, 77.2982, 142.907", \
            "10.4401, 12.9297, 15.1187, 18.9258, 22.2321, 27.9205, 32.8305, 41.3691, 49.5856, 65.9941, 82.3949, 147.991", \
            "11.3457, 14.1621, 16.6396, 20.9525, 24.7043, 31.169, 36.7446, 46.3183, 54.7002, 71.1129, 87.5068, 153.089", \
            "12.6107, 15.9636, 18.9142, 24.0539, 28.5301, 36.2599, 42.9398, 54.3929, 64.2532, 81.3607, 97.7648, 163.311", \
            "13.437, 17.2319, 20.5727, 26.3937, 31.4653, 40.2298, 47.8147, 60.8374, 72.041, 91.243, 108.021, 173.566", \
            "14.3473, 18.8646, 22.844, 29.7817, 35.8285, 46.2849, 55.3425, 70.9236, 84.3534, 107.338, 127.1, 194.121", \
            "14.6665, 19.7758, 24.2795, 32.1354, 38.9857, 50.835, 61.103, 78.7783, 94.0322, 120.173, 142.634, 214.663" \
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.60114, 7.65602, 9.75145, 14.0711, 18.3935, 27.0383, 35.683, 52.9725, 70.2621, 104.841, 139.42, 277.736", \
            "6.59455, 8.47651, 10.4343, 14.4787, 18.6196, 27.0719, 35.683, 52.9725, 70.262, 104.841, 139.42, 277.736", \
            "9.05057, 10.7784, 12.5395, 16.2513, 20.1166, 28.1213, 36.3417, 53.1563, 70.2638, 104.841, 139.42, 277.736", \
            "12.7729, 15.0668, 17.1623, 20.9093, 24.4366, 31.8217, 39.5012, 55.4129, 71.7853, 105.315, 139.472, 277.736", \
            "16.0353, 18.6446, 21.0121, 25.2985, 29.2036, 36.3305, 43.6545, 58.8878, 74.6713, 107.227, 140.591, 277.736", \
            "19.0363, 21.9196, 24.5183, 29.2, 33.4406, 41.1182, 48.2232, 62.9732, 78.2773, 110.003, 142.671, 277.88", \
            "24.546, 27.9176, 30.9181, 36.2674, 41.0775, 49.7309, 57.5735, 72.0066, 86.6549, 117.056, 148.554, 280.204", \
            "29.6227, 33.4342, 36.7941, 42.7259, 48.0178, 57.4872, 66.0244, 81.4492, 95.789, 125.282, 155.837, 284.446", \
            "38.9787, 43.5663, 47.5684, 54.5421, 60.674, 71.5192, 81.2205, 98.6138, 114.336, 143.353, 172.66, 296.322", \
            "47.6629, 52.9207, 57.497, 65.3993, 72.2864, 84.3347, 95.0206, 114.072, 131.205, 162.099, 190.918, 310.96" \
          );
        }
      }
    }
  }
}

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
  lu_table_template (delay_template_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
            "4.51982, 6.7021, 8.86082, 11.0058, 15.2754, 19.5318, 28.0284, 36.5158, 53.4808, 70.4399, 104.349, 138.262", \
            "5.58401, 7.78966, 9.92154, 12.0545, 16.3148, 20.5685, 29.0641, 37.5522, 54.5181, 71.478, 105.393, 139.304", \
            "7.08115, 9.83816, 12.2065, 14.3135, 18.5222, 22.7472, 31.2126, 39.6848, 56.635, 73.5876, 107.493, 141.399", \
            "9.41905, 12.8263, 15.74, 18.375, 23.1051, 27.3491, 35.715, 44.1253, 61.0025, 77.9131, 111.773, 145.655", \
            "12.9945, 17.3786, 21.0448, 24.3202, 30.1823, 35.4615, 44.9176, 53.4129, 70.0955, 86.8772, 120.579, 154.367", \
            "15.9129, 21.0612, 25.3307, 29.1127, 35.8144, 41.8097, 52.5509, 62.2033, 79.4747, 96.119, 129.628, 163.291", \
            "18.4924, 24.2788, 29.0613, 33.2805, 40.7097, 47.3087, 59.0717, 69.6408, 88.5496, 105.536, 138.854, 172.379", \
            "20.8592, 27.1996, 32.4325, 37.0387, 45.1199, 52.2616, 64.9204, 76.2582, 96.5585, 114.764, 148.208, 181.596", \
            "23.0777, 29.9111, 35.548, 40.5037, 49.1778, 56.8176, 70.2971, 82.3195, 103.821, 123.127, 157.658, 190.915", \
            "25.186, 32.466, 38.4709, 43.7465, 52.9664, 61.068, 75.3122, 87.9668, 110.544, 130.82, 167.041, 200.315", \
            "27.2092, 34.898, 41.2418, 46.8131, 56.5408, 65.074, 80.0368, 93.2855, 116.853, 138.002, 175.817, 209.779" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "6.44608, 11.0854, 15.8675, 20.7319, 30.4607, 40.1895, 59.6471, 79.1047, 118.02, 156.935, 234.766, 312.596", \
            "7.53688, 11.8785, 16.4338, 21.0916, 30.5745, 40.1908, 59.6471, 79.1048, 118.02, 156.935, 234.766, 312.596", \
            "10.2525, 14.1086, 18.3311, 22.7222, 31.7855, 41.0666, 59.9831, 79.1787, 118.02, 156.935, 234.766, 312.596", \
            "14.4358, 19.1538, 23.2267, 27.2308, 35.6531, 44.4038, 62.4782, 81.0011, 118.78, 157.136, 234.766, 312.596", \
            "22.1296, 27.5775, 32.4696, 37.0385, 45.3962, 53.4536, 70.2941, 87.7664, 123.859, 160.863, 236.364, 313.041", \
            "29.2948, 35.3909, 40.7331, 45.6986, 54.9411, 63.5131, 79.6698, 96.391, 131.129, 167.009, 240.724, 315.957", \
            "36.1591, 42.824, 48.5964, 53.8907, 63.7042, 72.8477, 89.6803, 105.884, 139.575, 174.491, 246.62, 320.585", \
            "42.8614, 49.9895, 56.1671, 61.782, 72.0858, 81.6699, 99.441, 115.818, 148.726, 182.839, 253.543, 326.344", \
            "49.4937, 56.9599, 63.5102, 69.4367, 80.2096, 90.1686, 108.665, 125.807, 158.31, 191.772, 261.216, 332.937", \
            "56.1101, 63.7906, 70.6747, 76.8951, 88.1311, 98.4399, 117.551, 135.312, 168.169, 201.113, 269.456, 340.179", \
            "62.7615, 70.5271, 77.6967, 84.194, 95.8813, 106.53, 126.192, 144.486, 178.213, 210.735, 278.136, 347.941" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "4.0743, 5.9501, 7.80159, 9.64206, 13.3083, 16.9655, 24.2697, 31.5681, 46.1593, 60.7467, 89.9194, 119.091", \
            "4.86649, 6.9279, 8.76882, 10.6045, 14.2668, 17.9228, 25.2264, 32.5249, 47.1158, 61.7041, 90.8757, 120.047", \
            "5.75374, 8.40674, 10.637, 12.6214, 16.2641, 19.9057, 27.1915, 34.4798, 49.0595, 63.6412, 92.8067, 121.973", \
            "6.72249, 10.1315, 12.9779, 15.5064, 19.982, 23.9617, 31.2486, 38.5039, 53.0379, 67.5911, 96.7235, 125.872", \
            "7.47138, 11.9198, 15.6185, 18.8867, 24.634, 29.7147, 38.6832, 46.6442, 61.2138, 75.6973, 104.729, 133.812", \
            "7.56731, 12.7774, 17.1095, 20.9336, 27.6414, 33.5472, 43.925, 53.1065, 69.3293, 83.948, 112.89, 141.897", \
            "7.33956, 13.1674, 18.0165, 22.2972, 29.8006, 36.396, 47.9493, 58.1358, 76.0908, 92.0151, 121.142, 150.083", \
            "6.91277, 13.2673, 18.5595, 23.2324, 31.4233, 38.6182, 51.2009, 62.2664, 81.7197, 98.9423, 129.427, 158.334", \
            "6.34919, 13.1663, 18.8498, 23.8697, 32.6701, 40.3992, 53.9049, 65.7622, 86.5578, 104.936, 137.387, 166.619", \
            "5.68556, 12.917, 18.9523, 24.2854, 33.6367, 41.8497, 56.1955, 68.7778, 90.8032, 110.231, 144.493, 174.907", \
            "4.94478, 12.5523, 18.9088, 24.5284, 34.3843, 43.0418, 58.161, 71.4138, 94.5811, 114.98, 150.909, 182.76" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 280, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16");
          values ( \
            "5.31491, 9.01869, 12.8364, 16.751, 24.6247, 32.4985, 48.2459, 63.9934, 95.4883, 126.983, 189.973, 252.963", \
            "6.54374, 9.94136, 13.549, 17.2587, 24.8444, 32.5599, 48.246, 63.9934, 95.4883, 126.983, 189.973, 252.963", \
            "9.15151, 12.4634, 15.7465, 19.188, 26.34, 33.7114, 48.8185, 64.2109, 95.4885, 126.983, 189.973, 252.963", \
            "13.5304, 17.4195, 20.991, 24.2592, 30.8272, 37.6803, 51.9178, 66.6065, 96.7497, 127.491, 189.974, 252.963", \
            "21.5167, 26.1784, 30.2321, 34.0118, 41.1342, 47.8005, 60.9817, 74.6643, 103.072, 132.393, 192.603, 254.04", \
            "28.8805, 34.2758, 38.8299, 42.9677, 50.6158, 57.8103, 71.3252, 84.4434, 111.649, 139.846, 198.179, 258.103", \
            "35.9044, 41.9356, 46.9738, 51.4816, 59.6512, 67.2234, 81.4514, 94.8446, 121.286, 148.632, 205.379, 263.965", \
            "42.731, 49.2978, 54.784, 59.6526, 68.3555, 76.3019, 91.0924, 105.038, 131.448, 158.19, 213.63, 271.026", \
            "49.4387, 56.4467, 62.3419, 67.5517, 76.7847, 85.1148, 100.441, 114.822, 141.878, 168.2, 222.6, 278.95", \
            "56.0832, 63.4393, 69.7044, 75.2348, 84.9845, 93.7017, 109.565, 124.342, 152.145, 178.473, 232.071, 287.515", \
            "62.7001, 70.3164, 76.9117, 82.7447, 92.9884, 102.088, 118.5, 133.659, 162.102, 188.908, 241.892, 296.568" \
          );
        }
      }
    }
  }
  cell (NOR2x1_ASAP7_75t_SL) {
    area : 0.08748;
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
      capacitance : 1.05347;
      rise_capacitance : 1.04185;
      fall_capacitance : 1.05347;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.06643;
      rise_capacitance : 1.06643;
      fall_capacitance : 1.0663;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.31601, 8.32128, 10.2919, 12.2452, 16.1284, 19.9969, 35.4245, 66.2288, 127.815", \
            "6.96036, 8.95369, 10.9227, 12.8798, 16.772, 20.6481, 36.0926, 66.9093, 128.499", \
            "7.61499, 9.94639, 12.1039, 14.0858, 17.9535, 21.8189, 37.2522, 68.0674, 129.658", \
            "8.47977, 11.1985, 13.6413, 15.9298, 20.2327, 24.3005, 39.6476, 70.3748, 131.909", \
            "9.47163, 12.8429, 15.8103, 18.526, 23.4928, 28.0845, 44.7437, 75.338, 136.618", \
            "9.94349, 13.8251, 17.2239, 20.3159, 25.9086, 30.9949, 48.9674, 80.6312, 141.594", \
            "10.0782, 14.3995, 18.1739, 21.594, 27.7493, 33.3032, 52.548, 85.7529, 146.768", \
            "9.73282, 14.7861, 19.1957, 23.1794, 30.3108, 36.6983, 58.3763, 94.3486, 157.517", \
            "8.88483, 14.5422, 19.4773, 23.9386, 31.9017, 39.0103, 62.905, 101.569, 167.855" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.38235, 12.8712, 17.3864, 21.9104, 30.9675, 40.0283, 76.2774, 148.779, 293.785", \
            "9.02981, 13.3225, 17.6998, 22.1184, 31.025, 40.0401, 76.2775, 148.78, 293.786", \
            "11.0524, 14.919, 19.0672, 23.3242, 31.9954, 40.782, 76.4404, 148.78, 293.786", \
            "15.3849, 19.4395, 23.3227, 27.1014, 35.1524, 43.5063, 78.1075, 149.255, 293.786", \
            "24.4242, 28.3086, 32.2034, 36.1335, 44.0287, 51.6396, 84.0064, 152.783, 294.843", \
            "32.9481, 37.1052, 41.0827, 44.9939, 52.8193, 60.6729, 91.7886, 158.292, 297.851", \
            "41.0508, 45.4772, 49.6934, 53.7416, 61.627, 69.4666, 100.592, 165.04, 302.147", \
            "56.9472, 61.5594, 66.1424, 70.5626, 78.9383, 86.9558, 118.392, 180.773, 313.422", \
            "73.0258, 77.3675, 82.0754, 86.7424, 95.6549, 104.084, 135.916, 198.302, 327.09" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.56892, 8.50155, 10.3874, 12.2507, 15.9447, 19.6174, 34.2389, 63.4045, 121.689", \
            "7.52571, 9.44033, 11.3196, 13.1806, 16.8741, 20.5477, 35.1729, 64.3421, 122.628", \
            "9.26583, 11.454, 13.3921, 15.2302, 18.8886, 22.5406, 37.128, 66.2742, 124.547", \
            "11.7696, 14.4203, 16.8105, 19.0263, 23.095, 26.8031, 41.246, 70.2747, 128.47", \
            "15.5206, 18.8087, 21.7553, 24.4756, 29.4601, 34.0276, 49.9112, 78.6395, 136.559", \
            "18.5491, 22.316, 25.6823, 28.7812, 34.4375, 39.5995, 57.5226, 87.3046, 144.893", \
            "21.21, 25.3717, 29.0846, 32.4976, 38.7124, 44.3683, 63.9172, 96.0413, 153.413", \
            "25.9203, 30.7189, 34.997, 38.9242, 46.0585, 52.5287, 74.7402, 111.029, 170.822", \
            "30.1471, 35.4645, 40.2018, 44.5457, 52.434, 59.5778, 84.0018, 123.621, 188.269" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.97866, 12.8522, 16.7737, 20.6991, 28.5517, 36.4067, 67.8147, 130.597, 256.109", \
            "9.91229, 13.5131, 17.2212, 20.9937, 28.6493, 36.4227, 67.815, 130.597, 256.109", \
            "12.5021, 15.7415, 19.1527, 22.6766, 29.9337, 37.3701, 67.9558, 130.597, 256.109", \
            "17.7008, 21.1798, 24.3398, 27.5198, 34.1589, 41.0669, 70.1229, 131.013, 256.11", \
            "27.0729, 30.9682, 34.5864, 38.0572, 44.7357, 51.0603, 77.8573, 135.605, 257.07", \
            "35.9146, 40.2681, 44.1903, 47.8852, 54.9208, 61.6727, 87.5483, 142.792, 260.908", \
            "44.4266, 49.2118, 53.4563, 57.3923, 64.763, 71.7727, 98.0433, 151.41, 266.523", \
            "60.8539, 66.4019, 71.2607, 75.6819, 83.7762, 91.2872, 119.022, 170.927, 281.094", \
            "76.932, 83.0101, 88.3907, 93.2913, 102.105, 110.155, 139.139, 191.896, 298.465" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "5.45333, 7.48504, 9.47475, 11.4422, 15.343, 19.2221, 26.953, 34.6681, 65.48, 127.045", \
            "6.44327, 8.4155, 10.3816, 12.3392, 16.2351, 20.1149, 27.8503, 35.5693, 66.3929, 127.978", \
            "7.63953, 10.1772, 12.4234, 14.3543, 18.2015, 22.0524, 29.7576, 37.4618, 68.265, 129.848", \
            "8.64032, 11.4491, 13.9373, 16.2188, 20.2881, 24.1072, 31.7644, 39.4382, 70.1874, 131.74", \
            "9.50506, 12.5586, 15.2459, 17.711, 22.1947, 26.2192, 33.8362, 41.4757, 72.1519, 133.655", \
            "10.9484, 14.445, 17.4809, 20.2457, 25.2702, 29.8412, 38.076, 45.6658, 76.1824, 137.555", \
            "12.1356, 16.0249, 19.3723, 22.4005, 27.8691, 32.8351, 41.8117, 49.9271, 80.3179, 141.53", \
            "14.0543, 18.6083, 22.5014, 25.9941, 32.2367, 37.8522, 47.9697, 57.1264, 88.7747, 149.668", \
            "15.5992, 20.7101, 25.0666, 28.9631, 35.8877, 42.071, 53.129, 63.1063, 97.2832, 157.999", \
            "16.9074, 22.505, 27.2668, 31.5195, 39.0554, 45.7539, 57.6609, 68.3452, 104.911, 166.455", \
            "18.0477, 24.081, 29.2087, 33.7812, 41.8704, 49.0426, 61.7358, 73.0677, 111.715, 174.987", \
            "19.9842, 26.777, 32.5452, 37.6838, 46.7534, 54.7695, 68.8861, 81.3988, 123.658, 192.013" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "8.44094, 12.8396, 17.3726, 21.904, 30.9659, 40.0278, 58.1522, 76.2773, 148.779, 293.785", \
            "9.56043, 13.6492, 17.8984, 22.2336, 31.0531, 40.0238, 58.152, 76.2773, 148.779, 293.785", \
            "12.3721, 15.9954, 19.943, 24.0279, 32.4393, 41.0449, 58.5881, 76.4009, 148.78, 293.785", \
            "14.9472, 18.7583, 22.4289, 26.3211, 34.4088, 42.7432, 59.8455, 77.2957, 148.777, 293.786", \
            "16.8165, 21.4854, 25.148, 28.8527, 36.6828, 44.7923, 61.5095, 78.6445, 149.175, 293.786", \
            "20.8002, 25.5622, 30.0688, 34.3727, 41.681, 49.4563, 65.5613, 82.1523, 151.061, 293.826", \
            "24.7936, 29.7122, 34.324, 38.7549, 47.0466, 54.4947, 70.1634, 86.331, 153.838, 294.703", \
            "32.5228, 37.9003, 42.7729, 47.3865, 56.2226, 64.6687, 80.0979, 95.7009, 160.977, 298.585", \
            "39.9724, 45.7937, 51.0068, 55.8591, 64.9953, 73.7334, 90.3785, 105.686, 169.413, 304.224", \
            "47.2206, 53.4514, 58.994, 64.1124, 73.6072, 82.579, 99.7001, 116.013, 178.584, 311.013", \
            "54.3723, 60.9176, 66.7812, 72.1602, 82.0505, 91.2775, 108.794, 125.507, 188.168, 318.631", \
            "68.564, 75.4371, 81.8631, 87.7516, 98.4418, 108.254, 126.514, 143.874, 207.991, 335.581" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "5.45154, 7.41287, 9.31738, 11.1912, 14.8962, 18.5727, 25.8883, 33.1844, 62.3115, 120.509", \
            "6.41762, 8.32742, 10.2176, 12.09, 15.8002, 19.4831, 26.8115, 34.1159, 63.2591, 121.466", \
            "7.67967, 10.1073, 12.2261, 14.087, 17.7614, 21.4277, 28.7425, 36.0421, 65.1818, 123.388", \
            "8.64305, 11.3923, 13.7872, 15.9625, 19.846, 23.4845, 30.7628, 38.0413, 67.1455, 125.332", \
            "9.44594, 12.4699, 15.0921, 17.4711, 21.7577, 25.6042, 32.8454, 40.0964, 69.146, 127.297", \
            "10.7522, 14.2435, 17.2535, 19.9688, 24.8432, 29.2345, 37.1079, 44.3212, 73.2383, 131.286", \
            "11.8005, 15.6912, 19.0293, 22.0329, 27.4015, 32.2187, 40.845, 48.5956, 77.4263, 135.343", \
            "13.4461, 18.0014, 21.8956, 25.3825, 31.5884, 37.1223, 46.9717, 55.7951, 85.9898, 143.626", \
            "14.7256, 19.8303, 24.1891, 28.0856, 34.9969, 41.1408, 52.0242, 61.7259, 94.5537, 152.082", \
            "15.7811, 21.357, 26.1155, 30.3717, 37.9054, 44.5835, 56.3822, 66.8621, 102.158, 160.661", \
            "16.6741, 22.6693, 27.7899, 32.3598, 40.4515, 47.6162, 60.2422, 71.4285, 108.927, 169.323", \
            "18.1351, 24.8607, 30.5968, 35.727, 44.7924, 52.8103, 66.9023, 79.3418, 120.746, 186.476" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "6.38703, 10.2675, 14.1658, 18.0637, 25.8592, 33.6546, 49.2453, 64.8361, 127.199, 251.925", \
            "7.36225, 10.8805, 14.5449, 18.2845, 25.8896, 33.6543, 49.2454, 64.8361, 127.199, 251.925", \
            "10.0904, 13.1094, 16.4538, 19.935, 27.1341, 34.5215, 49.6039, 64.9272, 127.199, 251.925", \
            "12.3632, 15.8753, 18.9217, 22.192, 29.0391, 36.1391, 50.7737, 65.7469, 127.199, 251.926", \
            "14.5995, 18.2793, 21.682, 24.7492, 31.3099, 38.1612, 52.3849, 67.0333, 127.566, 251.925", \
            "18.9625, 22.908, 26.5378, 30.0111, 36.4143, 42.8848, 56.4268, 70.4923, 129.374, 251.974", \
            "23.1467, 27.4071, 31.2204, 34.8259, 41.7025, 48.0808, 61.1153, 74.704, 132.096, 252.838", \
            "31.1023, 35.9955, 40.2409, 44.1434, 51.4345, 58.3612, 71.4101, 84.3286, 139.256, 256.643", \
            "38.6876, 44.1562, 48.8381, 53.0808, 60.8247, 68.0585, 81.7783, 94.7357, 147.846, 262.249", \
            "46.0402, 52.0088, 57.1013, 61.6787, 69.9251, 77.485, 91.6637, 105.153, 157.285, 269.085", \
            "53.2417, 59.6315, 65.1146, 70.0048, 78.7582, 86.6822, 101.32, 115.158, 167.244, 276.818", \
            "67.4447, 74.4135, 80.5628, 86.0534, 95.7623, 104.433, 120.089, 134.589, 188.023, 294.161" \
          );
        }
      }
    }
  }
}

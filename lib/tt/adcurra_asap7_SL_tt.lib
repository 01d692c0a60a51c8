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
      rise_capacitance : 1.04186;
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
            "6.31659, 8.32184, 10.2924, 12.2457, 16.1288, 19.9973, 35.4248, 66.2287, 127.814", \
            "6.96155, 8.95494, 10.924, 12.8811, 16.7733, 20.6493, 36.0937, 66.9102, 128.499", \
            "7.61761, 9.94905, 12.1066, 14.0885, 17.9566, 21.8222, 37.2558, 68.0711, 129.661", \
            "8.4858, 11.2038, 13.6461, 15.9346, 20.2379, 24.3061, 39.6547, 70.3831, 131.917", \
            "9.4834, 12.8549, 15.8218, 18.5367, 23.5023, 28.0939, 44.755, 75.3528, 136.636", \
            "9.96081, 13.8429, 17.2418, 20.3339, 25.9249, 31.0098, 48.982, 80.65, 141.619", \
            "10.1015, 14.4239, 18.1978, 21.6187, 27.773, 33.3258, 52.5666, 85.7755, 146.799", \
            "9.76517, 14.8219, 19.2314, 23.2169, 30.3478, 36.7335, 58.4082, 94.3778, 157.555", \
            "8.92715, 14.5875, 19.5258, 23.9866, 31.9518, 39.059, 62.9503, 101.607, 167.9" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.38077, 12.8689, 17.3834, 21.9067, 30.9623, 40.0217, 76.2651, 148.756, 293.739", \
            "9.02706, 13.3194, 17.6962, 22.1143, 31.0196, 40.0334, 76.2651, 148.756, 293.739", \
            "11.0435, 14.911, 19.0596, 23.3167, 31.9876, 40.7736, 76.4274, 148.756, 293.739", \
            "15.3579, 19.4159, 23.3013, 27.0814, 35.1339, 43.4886, 78.0895, 149.229, 293.739", \
            "24.3611, 28.2473, 32.1464, 36.08, 43.9808, 51.5952, 83.9678, 152.745, 294.792", \
            "32.8575, 37.0109, 40.9908, 44.9048, 52.7369, 60.5957, 91.7239, 158.234, 297.789", \
            "40.9265, 45.3559, 49.569, 53.6188, 61.5091, 69.3542, 100.498, 164.959, 302.069", \
            "56.7318, 61.372, 65.9629, 70.3784, 78.753, 86.7767, 118.234, 180.64, 313.303", \
            "72.7345, 77.082, 81.8237, 86.495, 95.4101, 103.833, 135.684, 198.111, 326.924" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.56919, 8.50187, 10.3877, 12.2511, 15.9451, 19.6177, 34.239, 63.4043, 121.688", \
            "7.52574, 9.44059, 11.32, 13.1811, 16.8746, 20.5482, 35.1735, 64.3425, 122.627", \
            "9.26503, 11.4535, 13.3919, 15.2303, 18.8891, 22.5414, 37.1291, 66.2754, 124.548", \
            "11.7678, 14.4185, 16.8088, 19.0249, 23.0941, 26.8028, 41.2473, 70.2769, 128.472", \
            "15.5176, 18.8054, 21.7517, 24.4719, 29.4564, 34.0245, 49.91, 78.6419, 136.563", \
            "18.5449, 22.3116, 25.6779, 28.7764, 34.4321, 39.5937, 57.5189, 87.3051, 144.899", \
            "21.2058, 25.3658, 29.079, 32.4918, 38.7061, 44.3613, 63.9104, 96.039, 153.417", \
            "25.9134, 30.7117, 34.9891, 38.9157, 46.0485, 52.5188, 74.7293, 111.022, 170.823", \
            "30.1391, 35.4539, 40.1909, 44.5367, 52.4232, 59.5648, 83.9863, 123.608, 188.264" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.97638, 12.8493, 16.7701, 20.6947, 28.5456, 36.399, 67.8004, 130.569, 256.054", \
            "9.90871, 13.5092, 17.2168, 20.9887, 28.643, 36.415, 67.8007, 130.569, 256.054", \
            "12.4943, 15.7339, 19.1451, 22.6687, 29.9252, 37.3606, 67.9411, 130.569, 256.054", \
            "17.6811, 21.1615, 24.3231, 27.5034, 34.1429, 41.0507, 70.1043, 130.984, 256.054", \
            "27.0299, 30.9266, 34.5449, 38.0179, 44.699, 51.0258, 77.8241, 135.567, 257.012", \
            "35.8514, 40.2035, 44.1254, 47.8223, 54.8596, 61.6147, 87.4972, 142.741, 260.843", \
            "44.3367, 49.1262, 53.3698, 57.3045, 64.6787, 71.6896, 97.9716, 151.342, 266.447", \
            "60.7195, 66.2663, 71.1265, 75.5513, 83.6445, 91.1558, 118.903, 170.823, 280.99", \
            "76.7404, 82.8265, 88.2108, 93.1051, 101.931, 109.978, 138.97, 191.751, 298.328" \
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
            "5.45384, 7.48567, 9.47543, 11.4429, 15.3437, 19.2229, 26.9537, 34.6687, 65.4805, 127.044", \
            "6.44435, 8.41702, 10.3833, 12.3411, 16.2372, 20.117, 27.8524, 35.5713, 66.3945, 127.979", \
            "7.64225, 10.1803, 12.4268, 14.3578, 18.2056, 22.0571, 29.7626, 37.4671, 68.2706, 129.853", \
            "8.64457, 11.4536, 13.9423, 16.224, 20.2936, 24.1135, 31.7717, 39.4461, 70.1962, 131.749", \
            "9.51137, 12.5647, 15.2522, 17.7177, 22.2021, 26.2267, 33.8453, 41.4857, 72.1636, 133.667", \
            "10.9582, 14.4549, 17.4903, 20.2552, 25.2806, 29.8524, 38.0875, 45.6791, 76.1992, 137.573", \
            "12.1488, 16.0386, 19.3857, 22.4136, 27.8823, 32.8491, 41.8272, 49.9431, 80.3389, 141.554", \
            "14.0739, 18.6287, 22.5218, 26.0145, 32.2567, 37.8722, 47.9907, 57.1492, 88.8021, 149.703", \
            "15.6248, 20.7377, 25.0943, 28.9908, 35.9147, 42.0975, 53.1556, 63.1347, 97.316, 158.042", \
            "16.9381, 22.5381, 27.3016, 31.5544, 39.0903, 45.7881, 57.6943, 68.3794, 104.951, 166.505", \
            "18.0829, 24.1203, 29.2493, 33.8232, 41.9132, 49.0855, 61.7761, 73.1083, 111.761, 175.043", \
            "20.0284, 26.8264, 32.5979, 37.7377, 46.8092, 54.8271, 68.942, 81.4532, 123.716, 192.079" \
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "8.4391, 12.8374, 17.3696, 21.9003, 30.9607, 40.0212, 58.1427, 76.2649, 148.756, 293.739", \
            "9.55633, 13.6453, 17.8942, 22.229, 31.0475, 40.0172, 58.1425, 76.265, 148.755, 293.739", \
            "12.3603, 15.9849, 19.9332, 24.0185, 32.4302, 41.0354, 58.5769, 76.3877, 148.756, 293.739", \
            "14.9247, 18.7397, 22.4118, 26.3048, 34.3938, 42.7287, 59.8309, 77.2798, 148.753, 293.739", \
            "16.784, 21.4571, 25.1224, 28.8289, 36.6607, 44.7715, 61.4899, 78.6248, 149.148, 293.739", \
            "20.7483, 25.5137, 30.0255, 34.3321, 41.6441, 49.4213, 65.529, 82.1215, 151.029, 293.779", \
            "24.7227, 29.6464, 34.2598, 38.6966, 46.9931, 54.444, 70.1172, 86.2873, 153.798, 294.651", \
            "32.418, 37.7962, 42.6685, 47.2904, 56.1317, 64.584, 80.0208, 95.6283, 160.914, 298.52", \
            "39.8154, 45.6615, 50.8694, 55.719, 64.8676, 73.6099, 90.2666, 105.583, 169.323, 304.142", \
            "47.0246, 53.272, 58.827, 63.9418, 73.438, 82.4201, 99.555, 115.874, 178.466, 310.908", \
            "54.1255, 60.687, 66.5696, 71.9576, 81.8442, 91.0781, 108.608, 125.337, 188.021, 318.503", \
            "68.2324, 75.1323, 81.5594, 87.463, 98.1709, 107.979, 126.257, 143.625, 207.783, 335.398" \
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "5.45164, 7.41306, 9.3176, 11.1914, 14.8964, 18.5729, 25.8885, 33.1845, 62.3113, 120.508", \
            "6.41774, 8.32784, 10.2181, 12.0907, 15.801, 19.4839, 26.8123, 34.1166, 63.2595, 121.466", \
            "7.68008, 10.1079, 12.227, 14.0881, 17.7631, 21.4298, 28.7449, 36.0447, 65.1845, 123.39", \
            "8.64387, 11.3933, 13.7884, 15.964, 19.8479, 23.487, 30.7662, 38.0452, 67.1501, 125.336", \
            "9.44748, 12.4714, 15.0936, 17.4728, 21.7599, 25.6068, 32.8493, 40.1011, 69.1522, 127.304", \
            "10.7544, 14.2462, 17.2558, 19.9711, 24.846, 29.2379, 37.112, 44.3267, 73.2469, 131.296", \
            "11.8031, 15.6946, 19.0331, 22.0366, 27.4052, 32.2225, 40.8499, 48.6014, 77.4366, 135.357", \
            "13.4491, 18.0056, 21.9004, 25.388, 31.5936, 37.1283, 46.978, 55.8025, 86.0013, 143.645", \
            "14.7305, 19.8359, 24.1949, 28.093, 35.004, 41.148, 52.0319, 61.7347, 94.566, 152.103", \
            "15.7835, 21.363, 26.1242, 30.3791, 37.9137, 44.5924, 56.3924, 66.8717, 102.172, 160.684", \
            "16.6774, 22.6774, 27.7969, 32.3703, 40.4634, 47.6281, 60.2539, 71.4399, 108.943, 169.347", \
            "18.1392, 24.865, 30.6078, 35.7365, 44.8059, 52.8261, 66.9186, 79.3582, 120.764, 186.501" \
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "6.38549, 10.2652, 14.1625, 18.0595, 25.8532, 33.6468, 49.234, 64.8211, 127.17, 251.867", \
            "7.35927, 10.8772, 14.541, 18.2799, 25.8834, 33.6465, 49.2341, 64.8212, 127.17, 251.867", \
            "10.0815, 13.1013, 16.4457, 19.9269, 27.1254, 34.5118, 49.5914, 64.9117, 127.17, 251.867", \
            "12.3462, 15.8608, 18.9081, 22.1787, 29.0258, 36.1254, 50.7586, 65.7294, 127.17, 251.868", \
            "14.5749, 18.2569, 21.6618, 24.7299, 31.2912, 38.1425, 52.3656, 67.0126, 127.535, 251.868", \
            "18.9225, 22.8695, 26.5017, 29.9773, 36.3835, 42.8548, 56.3976, 70.4626, 129.338, 251.916", \
            "23.0907, 27.3534, 31.1683, 34.7766, 41.6571, 48.0382, 61.0747, 74.6639, 132.053, 252.775", \
            "31.0171, 35.9115, 40.1592, 44.0634, 51.3576, 58.2888, 71.344, 84.2651, 139.195, 256.57", \
            "38.5681, 44.0399, 48.7264, 52.9691, 60.7171, 67.9538, 81.6822, 94.6463, 147.763, 262.161", \
            "45.8838, 51.8613, 56.9599, 61.54, 69.7859, 77.3515, 91.5373, 105.034, 157.178, 268.977", \
            "53.0543, 59.4518, 64.9407, 69.8383, 78.5901, 86.5158, 101.162, 115.01, 167.112, 276.691", \
            "67.1847, 74.1688, 80.3245, 85.8236, 95.5396, 104.212, 119.869, 134.377, 187.839, 293.99" \
          );
        }
      }
    }
  }
}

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
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.23698, 7.75125, 10.2208, 12.67, 15.1089, 17.5419, 22.3979, 32.0909, 41.774, 61.1297, 80.4798, 157.866", \
            "6.55303, 9.03911, 11.5081, 13.9623, 16.4068, 18.8447, 23.7086, 33.4122, 43.1019, 62.4648, 81.8178, 159.209", \
            "8.56464, 11.6699, 14.1865, 16.6299, 19.07, 21.5067, 26.3722, 36.0823, 45.7774, 65.148, 84.5062, 161.906", \
            "11.3665, 15.5163, 18.9021, 21.8489, 24.5059, 26.951, 31.8012, 41.4963, 51.1856, 70.5525, 89.9109, 167.313", \
            "13.5417, 18.4402, 22.4638, 25.9716, 29.129, 32.0305, 37.2862, 46.9698, 56.646, 75.9972, 95.3471, 172.736", \
            "15.4068, 20.9078, 25.4427, 29.4099, 32.9861, 36.272, 42.2126, 52.4712, 62.1377, 81.4708, 100.809, 178.174", \
            "18.6076, 25.0903, 30.439, 35.1362, 39.3863, 43.3009, 50.3861, 62.5772, 73.1209, 92.4727, 111.785, 189.092", \
            "21.378, 28.6755, 34.686, 39.9675, 44.7548, 49.1737, 57.1912, 71.0111, 82.942, 103.506, 122.807, 200.052", \
            "26.1785, 34.827, 41.9272, 48.1559, 53.8028, 59.0217, 68.5184, 84.971, 99.2134, 123.672, 144.793, 222.062", \
            "30.3811, 40.1539, 48.161, 55.1742, 61.5252, 67.3928, 78.0745, 96.6296, 112.75, 140.489, 164.402, 244.144" \
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.98198, 12.321, 17.7749, 23.2287, 28.6825, 34.1364, 45.0441, 66.8594, 88.6747, 132.305, 175.936, 350.459", \
            "7.90826, 12.8652, 18.05, 23.3457, 28.7077, 34.1365, 45.0441, 66.8595, 88.6748, 132.305, 175.936, 350.459", \
            "10.3336, 14.8166, 19.6384, 24.6327, 29.7384, 34.9224, 45.4524, 66.9063, 88.675, 132.306, 175.936, 350.459", \
            "14.4566, 19.6584, 24.0164, 28.6243, 33.3739, 38.2293, 48.1728, 68.6683, 89.66, 132.475, 175.937, 350.459", \
            "17.7069, 23.7642, 28.8413, 33.262, 37.7886, 42.4272, 51.9559, 71.7142, 92.0772, 133.867, 176.51, 350.46", \
            "20.6214, 27.3542, 32.9972, 38.01, 42.5077, 46.9964, 56.2285, 75.4121, 95.2563, 136.162, 178.075, 350.46", \
            "25.8986, 33.693, 40.2552, 46.0794, 51.4, 56.3531, 65.4411, 83.8296, 102.877, 142.341, 183.008, 351.701", \
            "30.7298, 39.3824, 46.6712, 53.1565, 59.082, 64.5904, 74.6993, 92.9297, 111.43, 149.778, 189.426, 354.903", \
            "39.5945, 49.6903, 58.1333, 65.655, 72.546, 78.9596, 90.7207, 111.394, 129.765, 166.629, 204.718, 364.872", \
            "47.7929, 59.1277, 68.53, 76.8821, 84.5321, 91.6638, 104.763, 127.787, 148.091, 184.78, 221.827, 377.766" \
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "4.69754, 6.82159, 8.90736, 10.978, 13.0414, 15.1008, 19.2129, 27.4251, 35.6315, 52.0373, 68.4394, 134.038", \
            "5.8665, 8.03544, 10.1271, 12.2039, 14.2725, 16.336, 20.454, 28.6739, 36.8843, 53.295, 69.6997, 135.305", \
            "7.36212, 10.2743, 12.6251, 14.7052, 16.7758, 18.8413, 22.9632, 31.1886, 39.4028, 55.8176, 72.2255, 137.834", \
            "9.21519, 13.1465, 16.3345, 19.0971, 21.578, 23.8579, 28.0382, 36.2659, 44.4789, 60.8921, 77.2986, 142.906", \
            "10.4408, 15.1193, 18.9263, 22.2325, 25.2005, 27.9209, 32.8308, 41.3695, 49.586, 65.9939, 82.395, 147.992", \
            "11.3465, 16.6403, 20.9531, 24.7048, 28.0771, 31.1695, 36.745, 46.3187, 54.7003, 71.1129, 87.5088, 153.089", \
            "12.612, 18.9152, 24.0547, 28.5308, 32.5602, 36.2605, 42.9404, 54.3933, 64.2537, 81.3614, 97.7651, 163.313", \
            "13.4387, 20.574, 26.3948, 31.4662, 36.0337, 40.2306, 47.8154, 60.8381, 72.0416, 91.2436, 108.022, 173.567", \
            "14.3502, 22.8461, 29.7834, 35.83, 41.2781, 46.2861, 55.3436, 70.9245, 84.3542, 107.338, 127.101, 194.122", \
            "14.6708, 24.2826, 32.1378, 38.9878, 45.1609, 50.8367, 61.1045, 78.7795, 94.0332, 120.174, 142.635, 214.664" \
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.59948, 9.75127, 14.0705, 18.3929, 22.7154, 27.0378, 35.6827, 52.9725, 70.2623, 104.842, 139.421, 277.739", \
            "6.59306, 10.4339, 14.4771, 18.6197, 22.8237, 27.0699, 35.6828, 52.9725, 70.2623, 104.842, 139.421, 277.739", \
            "9.04931, 12.5387, 16.2511, 20.1168, 24.0828, 28.1199, 36.342, 53.1561, 70.2644, 104.842, 139.422, 277.74", \
            "12.7713, 17.1613, 20.9087, 24.4357, 28.0849, 31.8217, 39.5004, 55.4128, 71.7853, 105.317, 139.473, 277.74", \
            "16.0334, 21.0109, 25.2977, 29.203, 32.765, 36.3304, 43.6543, 58.8886, 74.672, 107.229, 140.592, 277.74", \
            "19.0343, 24.5169, 29.1992, 33.4401, 37.3901, 41.1179, 48.2236, 62.9738, 78.2782, 110.005, 142.674, 277.884", \
            "24.5439, 30.9166, 36.2664, 41.0769, 45.5329, 49.7309, 57.574, 72.008, 86.6563, 117.059, 148.556, 280.211", \
            "29.62, 36.7924, 42.7247, 48.0171, 52.8993, 57.4872, 66.0249, 81.4506, 95.7913, 125.284, 155.841, 284.451", \
            "38.9746, 47.5659, 54.5409, 60.6733, 66.2798, 71.5192, 81.2211, 98.6156, 114.338, 143.357, 172.664, 296.328", \
            "47.6566, 57.4933, 65.3973, 72.2852, 78.531, 84.3347, 95.0212, 114.074, 131.208, 162.104, 190.922, 310.968" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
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
      capacitance : 0.509322;
      rise_capacitance : 0.509322;
      fall_capacitance : 0.502035;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534806;
      rise_capacitance : 0.534733;
      fall_capacitance : 0.534806;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.48423, 8.36224, 10.211, 12.0458, 15.6951, 19.3309, 26.5852, 33.8287, 48.3053, 62.7748, 120.63", \
            "7.78034, 9.65195, 11.5033, 13.3425, 17.0004, 20.6429, 27.9062, 35.1557, 49.6379, 64.1111, 121.977", \
            "10.2344, 12.3555, 14.2042, 16.0333, 19.6822, 23.3221, 30.5858, 37.8374, 52.3239, 66.8003, 124.672", \
            "13.7683, 16.5621, 19.0141, 21.2318, 25.1869, 28.8096, 36.0483, 43.2863, 57.7591, 72.2285, 130.092", \
            "19.0647, 22.6996, 25.9237, 28.8605, 34.123, 38.806, 47.0406, 54.3614, 68.7815, 83.2155, 141.012", \
            "23.4565, 27.6816, 31.4342, 34.8644, 41.0461, 46.5768, 56.3265, 64.8934, 79.9106, 94.3098, 152.012", \
            "27.3985, 32.1077, 36.2847, 40.1038, 47.0013, 53.1973, 64.1681, 73.8314, 90.6715, 105.459, 163.073", \
            "31.056, 36.1875, 40.7308, 44.8816, 52.3799, 59.1277, 71.1178, 81.7149, 100.207, 116.346, 174.18", \
            "34.512, 40.0235, 44.895, 49.3409, 57.3675, 64.5938, 77.4621, 88.8699, 108.825, 126.245, 185.318", \
            "41.0019, 47.1834, 52.6329, 57.5967, 66.5424, 74.5891, 88.9376, 101.707, 124.153, 143.809, 207.648" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.67128, 12.7014, 16.7602, 20.823, 28.9486, 37.076, 53.3275, 69.5765, 102.071, 134.56, 264.502", \
            "9.39158, 13.1681, 17.0452, 20.9839, 28.9702, 37.0773, 53.3275, 69.5766, 102.072, 134.56, 264.502", \
            "11.5308, 14.9973, 18.6142, 22.3268, 29.9353, 37.7066, 53.5363, 69.6013, 102.072, 134.56, 264.502", \
            "15.9571, 19.6301, 22.9362, 26.3578, 33.4416, 40.7506, 55.7925, 71.203, 102.684, 134.697, 264.502", \
            "22.616, 27.3869, 31.5958, 35.4382, 42.3408, 49.1198, 63.1475, 77.6409, 107.534, 138.21, 264.871", \
            "28.2565, 33.7793, 38.6553, 43.1038, 51.1259, 58.3561, 71.8761, 85.7726, 114.536, 144.199, 267.661", \
            "33.4076, 39.532, 44.9363, 49.8736, 58.7764, 66.7847, 81.0759, 94.6254, 122.564, 151.428, 272.216", \
            "38.2499, 44.8944, 50.7491, 56.0936, 65.7447, 74.4296, 89.9305, 103.792, 131.17, 159.397, 277.908", \
            "42.8733, 49.9932, 56.2455, 61.9421, 72.2456, 81.5224, 98.0795, 112.865, 140.115, 167.846, 284.394", \
            "51.6785, 59.6421, 66.5813, 72.9019, 84.2986, 94.5809, 112.958, 129.354, 158.458, 185.595, 298.985" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "5.74054, 7.5243, 9.2829, 11.0299, 14.5079, 17.9764, 24.9024, 31.8222, 45.6529, 59.481, 114.789", \
            "6.47938, 8.27652, 10.0434, 11.798, 15.2879, 18.7646, 25.7007, 32.6262, 46.4653, 60.2977, 115.608", \
            "7.38479, 9.52131, 11.4769, 13.305, 16.8021, 20.2853, 27.2312, 34.1633, 48.0106, 61.8478, 117.169", \
            "8.49639, 11.1515, 13.4794, 15.6236, 19.5931, 23.3106, 30.322, 37.2562, 51.1061, 64.9449, 120.269", \
            "9.36081, 12.9007, 15.923, 18.6312, 23.4771, 27.8636, 35.8847, 43.3376, 57.3806, 71.2123, 126.511", \
            "9.4749, 13.6774, 17.2641, 20.4607, 26.1106, 31.1339, 40.1216, 48.2992, 63.3861, 77.5346, 132.807", \
            "9.22408, 13.9595, 18.0113, 21.6218, 27.9825, 33.595, 43.5059, 52.3875, 68.5177, 83.4419, 139.142", \
            "8.73341, 13.9295, 18.3817, 22.3524, 29.3425, 35.492, 46.2749, 55.8358, 72.9843, 88.6671, 145.498", \
            "8.06527, 13.6751, 18.4854, 22.7772, 30.3333, 36.9736, 48.5728, 58.788, 76.9306, 93.355, 151.857", \
            "6.34454, 12.6822, 18.1234, 22.9793, 31.5316, 39.042, 52.1207, 63.5572, 83.6083, 101.481, 163.689" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.21111, 10.9492, 14.7095, 18.4748, 26.0085, 33.5431, 48.6129, 63.6828, 93.823, 123.963, 244.524", \
            "7.77165, 11.3554, 15.0008, 18.678, 26.0874, 33.5529, 48.6131, 63.6829, 93.823, 123.963, 244.524", \
            "9.50376, 12.7098, 16.1517, 19.6834, 26.8797, 34.1779, 48.9396, 63.8265, 93.8239, 123.963, 244.525", \
            "12.5946, 16.1527, 19.6109, 22.8299, 29.519, 36.4532, 50.6821, 65.1809, 94.6037, 124.336, 244.525", \
            "18.744, 22.5067, 26.1143, 29.6268, 36.4821, 43.1625, 56.3595, 70.0793, 98.3311, 127.204, 245.327", \
            "24.5046, 28.5719, 32.3823, 36.0439, 43.1256, 50.0048, 63.4288, 76.5218, 103.723, 131.763, 247.74", \
            "29.807, 34.2642, 38.3371, 42.1948, 49.5378, 56.6106, 70.3083, 83.6679, 110.068, 137.369, 251.259", \
            "34.7347, 39.6201, 43.9899, 48.0709, 55.7308, 63.012, 77.0107, 90.5834, 116.996, 143.662, 255.604", \
            "39.3968, 44.6981, 49.3838, 53.7008, 61.7105, 69.2297, 83.547, 97.3451, 124.146, 150.421, 260.584", \
            "48.21, 54.2503, 59.5421, 64.3539, 73.0978, 81.1547, 96.1784, 110.459, 137.929, 164.619, 271.952" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.81155, 7.76901, 11.5406, 15.2317, 18.8925, 26.1726, 33.4298, 47.9211, 62.3985, 91.3385, 120.266", \
            "7.06749, 8.99003, 12.7635, 16.4734, 20.1487, 27.4515, 34.7247, 49.2341, 63.7224, 92.6749, 121.612", \
            "9.19214, 11.5564, 15.3727, 19.0707, 22.7496, 30.0677, 37.3548, 51.8841, 66.3851, 95.3514, 124.299", \
            "12.1729, 15.2912, 20.3159, 24.4722, 28.1501, 35.4451, 42.7258, 57.2564, 71.7627, 100.74, 129.696", \
            "14.5466, 18.2059, 24.1392, 29.06, 33.3772, 40.9271, 48.1891, 62.6997, 77.1967, 106.167, 135.12", \
            "16.6114, 20.7136, 27.3769, 32.9255, 37.7992, 46.276, 53.7035, 68.1908, 82.6725, 111.626, 140.57", \
            "18.4803, 22.9672, 30.2532, 36.3356, 41.6894, 51.005, 59.1197, 73.7134, 88.1794, 117.111, 146.043", \
            "20.2107, 25.0417, 32.8805, 39.4307, 45.207, 55.2719, 64.0357, 79.2552, 93.7084, 122.618, 151.534", \
            "23.3743, 28.8178, 37.6206, 44.9763, 51.4756, 62.8348, 72.7418, 89.8754, 104.806, 133.678, 162.562", \
            "26.2581, 32.2395, 41.8859, 49.9328, 57.0464, 69.5032, 80.3927, 99.2377, 115.584, 144.782, 173.637", \
            "28.9441, 35.4087, 45.8169, 54.4804, 62.137, 75.5561, 87.3082, 107.678, 125.344, 155.908, 184.744", \
            "33.9032, 41.2149, 52.9699, 62.7256, 71.3278, 86.404, 99.6316, 122.631, 142.614, 177.069, 207.009" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.18737, 11.2469, 19.3659, 27.485, 35.604, 51.8421, 68.0802, 100.556, 133.033, 197.985, 262.938", \
            "7.96501, 11.6746, 19.4631, 27.485, 35.6041, 51.8422, 68.0803, 100.557, 133.033, 197.985, 262.938", \
            "10.2867, 13.6068, 20.828, 28.4023, 36.1634, 51.9979, 68.0805, 100.557, 133.033, 197.985, 262.938", \
            "14.5399, 18.4599, 24.9759, 31.9681, 39.2252, 54.2221, 69.6215, 101.108, 133.137, 197.986, 262.938", \
            "17.8346, 22.363, 29.7642, 36.3582, 43.2705, 57.648, 72.5088, 103.099, 134.4, 198.203, 262.938", \
            "20.8163, 25.8294, 34.1404, 41.0842, 47.7416, 61.65, 76.0787, 105.916, 136.581, 199.352, 263.271", \
            "23.6012, 29.024, 38.0299, 45.689, 52.4328, 65.9794, 80.0563, 109.254, 139.361, 201.199, 264.357", \
            "26.2453, 32.0306, 41.6453, 49.824, 57.1468, 70.507, 84.3004, 112.948, 142.562, 203.553, 266.007", \
            "31.2288, 37.6537, 48.3103, 57.3883, 65.5078, 79.9026, 93.2705, 121.045, 149.821, 209.337, 270.528", \
            "35.9133, 42.9142, 54.4557, 64.2988, 73.1057, 88.7404, 102.599, 129.744, 157.849, 216.114, 276.205", \
            "40.3778, 47.9103, 60.2489, 70.7569, 80.1685, 96.875, 111.733, 138.796, 166.377, 223.573, 282.692", \
            "48.831, 57.3277, 71.1044, 82.7522, 93.1925, 111.752, 128.243, 157.414, 184.32, 239.851, 297.327" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.56069, 7.38488, 10.9281, 14.4248, 17.9034, 24.8406, 31.7659, 45.604, 59.4338, 87.0821, 114.724", \
            "6.64587, 8.46288, 12.0202, 15.5296, 19.0188, 25.9699, 32.904, 46.7526, 60.5895, 88.2498, 115.9", \
            "8.0794, 10.4899, 14.3107, 17.82, 21.3122, 28.2706, 35.211, 49.0685, 62.9118, 90.5799, 118.239", \
            "9.789, 12.9625, 18.0762, 22.3105, 26.0183, 32.973, 39.9069, 53.7579, 67.5988, 95.2673, 122.928", \
            "10.8877, 14.617, 20.6508, 25.6567, 30.0513, 37.7241, 44.6676, 58.5034, 72.3323, 99.9871, 127.64", \
            "11.6689, 15.8564, 22.636, 28.2771, 33.2343, 41.865, 49.4145, 63.2841, 77.1, 104.734, 132.375", \
            "12.2475, 16.8339, 24.2564, 30.4381, 35.8811, 45.3591, 53.6237, 68.0749, 81.8915, 109.505, 137.13", \
            "12.6836, 17.6251, 25.621, 32.282, 38.1518, 48.386, 57.3057, 72.7874, 86.6939, 114.294, 141.902", \
            "13.2563, 18.8193, 27.8184, 35.312, 41.9198, 53.4624, 63.5359, 80.9775, 96.1619, 123.908, 151.487", \
            "13.5491, 19.652, 29.5191, 37.734, 44.9764, 57.6351, 68.7022, 87.8727, 104.519, 133.52, 161.111", \
            "13.6443, 20.2305, 30.8718, 39.7305, 47.5377, 61.1864, 73.1249, 93.8334, 111.813, 142.913, 170.745", \
            "13.419, 20.8549, 32.8517, 42.832, 51.6283, 66.9982, 80.4483, 103.814, 124.13, 159.203, 189.664" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.19522, 10.9412, 18.4739, 26.0082, 33.5429, 48.6126, 63.6825, 93.8226, 123.963, 184.243, 244.524", \
            "8.15229, 11.5466, 18.6891, 26.0376, 33.5431, 48.6127, 63.6827, 93.8228, 123.963, 184.243, 244.524", \
            "10.695, 13.6989, 20.3119, 27.2507, 34.3718, 48.9308, 63.746, 93.8229, 123.963, 184.244, 244.524", \
            "14.3517, 18.3517, 24.7978, 31.2404, 37.8909, 51.6282, 65.7587, 94.7161, 124.24, 184.244, 244.525", \
            "17.5256, 21.8456, 29.464, 35.8703, 42.2758, 55.481, 69.0912, 97.1525, 125.931, 184.731, 244.529", \
            "20.5492, 25.1819, 33.2529, 40.5228, 46.9234, 59.8289, 73.0738, 100.407, 128.548, 186.29, 245.222", \
            "23.4355, 28.3723, 36.8662, 44.4711, 51.5632, 64.3714, 77.4014, 104.171, 131.761, 188.561, 246.709", \
            "26.2047, 31.4406, 40.3415, 48.252, 55.6115, 69.0015, 81.8882, 108.261, 135.389, 191.342, 248.773", \
            "31.4648, 37.2793, 46.9542, 55.4372, 63.2733, 77.7874, 91.0608, 116.995, 143.45, 197.98, 254.137", \
            "36.4436, 42.8022, 53.2214, 62.2336, 70.5099, 85.7545, 99.8996, 126.034, 152.14, 205.596, 260.663", \
            "41.2131, 48.0797, 59.2173, 68.7358, 77.42, 93.3377, 108.058, 135.156, 161.091, 213.83, 267.996", \
            "50.2872, 58.0906, 70.578, 81.0689, 90.5178, 107.672, 123.413, 152.433, 179.237, 231.32, 284.211" \
          );
        }
      }
    }
  }
}

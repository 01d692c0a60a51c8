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
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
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
      rise_capacitance : 1.17397;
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
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.32099, 7.84954, 9.35459, 12.3297, 15.2828, 21.1616, 27.0249, 38.7343, 50.4344, 73.8248, 97.2123, 190.758", \
            "7.84479, 9.37133, 10.8821, 13.8719, 16.8374, 22.7338, 28.6081, 40.3297, 52.0382, 75.4369, 98.8285, 192.372", \
            "10.7631, 12.5231, 14.027, 17.0178, 19.9908, 25.9029, 31.7902, 43.5308, 55.2495, 78.6626, 102.06, 195.614", \
            "14.9104, 17.4538, 19.6177, 23.2748, 26.375, 32.2977, 38.1962, 49.956, 61.6893, 85.1204, 108.53, 202.101", \
            "18.018, 21.2083, 23.914, 28.4552, 32.2829, 38.7179, 44.6279, 56.4004, 68.143, 91.587, 115.006, 208.595", \
            "20.5658, 24.3124, 27.4921, 32.8184, 37.288, 44.7592, 51.0595, 62.8523, 74.6042, 98.0595, 121.485, 215.089", \
            "22.7565, 26.9927, 30.5956, 36.6322, 41.6891, 50.1077, 57.174, 69.3018, 81.0671, 104.535, 127.967, 221.582", \
            "24.6974, 29.3718, 33.3575, 40.0446, 45.6451, 54.9482, 62.7268, 75.741, 87.527, 111.011, 134.45, 228.08", \
            "28.0631, 33.4999, 38.1591, 46.0059, 52.589, 63.5106, 72.6056, 87.7185, 100.421, 123.958, 147.417, 241.074", \
            "33.525, 40.1907, 45.946, 55.7136, 63.9566, 77.6693, 89.0752, 107.917, 123.605, 149.779, 173.322, 267.062", \
            "35.8527, 43.0367, 49.256, 59.8435, 68.8051, 83.7457, 96.1845, 116.717, 133.771, 162.106, 186.245, 280.053", \
            "37.9934, 45.6518, 52.2953, 63.6343, 73.2575, 89.3387, 102.745, 124.874, 143.227, 173.631, 199.133, 293.04" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "8.06852, 11.2806, 14.4926, 20.9167, 27.3408, 40.1889, 53.037, 78.7334, 104.43, 155.822, 207.215, 412.786", \
            "8.60987, 11.5926, 14.6602, 20.9309, 27.3408, 40.1889, 53.0371, 78.7335, 104.43, 155.822, 207.215, 412.785", \
            "10.6919, 13.335, 16.1267, 21.9659, 28.0067, 40.4137, 53.0664, 78.7336, 104.43, 155.823, 207.215, 412.785", \
            "15.5595, 18.1533, 20.5522, 25.7434, 31.2406, 42.7774, 54.7489, 79.4031, 104.601, 155.823, 207.215, 412.786", \
            "19.4659, 22.7003, 25.5252, 30.418, 35.5263, 46.3746, 57.769, 81.5036, 105.981, 156.138, 207.216, 412.786", \
            "22.8758, 26.6149, 29.8407, 35.4184, 40.2812, 50.6022, 61.5136, 84.4383, 108.262, 157.397, 207.677, 412.787", \
            "25.9403, 30.1512, 33.7588, 39.9328, 45.2835, 55.1939, 65.7099, 87.923, 111.151, 159.336, 208.87, 412.787", \
            "28.7494, 33.4015, 37.3718, 44.1196, 49.9204, 60.003, 70.2033, 91.7977, 114.482, 161.782, 210.61, 412.793", \
            "33.8156, 39.2697, 43.9115, 51.7423, 58.3971, 69.7656, 79.721, 100.339, 122.084, 167.781, 215.305, 413.833", \
            "42.5395, 49.3471, 55.1532, 64.9143, 73.1347, 86.9509, 98.7228, 119.154, 139.566, 182.661, 227.926, 419.878", \
            "46.4432, 53.8363, 60.1523, 70.7798, 79.7176, 94.6793, 107.347, 128.98, 148.956, 191.033, 235.325, 424.294", \
            "50.1331, 58.0644, 64.8536, 76.2919, 85.9088, 101.968, 115.503, 138.474, 158.584, 199.824, 243.239, 429.401" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.66861, 6.9495, 8.2104, 10.7051, 13.1836, 18.1212, 23.0487, 32.8926, 42.7302, 62.4003, 82.0678, 160.714", \
            "7.15818, 8.44693, 9.71722, 12.228, 14.7174, 19.6694, 24.6051, 34.4578, 44.3008, 63.9751, 83.6442, 162.304", \
            "9.77574, 11.4042, 12.7904, 15.3122, 17.8125, 22.7807, 27.7273, 37.5938, 47.4446, 67.1285, 86.803, 165.474", \
            "13.411, 15.7535, 17.7518, 21.1297, 24.0003, 29.0398, 33.9994, 43.8828, 53.7444, 73.4415, 93.1232, 171.806", \
            "16.1294, 19.0436, 21.5273, 25.7118, 29.2453, 35.1919, 40.2862, 50.1859, 60.0554, 79.7615, 99.4486, 178.141", \
            "18.36, 21.7626, 24.6647, 29.551, 33.6681, 40.563, 46.3831, 56.4926, 66.3724, 86.087, 105.778, 184.479", \
            "20.2773, 24.1113, 27.3853, 32.9001, 37.5434, 45.3019, 51.8237, 62.7895, 72.6897, 92.4158, 112.111, 190.819", \
            "21.9724, 26.1958, 29.8068, 35.8946, 41.0207, 49.5765, 56.7512, 68.7647, 79.0002, 98.7454, 118.446, 197.16", \
            "24.8949, 29.8062, 34.015, 41.1246, 47.1179, 57.1167, 65.4827, 79.4224, 91.1459, 111.398, 131.118, 209.845", \
            "29.5596, 35.6114, 40.8149, 49.6357, 57.0939, 69.5576, 79.9821, 97.2928, 111.755, 135.908, 156.427, 235.228", \
            "31.5076, 38.0515, 43.6855, 53.2489, 61.346, 74.8929, 86.2301, 105.05, 120.75, 146.894, 168.91, 247.92", \
            "33.2738, 40.2736, 46.3055, 56.5569, 65.2472, 79.8027, 91.9935, 112.231, 129.101, 157.136, 180.669, 260.609" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.30071, 8.81218, 11.3236, 16.3465, 21.3695, 31.4153, 41.4611, 61.5528, 81.6445, 121.828, 162.011, 322.745", \
            "6.92652, 9.21607, 11.5798, 16.4261, 21.3695, 31.4154, 41.4612, 61.5528, 81.6446, 121.828, 162.011, 322.745", \
            "9.00084, 11.0031, 13.1291, 17.5971, 22.2383, 31.8055, 41.594, 61.553, 81.6447, 121.828, 162.011, 322.744", \
            "13.084, 15.4325, 17.4938, 21.4405, 25.6234, 34.4304, 43.6091, 62.5926, 82.0662, 121.828, 162.012, 322.745", \
            "16.4375, 19.1901, 21.6332, 25.9878, 29.8861, 38.144, 46.8258, 64.9953, 83.8163, 122.542, 162.115, 322.745", \
            "19.4343, 22.558, 25.3017, 30.1292, 34.4325, 42.3689, 50.6709, 68.1438, 86.3854, 124.185, 163.019, 322.746", \
            "22.1842, 25.6514, 28.6763, 33.9519, 38.6075, 46.8361, 54.8752, 71.7735, 89.4973, 126.45, 164.603, 322.746", \
            "24.7512, 28.5392, 31.8284, 37.5295, 42.5228, 51.3326, 59.2802, 75.7317, 92.9979, 129.17, 166.689, 323.017", \
            "29.4846, 33.8614, 37.6389, 44.131, 49.7595, 59.5648, 68.2385, 84.2472, 100.796, 135.597, 171.957, 324.932", \
            "37.8872, 43.2954, 47.9324, 55.831, 62.602, 74.2239, 84.3283, 102.057, 118.075, 150.929, 185.362, 332.446", \
            "41.7279, 47.599, 52.623, 61.1589, 68.4521, 80.9115, 91.6831, 110.451, 127.069, 159.333, 193.003, 337.468", \
            "45.3917, 51.698, 57.0907, 66.2312, 74.0193, 87.2778, 98.6895, 118.46, 135.878, 168.016, 201.063, 343.114" \
          );
        }
      }
    }
  }
}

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
            "6.32083, 7.8495, 9.35205, 12.3321, 15.2832, 21.1652, 27.0292, 38.722, 50.4406, 73.8129, 97.19, 190.696", \
            "7.84483, 9.3709, 10.8836, 13.8716, 16.8344, 22.7359, 28.605, 40.3378, 52.0273, 75.4407, 98.8185, 192.399", \
            "10.7631, 12.5226, 14.0276, 17.018, 19.9916, 25.9001, 31.7916, 43.5344, 55.2537, 78.6555, 102.067, 195.625", \
            "14.9104, 17.4537, 19.6177, 23.2748, 26.3739, 32.2964, 38.1958, 49.954, 61.6889, 85.1189, 108.532, 202.101", \
            "18.0179, 21.2081, 23.9139, 28.4551, 32.2827, 38.7172, 44.6269, 56.4, 68.1434, 91.5862, 115.005, 208.594", \
            "20.5656, 24.3122, 27.492, 32.8183, 37.2878, 44.759, 51.0594, 62.8523, 74.6044, 98.0591, 121.483, 215.091", \
            "22.7562, 26.9925, 30.5953, 36.632, 41.6889, 50.1075, 57.1738, 69.3021, 81.0675, 104.534, 127.967, 221.581", \
            "24.697, 29.3715, 33.3573, 40.0443, 45.6448, 54.948, 62.7265, 75.7411, 87.5264, 111.011, 134.449, 228.08", \
            "28.0624, 33.4994, 38.1587, 46.0055, 52.5887, 63.5103, 72.6053, 87.7181, 100.422, 123.956, 147.417, 241.07", \
            "33.5237, 40.1897, 45.9452, 55.7129, 63.9561, 77.6688, 89.0747, 107.917, 123.604, 149.778, 173.321, 267.061", \
            "35.851, 43.0354, 49.2549, 59.8427, 68.8044, 83.7452, 96.184, 116.716, 133.77, 162.106, 186.244, 280.052", \
            "37.9913, 45.6502, 52.2939, 63.6332, 73.2566, 89.338, 102.745, 124.873, 143.227, 173.63, 199.133, 293.037" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "8.06829, 11.2803, 14.4923, 20.9162, 27.3402, 40.1882, 53.0361, 78.7321, 104.428, 155.82, 207.212, 412.779", \
            "8.60965, 11.5917, 14.6609, 20.9302, 27.3402, 40.1881, 53.0362, 78.7321, 104.428, 155.82, 207.212, 412.779", \
            "10.6911, 13.334, 16.1268, 21.9654, 28.0064, 40.4109, 53.0655, 78.7321, 104.428, 155.82, 207.212, 412.778", \
            "15.5587, 18.1506, 20.5519, 25.7416, 31.2386, 42.7749, 54.7473, 79.3998, 104.598, 155.82, 207.212, 412.779", \
            "19.4649, 22.6991, 25.5239, 30.4171, 35.5252, 46.3725, 57.7662, 81.501, 105.978, 156.133, 207.212, 412.779", \
            "22.8746, 26.6136, 29.8392, 35.4167, 40.2788, 50.5998, 61.5116, 84.4363, 108.259, 157.394, 207.671, 412.779", \
            "25.939, 30.1497, 33.7572, 39.9309, 45.2833, 55.1914, 65.7069, 87.9208, 111.148, 159.332, 208.866, 412.779", \
            "28.748, 33.3998, 37.37, 44.1176, 49.9181, 60.0008, 70.2006, 91.795, 114.478, 161.779, 210.605, 412.785", \
            "33.8141, 39.2678, 43.9095, 51.7399, 58.3945, 69.7624, 79.7174, 100.336, 122.081, 167.775, 215.301, 413.821", \
            "42.5382, 49.3452, 55.1509, 64.9115, 73.1315, 86.9472, 98.7184, 119.148, 139.56, 182.655, 227.92, 419.868", \
            "46.4423, 53.8345, 60.1501, 70.7769, 79.7141, 94.6752, 107.343, 128.975, 148.948, 191.027, 235.317, 424.283", \
            "50.1325, 58.0626, 64.8512, 76.2888, 85.9051, 101.963, 115.498, 138.467, 158.577, 199.817, 243.231, 429.388" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.66898, 6.95049, 8.21003, 10.7069, 13.1806, 18.1213, 23.0531, 32.8951, 42.7306, 62.3798, 82.072, 160.714", \
            "7.15851, 8.44717, 9.71713, 12.2283, 14.7166, 19.6668, 24.6062, 34.456, 44.2993, 63.984, 83.6416, 162.305", \
            "9.77572, 11.4043, 12.7897, 15.3129, 17.8118, 22.7802, 27.7258, 37.5967, 47.4459, 67.1303, 86.799, 165.483", \
            "13.411, 15.7535, 17.7517, 21.1296, 24.0003, 29.0397, 33.9983, 43.8836, 53.7433, 73.4431, 93.1258, 171.8", \
            "16.1294, 19.0435, 21.5272, 25.7117, 29.2453, 35.1919, 40.2862, 50.186, 60.0561, 79.7626, 99.448, 178.14", \
            "18.3599, 21.7625, 24.6646, 29.551, 33.668, 40.563, 46.383, 56.4933, 66.3719, 86.0872, 105.779, 184.478", \
            "20.2771, 24.1112, 27.3852, 32.9, 37.5434, 45.3019, 51.8236, 62.7894, 72.6901, 92.4144, 112.111, 190.815", \
            "21.9721, 26.1956, 29.8067, 35.8945, 41.0206, 49.5764, 56.7511, 68.7646, 79.0002, 98.745, 118.446, 197.159", \
            "24.8945, 29.8059, 34.0147, 41.1244, 47.1178, 57.1166, 65.4826, 79.4222, 91.1458, 111.397, 131.118, 209.846", \
            "29.5586, 35.6107, 40.8143, 49.6353, 57.0936, 69.5574, 79.9819, 97.2926, 111.755, 135.907, 156.427, 235.227", \
            "31.5063, 38.0506, 43.6847, 53.2484, 61.3456, 74.8925, 86.2299, 105.049, 120.75, 146.893, 168.91, 247.918", \
            "33.2722, 40.2723, 46.3045, 56.5562, 65.2466, 79.8022, 91.9931, 112.231, 129.101, 157.135, 180.669, 260.609" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 280, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.30052, 8.81195, 11.3234, 16.3462, 21.3691, 31.4147, 41.4604, 61.5518, 81.6432, 121.826, 162.009, 322.74", \
            "6.92633, 9.21621, 11.5795, 16.4262, 21.3691, 31.4148, 41.4604, 61.5518, 81.6432, 121.826, 162.009, 322.74", \
            "9.00004, 11.0024, 13.1279, 17.5972, 22.2364, 31.805, 41.5915, 61.5518, 81.6432, 121.826, 162.009, 322.739", \
            "13.0831, 15.4316, 17.4922, 21.4402, 25.6226, 34.4294, 43.6066, 62.5921, 82.0641, 121.826, 162.009, 322.74", \
            "16.4365, 19.189, 21.632, 25.9866, 29.8844, 38.1417, 46.8241, 64.9933, 83.8147, 122.54, 162.112, 322.739", \
            "19.4332, 22.5567, 25.3003, 30.1276, 34.4308, 42.3666, 50.6685, 68.1425, 86.3823, 124.182, 163.016, 322.74", \
            "22.1829, 25.6499, 28.6748, 33.9502, 38.6056, 46.834, 54.8734, 71.7708, 89.495, 126.445, 164.599, 322.74", \
            "24.7498, 28.5376, 31.8266, 37.5276, 42.5206, 51.3301, 59.2771, 75.7285, 92.9948, 129.167, 166.684, 323.011", \
            "29.483, 33.8595, 37.6367, 44.1288, 49.7569, 59.5619, 68.2352, 84.2428, 100.792, 135.592, 171.953, 324.923", \
            "37.886, 43.2934, 47.9299, 55.8281, 62.5988, 74.2202, 84.3242, 102.052, 118.069, 150.923, 185.356, 332.436", \
            "41.7268, 47.5971, 52.6204, 61.1559, 68.4487, 80.9076, 91.6786, 110.446, 127.063, 159.326, 192.996, 337.458", \
            "45.3909, 51.6963, 57.0883, 66.228, 74.0157, 87.2734, 98.6848, 118.454, 135.872, 168.009, 201.055, 343.105" \
          );
        }
      }
    }
  }
}

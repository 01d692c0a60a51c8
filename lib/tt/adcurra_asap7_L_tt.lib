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
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.23665, 7.75013, 10.2219, 12.6688, 15.1087, 17.5433, 22.3926, 32.0867, 41.7707, 61.1412, 80.4805, 157.828", \
            "6.55337, 9.0403, 11.5078, 13.9636, 16.4051, 18.8447, 23.7103, 33.4068, 43.1051, 62.46, 81.8225, 159.205", \
            "8.56454, 11.6698, 14.1862, 16.63, 19.0702, 21.5056, 26.3738, 36.0827, 45.7781, 65.1497, 84.5073, 161.89", \
            "11.3663, 15.5161, 18.902, 21.8487, 24.5057, 26.9504, 31.8004, 41.4966, 51.1866, 70.5531, 89.9108, 167.312", \
            "13.5414, 18.44, 22.4635, 25.9714, 29.1288, 32.0302, 37.2859, 46.9698, 56.6453, 75.9965, 95.3471, 172.729", \
            "15.4064, 20.9074, 25.4424, 29.4096, 32.9858, 36.2717, 42.2122, 52.47, 62.1371, 81.4701, 100.809, 178.171", \
            "18.6068, 25.0896, 30.4384, 35.1357, 39.3858, 43.3004, 50.3856, 62.5766, 73.1203, 92.4723, 111.785, 189.09", \
            "21.3767, 28.6745, 34.6852, 39.9668, 44.7541, 49.173, 57.1906, 71.0104, 82.9413, 103.505, 122.807, 200.048", \
            "26.1761, 34.8253, 41.9258, 48.1546, 53.8016, 59.0206, 68.5174, 84.9701, 99.2124, 123.671, 144.792, 222.061", \
            "30.3772, 40.1511, 48.1587, 55.1723, 61.5235, 67.3912, 78.073, 96.6282, 112.749, 140.487, 164.4, 244.142" \
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "6.98166, 12.3207, 17.7745, 23.2282, 28.682, 34.1357, 45.0433, 66.8583, 88.6732, 132.303, 175.933, 350.453", \
            "7.90827, 12.8659, 18.0493, 23.3457, 28.7053, 34.1358, 45.0433, 66.8583, 88.6733, 132.303, 175.933, 350.454", \
            "10.3335, 14.8165, 19.6375, 24.6322, 29.738, 34.9211, 45.4527, 66.9056, 88.6733, 132.303, 175.933, 350.454", \
            "14.456, 19.6592, 24.0156, 28.6241, 33.3729, 38.2277, 48.171, 68.6676, 89.6592, 132.471, 175.933, 350.453", \
            "17.7063, 23.7633, 28.8402, 33.2615, 37.7869, 42.4251, 51.9539, 71.7129, 92.075, 133.864, 176.506, 350.454", \
            "20.6209, 27.3533, 32.996, 38.0085, 42.5076, 46.995, 56.2262, 75.4091, 95.2535, 136.158, 178.072, 350.453", \
            "25.8985, 33.6921, 40.254, 46.0779, 51.3983, 56.3511, 65.4385, 83.8264, 102.874, 142.337, 183.003, 351.692", \
            "30.7303, 39.3818, 46.6701, 53.155, 59.0801, 64.5884, 74.6967, 92.9258, 111.425, 149.774, 189.421, 354.892", \
            "39.5966, 49.6907, 58.1327, 65.6537, 72.5443, 78.9575, 90.718, 111.39, 129.761, 166.623, 204.712, 364.863", \
            "47.7975, 59.1293, 68.5303, 76.8815, 84.5308, 91.662, 104.76, 127.783, 148.086, 184.774, 221.82, 377.756" \
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "4.69806, 6.82169, 8.9091, 10.979, 13.0399, 15.1024, 19.2133, 27.4294, 35.6297, 52.042, 68.4347, 134.071", \
            "5.86646, 8.03503, 10.1278, 12.2037, 14.2723, 16.3374, 20.4527, 28.6684, 36.8851, 53.2861, 69.6922, 135.325", \
            "7.36208, 10.2742, 12.6246, 14.7045, 16.7762, 18.8421, 22.9619, 31.1876, 39.4017, 55.821, 72.2242, 137.836", \
            "9.21508, 13.1464, 16.3344, 19.097, 21.5779, 23.8578, 28.0388, 36.2659, 44.4789, 60.8917, 77.2984, 142.908", \
            "10.4406, 15.1191, 18.9261, 22.2324, 25.2004, 27.9208, 32.8307, 41.3692, 49.5857, 65.9943, 82.3951, 147.991", \
            "11.3462, 16.6401, 20.9529, 24.7046, 28.0769, 31.1693, 36.7449, 46.3185, 54.7004, 71.1131, 87.507, 153.089", \
            "12.6113, 18.9147, 24.0543, 28.5305, 32.5599, 36.2602, 42.9402, 54.3931, 64.2535, 81.3609, 97.765, 163.311", \
            "13.4376, 20.5732, 26.3942, 31.4657, 36.0332, 40.2302, 47.8151, 60.8377, 72.0413, 91.2432, 108.022, 173.566", \
            "14.348, 22.8446, 29.7822, 35.829, 41.2772, 46.2854, 55.3429, 70.924, 84.3537, 107.338, 127.1, 194.121", \
            "14.6672, 24.2802, 32.136, 38.9862, 45.1596, 50.8355, 61.1035, 78.7787, 94.0325, 120.174, 142.634, 214.664" \
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.60025, 9.75038, 14.0702, 18.3926, 22.715, 27.0373, 35.6821, 52.9716, 70.2611, 104.84, 139.419, 277.735", \
            "6.59313, 10.433, 14.4775, 18.6185, 22.8229, 27.0709, 35.6821, 52.9716, 70.2611, 104.84, 139.419, 277.735", \
            "9.04883, 12.538, 16.2499, 20.1153, 24.0821, 28.1201, 36.3406, 53.1552, 70.2628, 104.84, 139.419, 277.735", \
            "12.7708, 17.1605, 20.9076, 24.435, 28.0845, 31.8203, 39.4998, 55.4117, 71.7841, 105.314, 139.471, 277.735", \
            "16.0327, 21.01, 25.2966, 29.2018, 32.7641, 36.3289, 43.653, 58.8865, 74.67, 107.226, 140.59, 277.735", \
            "19.0337, 24.5159, 29.198, 33.4387, 37.3886, 41.1165, 48.2216, 62.9718, 78.2759, 110.002, 142.67, 277.879", \
            "24.5434, 30.9156, 36.265, 41.0754, 45.5311, 49.729, 57.5718, 72.005, 86.6534, 117.055, 148.552, 280.203", \
            "29.6199, 36.7916, 42.7234, 48.0154, 52.8975, 57.4851, 66.0224, 81.4475, 95.7874, 125.281, 155.836, 284.445", \
            "38.9757, 47.5657, 54.5396, 60.6716, 66.2776, 71.5168, 81.2182, 98.6119, 114.334, 143.351, 172.658, 296.321", \
            "47.6597, 57.4941, 65.3967, 72.2839, 78.5289, 84.3322, 95.0181, 114.07, 131.203, 162.098, 190.916, 310.959" \
          );
        }
      }
    }
  }
}

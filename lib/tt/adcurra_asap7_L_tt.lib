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
      rise_capacitance : 0.534732;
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
            "6.4837, 8.36168, 10.2104, 12.0453, 15.6945, 19.3304, 26.5848, 33.8283, 48.3052, 62.7748, 120.63", \
            "7.77972, 9.65117, 11.5024, 13.3416, 16.9994, 20.642, 27.9052, 35.1548, 49.6372, 64.1105, 121.977", \
            "10.2336, 12.3547, 14.2032, 16.032, 19.6807, 23.3204, 30.584, 37.8356, 52.3221, 66.7985, 124.671", \
            "13.7685, 16.5612, 19.0128, 21.2303, 25.1853, 28.8075, 36.0455, 43.2831, 57.7556, 72.2248, 130.089", \
            "19.0698, 22.7027, 25.925, 28.8603, 34.1211, 38.8032, 47.0374, 54.3576, 68.7761, 83.2093, 141.004", \
            "23.4669, 27.6902, 31.4406, 34.8686, 41.0469, 46.5752, 56.3227, 64.8888, 79.9051, 94.3025, 152.002", \
            "27.4112, 32.1205, 36.2965, 40.113, 47.0068, 53.1993, 64.1654, 73.8264, 90.6651, 105.452, 163.061", \
            "31.0755, 36.2045, 40.746, 44.8966, 52.3908, 59.1343, 71.1178, 81.7111, 100.2, 116.338, 174.166", \
            "34.5331, 40.0434, 44.9161, 49.3586, 57.3826, 64.6055, 77.466, 88.8686, 108.817, 126.235, 185.304", \
            "41.0298, 47.2137, 52.6604, 57.6244, 66.5662, 74.6114, 88.9508, 101.713, 124.149, 143.799, 207.634" \
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.67343, 12.7042, 16.7639, 20.8276, 28.955, 37.0842, 53.3392, 69.5919, 102.094, 134.59, 264.56", \
            "9.39482, 13.1719, 17.0496, 20.989, 28.9767, 37.0854, 53.3392, 69.5919, 102.094, 134.59, 264.56", \
            "11.537, 15.0035, 18.6208, 22.334, 29.9436, 37.7163, 53.5488, 69.6168, 102.094, 134.59, 264.56", \
            "15.9729, 19.6442, 22.9494, 26.3705, 33.4546, 40.7644, 55.8087, 71.2218, 102.708, 134.728, 264.56", \
            "22.6546, 27.4224, 31.6288, 35.469, 42.3688, 49.1467, 63.1737, 77.6683, 107.566, 138.248, 264.932", \
            "28.3226, 33.8378, 38.711, 43.1563, 51.1738, 58.4012, 71.9171, 85.8122, 114.578, 144.244, 267.728", \
            "33.4981, 39.6193, 45.0148, 49.9487, 58.8459, 66.8496, 81.1347, 94.6802, 122.617, 151.483, 272.29", \
            "38.3622, 45.0081, 50.8575, 56.1929, 65.8377, 74.5164, 90.0087, 103.865, 131.237, 159.464, 277.989", \
            "43.004, 50.1289, 56.3809, 62.0706, 72.3611, 81.6323, 98.1788, 112.957, 140.198, 167.926, 284.484", \
            "51.8666, 59.8177, 66.7618, 73.0844, 84.4692, 94.7363, 113.102, 129.486, 158.578, 185.706, 299.096" \
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "5.73976, 7.52355, 9.28217, 11.0292, 14.5072, 17.9758, 24.9018, 31.8216, 45.6524, 59.4807, 114.789", \
            "6.47786, 8.27501, 10.0419, 11.7965, 15.2864, 18.7631, 25.6992, 32.6248, 46.4639, 60.2966, 115.608", \
            "7.3808, 9.51778, 11.4736, 13.302, 16.7989, 20.2821, 27.2279, 34.1599, 48.0073, 61.8446, 117.167", \
            "8.48672, 11.143, 13.4716, 15.6162, 19.5862, 23.3039, 30.3154, 37.2493, 51.0988, 64.9377, 120.262", \
            "9.34039, 12.8811, 15.9046, 18.6139, 23.4613, 27.8485, 35.8705, 43.3238, 57.3666, 71.1975, 126.495", \
            "9.44528, 13.6479, 17.2352, 20.4324, 26.0846, 31.1094, 40.0988, 48.2773, 63.3649, 77.5138, 132.783", \
            "9.18479, 13.92, 17.9726, 21.5832, 27.9457, 33.5598, 43.4736, 52.3569, 68.4884, 83.4133, 139.111", \
            "8.68618, 13.881, 18.3323, 22.3042, 29.2955, 35.4465, 46.2328, 55.7955, 72.9468, 88.6306, 145.461", \
            "8.0094, 13.6165, 18.4274, 22.7182, 30.2755, 36.9182, 48.5197, 58.7378, 76.884, 93.31, 151.815", \
            "6.26879, 12.607, 18.0452, 22.9019, 31.4534, 38.9658, 52.0466, 63.4864, 83.5435, 101.418, 163.631" \
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.21298, 10.9517, 14.7129, 18.479, 26.0143, 33.5505, 48.6235, 63.6966, 93.8433, 123.99, 244.577", \
            "7.77481, 11.359, 15.0049, 18.6827, 26.0935, 33.5604, 48.6237, 63.6967, 93.8433, 123.99, 244.577", \
            "9.51225, 12.7175, 16.1592, 19.6909, 26.888, 34.1871, 48.9512, 63.8409, 93.8442, 123.99, 244.577", \
            "12.6171, 16.173, 19.6301, 22.8483, 29.5361, 36.4699, 50.6994, 65.1996, 94.6268, 124.364, 244.578", \
            "18.8007, 22.5592, 26.1628, 29.6729, 36.5247, 43.2034, 56.397, 70.1153, 98.3669, 127.242, 245.383", \
            "24.5895, 28.6581, 32.4629, 36.1219, 43.1973, 50.0736, 63.4922, 76.5811, 103.778, 131.817, 247.804", \
            "29.9261, 34.3759, 38.4517, 42.305, 49.6418, 56.709, 70.3999, 83.7537, 110.147, 137.444, 251.336", \
            "34.8873, 39.7654, 44.1303, 48.2132, 55.8649, 63.1421, 77.1298, 90.6972, 117.1, 143.761, 255.697", \
            "39.5676, 44.8766, 49.5519, 53.8694, 61.8803, 69.3891, 83.7002, 97.4876, 124.277, 150.544, 260.695", \
            "48.4272, 54.4855, 59.7804, 64.5846, 73.3223, 81.3844, 96.3903, 110.665, 138.117, 164.796, 272.107" \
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
            "5.81111, 7.76851, 11.54, 15.2312, 18.892, 26.1722, 33.4295, 47.921, 62.3985, 91.3388, 120.266", \
            "7.06695, 8.98931, 12.7626, 16.4725, 20.1478, 27.4506, 34.7238, 49.2334, 63.7218, 92.6746, 121.612", \
            "9.19003, 11.5545, 15.3707, 19.0686, 22.7473, 30.0655, 37.3526, 51.882, 66.3832, 95.3499, 124.298", \
            "12.169, 15.2861, 20.3106, 24.4672, 28.1448, 35.4391, 42.7194, 57.2498, 71.7562, 100.734, 129.69", \
            "14.5421, 18.1996, 24.1309, 29.0512, 33.3685, 40.9184, 48.1795, 62.689, 77.1854, 106.156, 135.109", \
            "16.6065, 20.707, 27.3667, 32.9138, 37.787, 46.2642, 53.6914, 68.1768, 82.6574, 111.61, 140.554", \
            "18.4761, 22.9604, 30.2421, 36.3219, 41.6743, 50.9894, 59.1045, 73.6967, 88.1609, 117.091, 146.022", \
            "20.205, 25.034, 32.8687, 39.4158, 45.1898, 55.253, 64.0167, 79.2363, 93.6871, 122.593, 151.508", \
            "23.3702, 28.8104, 37.6082, 44.9597, 51.4557, 62.8107, 72.716, 89.8496, 104.781, 133.648, 162.529", \
            "26.2516, 32.2315, 41.8726, 49.9157, 57.0251, 69.4756, 80.3619, 99.2046, 115.552, 144.747, 173.598", \
            "28.9419, 35.4022, 45.8051, 54.4637, 62.1157, 75.5263, 87.2736, 107.639, 125.304, 155.868, 184.699", \
            "33.9017, 41.2052, 52.9544, 62.7075, 71.3061, 86.3722, 99.5921, 122.582, 142.561, 177.015, 206.956" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.18899, 11.2494, 19.3702, 27.4911, 35.612, 51.8537, 68.0954, 100.579, 133.062, 198.029, 262.996", \
            "7.96779, 11.678, 19.4679, 27.4912, 35.612, 51.8538, 68.0955, 100.579, 133.062, 198.029, 262.996", \
            "10.2943, 13.6136, 20.8353, 28.4106, 36.1729, 52.0102, 68.0957, 100.579, 133.063, 198.029, 262.996", \
            "14.564, 18.4812, 24.9937, 31.9848, 39.2419, 54.2403, 69.6417, 101.133, 133.168, 198.03, 262.997", \
            "17.8777, 22.4012, 29.7968, 36.3875, 43.2981, 57.675, 72.5365, 103.13, 134.435, 198.249, 262.997", \
            "20.879, 25.8867, 34.19, 41.1288, 47.783, 61.6878, 76.1156, 105.955, 136.623, 199.403, 263.332", \
            "23.686, 29.0996, 38.0971, 45.7508, 52.4895, 66.0301, 80.1046, 109.301, 139.411, 201.256, 264.424", \
            "26.3507, 32.1273, 41.7308, 49.9019, 57.2207, 70.5728, 84.3616, 113.006, 142.62, 203.617, 266.08", \
            "31.3724, 37.7907, 48.4328, 57.5028, 65.6148, 80.0009, 93.3609, 121.127, 149.9, 209.417, 270.614", \
            "36.0907, 43.0884, 54.6208, 64.4487, 73.2487, 88.871, 102.721, 129.853, 157.952, 216.214, 276.307", \
            "40.6107, 48.1267, 60.4559, 70.9455, 80.3476, 97.04, 111.888, 138.935, 166.506, 223.694, 282.813", \
            "49.1442, 57.6243, 71.3864, 83.025, 93.4482, 111.989, 128.466, 157.618, 184.507, 240.022, 297.491" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.55978, 7.38388, 10.927, 14.4237, 17.9024, 24.8396, 31.765, 45.6031, 59.4331, 87.0819, 114.724", \
            "6.64429, 8.46103, 12.0182, 15.5275, 19.0167, 25.9677, 32.9019, 46.7506, 60.5876, 88.2476, 115.898", \
            "8.07491, 10.4856, 14.3067, 17.8155, 21.3076, 28.2658, 35.2061, 49.0636, 62.9069, 90.5753, 118.235", \
            "9.77917, 12.9526, 18.0665, 22.3013, 26.0097, 32.9634, 39.8968, 53.7474, 67.5881, 95.2565, 122.918", \
            "10.8726, 14.6017, 20.6354, 25.6416, 30.0367, 37.7108, 44.6532, 58.4878, 72.3161, 99.9704, 127.623", \
            "11.6489, 15.8359, 22.6151, 28.2562, 33.2136, 41.8452, 49.396, 63.264, 77.0788, 104.712, 132.352", \
            "12.2227, 16.8082, 24.2301, 30.4117, 35.8546, 45.3332, 53.599, 68.0509, 81.8657, 109.477, 137.101", \
            "12.654, 17.5946, 25.5895, 32.2502, 38.1197, 48.3542, 57.2749, 72.7589, 86.6641, 114.261, 141.868", \
            "13.2177, 18.7792, 27.7766, 35.2696, 41.877, 53.4191, 63.4929, 80.9365, 96.1231, 123.866, 151.444", \
            "13.502, 19.6024, 29.4676, 37.6814, 44.9232, 57.5809, 68.6476, 87.8194, 104.467, 133.471, 161.058", \
            "13.5888, 20.1722, 30.8104, 39.6675, 47.474, 61.1216, 73.0593, 93.768, 111.75, 142.853, 170.684", \
            "13.3471, 20.7794, 32.7714, 42.7491, 51.5443, 66.9123, 80.3616, 103.726, 124.042, 159.118, 189.584" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.19727, 10.9437, 18.478, 26.0139, 33.5503, 48.6233, 63.6964, 93.8429, 123.99, 184.283, 244.577", \
            "8.15585, 11.5505, 18.694, 26.0438, 33.5505, 48.6233, 63.6965, 93.8431, 123.99, 184.283, 244.577", \
            "10.7048, 13.7074, 20.3202, 27.2596, 34.3815, 48.9428, 63.7605, 93.8432, 123.99, 184.283, 244.577", \
            "14.3776, 18.3749, 24.8178, 31.2589, 37.9088, 51.6466, 65.7784, 94.7399, 124.268, 184.284, 244.577", \
            "17.5695, 21.8856, 29.499, 35.9019, 42.3056, 55.5092, 69.1191, 97.1822, 125.965, 184.774, 244.582", \
            "20.6076, 25.2393, 33.3032, 40.5698, 46.9676, 59.8689, 73.112, 100.445, 128.588, 186.338, 245.279", \
            "23.5142, 28.4462, 36.9341, 44.5334, 51.6222, 64.425, 77.4519, 104.219, 131.809, 188.615, 246.771", \
            "26.3006, 31.5292, 40.4257, 48.332, 55.6858, 69.0696, 81.9518, 108.32, 135.447, 191.402, 248.84", \
            "31.5847, 37.4059, 47.0734, 55.5495, 63.3818, 77.8863, 91.153, 117.079, 143.53, 198.058, 254.218", \
            "36.5915, 42.9549, 53.3723, 62.3822, 70.6501, 85.8866, 100.024, 126.146, 152.245, 205.694, 260.761", \
            "41.4131, 48.2593, 59.4102, 68.9132, 77.5987, 93.5013, 108.212, 135.297, 161.222, 213.952, 268.114", \
            "50.5586, 58.3414, 70.8255, 81.3244, 90.7551, 107.908, 123.632, 152.635, 179.426, 231.493, 284.374" \
          );
        }
      }
    }
  }
}

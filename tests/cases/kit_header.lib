/* Small kit-style Liberty header with unequal thresholds, for parse_header */
library (kit_header_sample) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 0.75);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 0.75;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P75V_40C) {
    process : 1;
    temperature : 40;
    voltage : 0.75;
  }
  default_operating_conditions : PVT_0P75V_40C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.75;
  }
  /* the header is cut at the first cell, so this one's broken body is never parsed */
  cell (HEADERx1_ASAP7_75t_R) {
    area : 0.1;
    pin (A { direction : input;
  }
}

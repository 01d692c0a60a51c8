/* Liberty header with missing semicolons and an unbalanced bracket */
library (kit_header_garbled) {
  time_unit : "1ps"
  nom_voltage 0.7 ;
  (( nom_temperature : 25 ;

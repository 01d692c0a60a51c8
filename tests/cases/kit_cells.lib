/* Kit-style cells for parse_cell_indices; values are placeholders and never read */
library (kit_cells_sample) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template (load_first_template_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }

  /* wider cell of a similar name, placed first */
  cell (INVx20_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x2) {
          index_1 ("7, 14, 28");
          index_2 ("3.5, 7");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }

  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4", "5, 6");
        }
        rise_transition (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4", "5, 6");
        }
        fall_transition (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }

  /* tables that lean on their template for the index vectors */
  cell (BARE_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }

  /* no timing group at all */
  cell (TIELO_ASAP7_75t_R) {
    pin (L) {
      direction : output;
      function : "0";
    }
  }

  /* cell_fall on another load index than cell_rise */
  cell (TWOSETS_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1.44, 5.76");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }

  /* slew index that falls between its second and third points */
  cell (FALLING_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x2) {
          index_1 ("5, 20, 10");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }

  /* template that puts the load axis first */
  cell (LOADFIRST_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_first_template_2x3) {
          index_1 ("1.44, 2.88");
          index_2 ("5, 10, 20");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}

/* Hand-made test input for tests/test_sta.py: two cells with made-up NLDM tables and output_current vectors (each vector a five-point pulse, flat then falling, that holds C x 1.8 V), no number from a simulation or a kit. */
library ("sta_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VDD, 1.8);
  voltage_map (VSS, 0);
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.05, 0.5");
    index_2 ("0.005, 0.05");
  }
  output_current_template ("ccs_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    variable_3 : "time";
  }
  cell ("case_inv") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.030, 0.150", "0.090, 0.220");
        }
        rise_transition ("delay_2x2") {
          values ("0.040, 0.250", "0.120, 0.300");
        }
        cell_fall ("delay_2x2") {
          values ("0.025, 0.120", "0.080, 0.190");
        }
        fall_transition ("delay_2x2") {
          values ("0.030, 0.200", "0.100, 0.260");
        }
        output_current_rise () {
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.005");
            index_3 ("0.035, 0.050, 0.065, 0.080, 0.095");
            values ("0.24, 0.24, 0.16, 0.08, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.05");
            index_3 ("0.035, 0.110, 0.185, 0.260, 0.335");
            values ("0.48, 0.48, 0.32, 0.16, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.005");
            index_3 ("0.28, 0.31, 0.34, 0.37, 0.40");
            values ("0.12, 0.12, 0.08, 0.04, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.28, 0.37, 0.46, 0.55, 0.64");
            values ("0.4, 0.4, 0.266667, 0.133333, 0");
          }
        }
        output_current_fall () {
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.005");
            index_3 ("0.035, 0.050, 0.065, 0.080, 0.095");
            values ("-0.24, -0.24, -0.16, -0.08, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.05");
            index_3 ("0.035, 0.110, 0.185, 0.260, 0.335");
            values ("-0.48, -0.48, -0.32, -0.16, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.005");
            index_3 ("0.28, 0.31, 0.34, 0.37, 0.40");
            values ("-0.12, -0.12, -0.08, -0.04, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.28, 0.37, 0.46, 0.55, 0.64");
            values ("-0.4, -0.4, -0.266667, -0.133333, 0");
          }
        }
      }
    }
  }
  cell ("case_xnor2") {
    area : 2;
    pin ("A") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("Y") {
      direction : "output";
      function : "(!(A^B))";
      max_capacitance : 0.05;
      /* A rising with B at 1: fast on the output rise, slow on the fall */
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.040, 0.160", "0.100, 0.230");
        }
        rise_transition ("delay_2x2") {
          values ("0.040, 0.250", "0.120, 0.300");
        }
        cell_fall ("delay_2x2") {
          values ("0.060, 0.250", "0.120, 0.330");
        }
        fall_transition ("delay_2x2") {
          values ("0.070, 0.450", "0.180, 0.520");
        }
        output_current_rise () {
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.005");
            index_3 ("0.035, 0.050, 0.065, 0.080, 0.095");
            values ("0.24, 0.24, 0.16, 0.08, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.05");
            index_3 ("0.035, 0.110, 0.185, 0.260, 0.335");
            values ("0.48, 0.48, 0.32, 0.16, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.005");
            index_3 ("0.28, 0.31, 0.34, 0.37, 0.40");
            values ("0.12, 0.12, 0.08, 0.04, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.28, 0.37, 0.46, 0.55, 0.64");
            values ("0.4, 0.4, 0.266667, 0.133333, 0");
          }
        }
        output_current_fall () {
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.005");
            index_3 ("0.035, 0.065, 0.095, 0.125, 0.155");
            values ("-0.12, -0.12, -0.08, -0.04, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.05");
            index_3 ("0.035, 0.185, 0.335, 0.485, 0.635");
            values ("-0.24, -0.24, -0.16, -0.08, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.005");
            index_3 ("0.28, 0.34, 0.40, 0.46, 0.52");
            values ("-0.06, -0.06, -0.04, -0.02, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.28, 0.46, 0.64, 0.82, 1.00");
            values ("-0.2, -0.2, -0.133333, -0.0666667, 0");
          }
        }
      }
      /* A falling with B at 0: slow on the output rise, fast on the fall */
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.070, 0.280", "0.130, 0.360");
        }
        rise_transition ("delay_2x2") {
          values ("0.080, 0.500", "0.200, 0.580");
        }
        cell_fall ("delay_2x2") {
          values ("0.030, 0.130", "0.085, 0.200");
        }
        fall_transition ("delay_2x2") {
          values ("0.030, 0.200", "0.100, 0.260");
        }
        output_current_rise () {
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.005");
            index_3 ("0.035, 0.065, 0.095, 0.125, 0.155");
            values ("0.12, 0.12, 0.08, 0.04, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.05");
            index_3 ("0.035, 0.185, 0.335, 0.485, 0.635");
            values ("0.24, 0.24, 0.16, 0.08, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.005");
            index_3 ("0.28, 0.34, 0.40, 0.46, 0.52");
            values ("0.06, 0.06, 0.04, 0.02, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.28, 0.46, 0.64, 0.82, 1.00");
            values ("0.2, 0.2, 0.133333, 0.0666667, 0");
          }
        }
        output_current_fall () {
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.005");
            index_3 ("0.035, 0.050, 0.065, 0.080, 0.095");
            values ("-0.24, -0.24, -0.16, -0.08, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.03;
            index_1 ("0.05");
            index_2 ("0.05");
            index_3 ("0.035, 0.110, 0.185, 0.260, 0.335");
            values ("-0.48, -0.48, -0.32, -0.16, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.005");
            index_3 ("0.28, 0.31, 0.34, 0.37, 0.40");
            values ("-0.12, -0.12, -0.08, -0.04, 0");
          }
          vector ("ccs_2x2") {
            reference_time : 0.3;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.28, 0.37, 0.46, 0.55, 0.64");
            values ("-0.4, -0.4, -0.266667, -0.133333, 0");
          }
        }
      }
    }
  }
}

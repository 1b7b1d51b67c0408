/* A tiny Liberty file for the unit tests of char/indep: an inverter and a flip-flop, 2x2
   tables, values made up. */
library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell (t_inv) {
    area : 1;
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 200;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.0018, 0.0022);
      fall_capacitance : 0.002;
      fall_capacitance_range (0.0018, 0.0022);
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (T2) {
          index_1 ("0.1, 2.5");
          index_2 ("0.01, 0.3");
          values ( \
            "0.10, 0.90", \
            "0.30, 1.10" \
          );
        }
        rise_transition (T2) {
          index_1 ("0.1, 2.5");
          index_2 ("0.01, 0.3");
          values ( \
            "0.05, 1.50", \
            "0.20, 1.60" \
          );
        }
        cell_fall (T2) {
          index_1 ("0.1, 2.5");
          index_2 ("0.01, 0.3");
          values ( \
            "0.08, 0.70", \
            "0.25, 0.85" \
          );
        }
        fall_transition (T2) {
          index_1 ("0.1, 2.5");
          index_2 ("0.01, 0.3");
          values ( \
            "0.04, 1.10", \
            "0.15, 1.20" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P2) {
          index_1 ("0.1, 2.5");
          index_2 ("0.01, 0.3");
          values ( \
            "0.004, 0.005", \
            "0.006, 0.007" \
          );
        }
        fall_power (P2) {
          index_1 ("0.1, 2.5");
          index_2 ("0.01, 0.3");
          values ( \
            "0.001, 0.002", \
            "0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (t_dff) {
    area : 5;
    cell_leakage_power : 300;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RB";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (C2) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ( \
            "0.050, -0.100", \
            "0.200, 0.060" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}

library (case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
  }
  cell (ub_mutex2_2) {
    pin (G1) {
      direction : output;
      timing () {
        related_pin : "R1";
        when : "!R2";
        cell_rise (delay_slew_load) {
          values ( "0.4, 0.5, 1.3", "0.7, 0.8, 1.6" );
        }
      }
      timing () {
        related_pin : "R1";
        when : "R2";
        cell_fall (delay_slew_load) {
          values ( "0.19, 0.23, 0.45", "0.72, 0.76, 0.98" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "R1";
        cell_rise (delay_slew_load) {
          values ( "0.5, 0.6, 1.2", "0.9, 1.1, 2" );
        }
      }
      timing () {
        related_pin : "R1";
        when : "!R2";
        cell_fall (delay_slew_load) {
          values ( "0.18, 0.22, 0.45", "0.69, 0.73, 0.95" );
        }
      }
    }
    pin (G2) {
      direction : output;
      timing () {
        related_pin : "R1";
        when : "R2";
        cell_rise (delay_slew_load) {
          values ( "0.56, 0.73, 1.85", "1.1, 1.26, 2.38" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "R1";
        cell_fall (delay_slew_load) {
          values ( "0.19, 0.23, 0.46", "0.72, 0.76, 0.99" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "!R1";
        cell_rise (delay_slew_load) {
          values ( "0.42, 0.54, 1.3", "0.74, 0.86, 1.62" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "!R1";
        cell_fall (delay_slew_load) {
          values ( "0.19, 0.22, 0.45", "0.69, 0.73, 0.96" );
        }
      }
    }
  }
}

library (case) {
  delay_model : table_lookup;
  time_unit : "1ps";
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
    index_1 ("18.6, 2507.4");
    index_2 ("0.001, 0.039, 0.3");
  }
  cell (ub_mutex2_1) {
    pin (G1) {
      direction : output;
      timing () {
        related_pin : "R1";
        when : "!R2";
        cell_rise (delay_slew_load) {
          values ( "400, 500, 1300", "700, 800, 1600" );
        }
      }
      timing () {
        related_pin : "R1";
        when : "R2";
        cell_fall (delay_slew_load) {
          values ( "190, 230, 450", "720, 760, 980" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "R1";
        cell_rise (delay_slew_load) {
          values ( "500, 600, 1200", "900, 1100, 2000" );
        }
      }
      timing () {
        related_pin : "R1";
        when : "!R2";
        cell_fall (delay_slew_load) {
          values ( "180, 220, 450", "690, 730, 950" );
        }
      }
    }
    pin (G2) {
      direction : output;
      timing () {
        related_pin : "R1";
        when : "R2";
        cell_rise (delay_slew_load) {
          values ( "560, 730, 1850", "1100, 1260, 2380" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "R1";
        cell_fall (delay_slew_load) {
          values ( "190, 230, 460", "720, 760, 990" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "!R1";
        cell_rise (delay_slew_load) {
          values ( "420, 540, 1300", "740, 860, 1620" );
        }
      }
      timing () {
        related_pin : "R2";
        when : "!R1";
        cell_fall (delay_slew_load) {
          values ( "190, 220, 450", "690, 730, 960" );
        }
      }
    }
  }
}

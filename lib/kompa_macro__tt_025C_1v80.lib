library (kompa_macro__tt_025C_1v80) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1.0 ;
  nom_temperature : 25.0 ;
  nom_voltage : 1.8 ;
  operating_conditions ("tt_025C_1v80") { process : 1.0 ; temperature : 25.0 ; voltage : 1.8 ; }
  default_operating_conditions : "tt_025C_1v80" ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  type (bus16) { base_type : array ; data_type : bit ; bit_width : 16 ; bit_from : 15 ; bit_to : 0 ; downto : true ; }
  cell (kompa_macro) {
    area : 2374.8650 ;
    cell_leakage_power : 0.036625 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : "VPWR" ; }
    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : "VGND" ; }
    bus (A) {
      bus_type : bus16 ;
      direction : input ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    bus (B) {
      bus_type : bus16 ;
      direction : input ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin (CLK) { direction : input ; clock : true ; related_power_pin : "VPWR" ; related_ground_pin : "VGND" ; }
    pin (SLEEP) { direction : input ; related_power_pin : "VPWR" ; related_ground_pin : "VGND" ; }
    pin (MATCH) {
      direction : output ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (scalar) { values ("0.7301") ; }
        cell_fall (scalar) { values ("0.7301") ; }
      }
    }
    pin (PAR) {
      direction : output ;
      function : "(A[0]^A[1]^A[2]^A[3]^A[4]^A[5]^A[6]^A[7]^A[8]^A[9]^A[10]^A[11]^A[12]^A[13]^A[14]^A[15])" ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("1.4653") ; }
        cell_fall (scalar) { values ("1.4653") ; }
      }
    }
  }
}

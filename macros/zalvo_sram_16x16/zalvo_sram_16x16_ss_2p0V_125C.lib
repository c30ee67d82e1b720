/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner ss_2.0V_125C.
   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the
   schematic periphery, clock-to-DOUT by the march on the extracted netlist.
   Input edges 0.2 ns, DOUT load 50.0 fF: scalar tables. */
library (zalvo_sram_16x16_ss_2.0V_125C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1uW" ;
  nom_process : 1 ;
  nom_voltage : 2.0 ;
  nom_temperature : 125 ;
  operating_conditions (ss_2.0V_125C) {
    process : 1 ;
    voltage : 2.0 ;
    temperature : 125 ;
  }
  default_operating_conditions : ss_2.0V_125C ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  default_max_transition : 5 ;
  type (addr_bus) {
    base_type : array ;
    data_type : bit ;
    bit_width : 4 ;
    bit_from : 3 ;
    bit_to : 0 ;
    downto : true ;
  }
  type (data_bus) {
    base_type : array ;
    data_type : bit ;
    bit_width : 16 ;
    bit_from : 15 ;
    bit_to : 0 ;
    downto : true ;
  }
  cell (zalvo_sram_16x16) {
    area : 22863.15 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.015196 ;
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00389 ;
      min_pulse_width_high : 31.6594 ;
      min_pulse_width_low : 32.3264 ;
      min_period : 63.9858 ;
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.00974 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.6719") ; }
        fall_constraint (scalar) { values ("-0.9219") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.9375") ; }
        fall_constraint (scalar) { values ("0.6875") ; }
      }
    }
    pin (WE) {
      direction : input ;
      capacitance : 0.00973 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.6406") ; }
        fall_constraint (scalar) { values ("-0.9062") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.9219") ; }
        fall_constraint (scalar) { values ("0.6562") ; }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.00972 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.6250") ; }
        fall_constraint (scalar) { values ("-0.8750") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.8906") ; }
        fall_constraint (scalar) { values ("0.6406") ; }
      }
    }
    bus (DIN) {
      bus_type : data_bus ;
      direction : input ;
      capacitance : 0.00973 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.5938") ; }
        fall_constraint (scalar) { values ("-0.8438") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.8594") ; }
        fall_constraint (scalar) { values ("0.6094") ; }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (scalar) { values ("18.6150") ; }
        cell_fall (scalar) { values ("19.7326") ; }
        rise_transition (scalar) { values ("0.5064") ; }
        fall_transition (scalar) { values ("0.5064") ; }
      }
    }
  }
}

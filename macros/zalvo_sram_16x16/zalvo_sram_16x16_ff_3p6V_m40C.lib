/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner ff_3.6V_-40C.
   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the
   schematic periphery, clock-to-DOUT by the march on the extracted netlist.
   Input edges 0.2 ns, DOUT load 50.0 fF: scalar tables. */
library (zalvo_sram_16x16_ff_3.6V_-40C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1uW" ;
  nom_process : 1 ;
  nom_voltage : 3.6 ;
  nom_temperature : -40 ;
  operating_conditions (ff_3.6V_-40C) {
    process : 1 ;
    voltage : 3.6 ;
    temperature : -40 ;
  }
  default_operating_conditions : ff_3.6V_-40C ;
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
    cell_leakage_power : 0.002787 ;
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00498 ;
      min_pulse_width_high : 8.3352 ;
      min_pulse_width_low : 8.5787 ;
      min_period : 16.9139 ;
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.01097 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.2188") ; }
        fall_constraint (scalar) { values ("-0.2969") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.3125") ; }
        fall_constraint (scalar) { values ("0.2344") ; }
      }
    }
    pin (WE) {
      direction : input ;
      capacitance : 0.01096 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.2031") ; }
        fall_constraint (scalar) { values ("-0.2812") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.2969") ; }
        fall_constraint (scalar) { values ("0.2188") ; }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.01096 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.1875") ; }
        fall_constraint (scalar) { values ("-0.2812") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.2969") ; }
        fall_constraint (scalar) { values ("0.2031") ; }
      }
    }
    bus (DIN) {
      bus_type : data_bus ;
      direction : input ;
      capacitance : 0.01096 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.1719") ; }
        fall_constraint (scalar) { values ("-0.2656") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.2812") ; }
        fall_constraint (scalar) { values ("0.1875") ; }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (scalar) { values ("4.8972") ; }
        cell_fall (scalar) { values ("5.1614") ; }
        rise_transition (scalar) { values ("0.1889") ; }
        fall_transition (scalar) { values ("0.1889") ; }
      }
    }
  }
}

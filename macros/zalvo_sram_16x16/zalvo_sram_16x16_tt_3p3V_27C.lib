/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner tt_3.3V_27C.
   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the
   schematic periphery, clock-to-DOUT and access energy on the extracted
   netlist. Slews 20-80 %. Internal power: energy per access drawn from VDD,
   DOUT load charge excluded. VDD here is the macro's own 2.0-3.6 V rail. */
library (zalvo_sram_16x16_tt_3.3V_27C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1uW" ;
  nom_process : 1 ;
  nom_voltage : 3.3 ;
  nom_temperature : 27 ;
  voltage_map (VDD, 3.3) ;
  voltage_map (VSS, 0.0) ;
  operating_conditions (tt_3.3V_27C) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 27 ;
  }
  default_operating_conditions : tt_3.3V_27C ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1.0 ;
  default_max_transition : 1.8000 ;
  lu_table_template (zalvo_clk_slew_x_load) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1200, 0.6000, 1.8000") ;
    index_2 ("0.0100, 0.0500, 0.1500") ;
  }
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
    area : 23369.47 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.000363 ;
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00466 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 12.1844 ;
      min_pulse_width_low : 12.4669 ;
      min_period : 24.6513 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("32.8868") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("57.1629") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.01060 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.2969") ; }
        fall_constraint (scalar) { values ("-0.4062") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.4219") ; }
        fall_constraint (scalar) { values ("0.3125") ; }
      }
    }
    pin (WE) {
      direction : input ;
      capacitance : 0.01059 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.2812") ; }
        fall_constraint (scalar) { values ("-0.3906") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.4062") ; }
        fall_constraint (scalar) { values ("0.2969") ; }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.01059 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.2812") ; }
        fall_constraint (scalar) { values ("-0.3906") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.4062") ; }
        fall_constraint (scalar) { values ("0.2969") ; }
      }
    }
    bus (DIN) {
      bus_type : data_bus ;
      direction : input ;
      capacitance : 0.01059 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.2344") ; }
        fall_constraint (scalar) { values ("-0.3594") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.3750") ; }
        fall_constraint (scalar) { values ("0.2500") ; }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      max_capacitance : 0.11180 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (zalvo_clk_slew_x_load) {
          values ("7.0078, 7.1335, 7.3563", \
                 "7.1431, 7.2679, 7.4916", \
                 "7.3436, 7.4618, 7.6891") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("7.4259, 7.5327, 7.7418", \
                 "7.5606, 7.6687, 7.8762", \
                 "7.7815, 7.8866, 8.0917") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.2000, 0.2775, 0.5350", \
                 "0.1969, 0.2740, 0.5349", \
                 "0.2349, 0.2736, 0.5398") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.1824, 0.2344, 0.4598", \
                 "0.1435, 0.2366, 0.4599", \
                 "0.1594, 0.2439, 0.4612") ;
        }
      }
    }
  }
}

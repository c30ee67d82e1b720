/* zalvo_sram_8x8: Zalvo 8T SRAM, 8 words x 8 bits, corner ff_3.6V_-40C.
   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the
   schematic periphery, clock-to-DOUT and access energy on the extracted
   netlist. Slews 20-80 %. Internal power: energy per access drawn from VDD,
   DOUT load charge excluded. VDD here is the macro's own 2.0-3.6 V rail. */
library (zalvo_sram_8x8_ff_3.6V_-40C) {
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
  voltage_map (VDD, 3.6) ;
  voltage_map (VSS, 0.0) ;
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
  slew_derate_from_library : 1.0 ;
  default_max_transition : 1.8000 ;
  lu_table_template (zalvo_clk_slew_x_load) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1200, 0.6000, 1.8000") ;
    index_2 ("0.0100, 0.0500, 0.1500") ;
  }
  lu_table_template (zalvo_data_slew_x_clk_slew) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.1200, 0.6000, 1.8000") ;
    index_2 ("0.1200, 0.6000, 1.8000") ;
  }
  type (addr_bus) {
    base_type : array ;
    data_type : bit ;
    bit_width : 3 ;
    bit_from : 2 ;
    bit_to : 0 ;
    downto : true ;
  }
  type (data_bus) {
    base_type : array ;
    data_type : bit ;
    bit_width : 8 ;
    bit_from : 7 ;
    bit_to : 0 ;
    downto : true ;
  }
  cell (zalvo_sram_8x8) {
    area : 13031.02 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.001994 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7]" ;
      value : 0.001994 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7]" ;
      value : 0.001949 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00994 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 8.7677 ;
      min_pulse_width_low : 8.7992 ;
      min_period : 22.2539 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("39.0935") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("43.2349") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.01098 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2188, -0.3281, -0.4844", \
                 "-0.1406, -0.2656, -0.4062", \
                 "-0.0938, -0.2188, -0.3594") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.3125, -0.4375, -0.6094", \
                 "-0.2188, -0.3438, -0.5000", \
                 "-0.0625, -0.1875, -0.3594") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2344, 0.3438, 0.5000", \
                 "0.1562, 0.2812, 0.4219", \
                 "0.1094, 0.2344, 0.3750") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3281, 0.4531, 0.6250", \
                 "0.2344, 0.3594, 0.5156", \
                 "0.0781, 0.2031, 0.3750") ;
        }
      }
    }
    pin (WE) {
      direction : input ;
      capacitance : 0.01096 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2031, -0.3125, -0.4688", \
                 "-0.0938, -0.2031, -0.3594", \
                 "0.0000, -0.1250, -0.2656") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.3125, -0.4219, -0.5938", \
                 "-0.1719, -0.2969, -0.4688", \
                 "0.0000, -0.1250, -0.2969") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2188, 0.3281, 0.4844", \
                 "0.1094, 0.2188, 0.3750", \
                 "0.0156, 0.1406, 0.2812") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3281, 0.4375, 0.6094", \
                 "0.1875, 0.3125, 0.4844", \
                 "0.0156, 0.1406, 0.3125") ;
        }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.01096 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.1875, -0.3125, -0.4688", \
                 "-0.0781, -0.1875, -0.3438", \
                 "0.0312, -0.0781, -0.2344") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2969, -0.4219, -0.5938", \
                 "-0.1562, -0.2812, -0.4531", \
                 "0.0312, -0.0938, -0.2656") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2031, 0.3281, 0.4844", \
                 "0.0938, 0.2031, 0.3594", \
                 "-0.0156, 0.0938, 0.2500") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3125, 0.4375, 0.6094", \
                 "0.1719, 0.2969, 0.4688", \
                 "-0.0156, 0.1094, 0.2812") ;
        }
      }
    }
    bus (DIN) {
      bus_type : data_bus ;
      direction : input ;
      capacitance : 0.01096 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.1562, -0.2812, -0.4375", \
                 "-0.0156, -0.1250, -0.2812", \
                 "0.1406, 0.0312, -0.1094") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2812, -0.4062, -0.5781", \
                 "-0.1250, -0.2344, -0.4062", \
                 "0.1250, 0.0000, -0.1719") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.1719, 0.2969, 0.4531", \
                 "0.0312, 0.1406, 0.2969", \
                 "-0.1250, -0.0156, 0.1250") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2969, 0.4219, 0.5938", \
                 "0.1406, 0.2500, 0.4219", \
                 "-0.1094, 0.0156, 0.1875") ;
        }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      max_capacitance : 0.15000 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (zalvo_clk_slew_x_load) {
          values ("3.1065, 3.2141, 3.4616", \
                 "3.1874, 3.2995, 3.5409", \
                 "3.2568, 3.3690, 3.6040") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("3.0203, 3.1453, 3.3880", \
                 "3.1110, 3.2362, 3.4791", \
                 "3.1803, 3.2983, 3.5412") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.3304, 0.4088, 0.7290", \
                 "0.3377, 0.4089, 0.7288", \
                 "0.3377, 0.4014, 0.7290") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.3341, 0.4033, 0.6722", \
                 "0.3320, 0.4034, 0.6721", \
                 "0.3269, 0.3921, 0.6613") ;
        }
      }
    }
  }
}

/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner ss_2.0V_125C.
   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the
   schematic periphery, clock-to-DOUT and access energy on the extracted
   netlist. Slews 20-80 %. Internal power: energy per access drawn from VDD,
   DOUT load charge excluded. VDD here is the macro's own 2.0-3.6 V rail. */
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
  voltage_map (VDD, 2.0) ;
  voltage_map (VSS, 0.0) ;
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
    area : 27433.73 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.018019 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.018003 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.018019 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00807 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 33.1799 ;
      min_pulse_width_low : 33.1034 ;
      min_period : 85.2023 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("16.7935") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("18.9741") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.00974 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.7656, -0.9531, -1.4375", \
                 "-0.5625, -0.7500, -1.2188", \
                 "-0.1875, -0.3750, -0.8438") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.0938, -1.2812, -1.7500", \
                 "-0.9062, -1.0938, -1.5781", \
                 "-0.5938, -0.7812, -1.2656") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.7812, 0.9688, 1.4531", \
                 "0.5781, 0.7656, 1.2344", \
                 "0.2031, 0.3906, 0.8594") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.1094, 1.2969, 1.7656", \
                 "0.9219, 1.1094, 1.5938", \
                 "0.6094, 0.7969, 1.2812") ;
        }
      }
    }
    pin (WE) {
      direction : input ;
      capacitance : 0.00973 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.7344, -0.9219, -1.4062", \
                 "-0.5312, -0.7188, -1.1875", \
                 "-0.1094, -0.3125, -0.7656") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.0625, -1.2500, -1.7344", \
                 "-0.8750, -1.0781, -1.5469", \
                 "-0.5000, -0.7031, -1.1719") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.7500, 0.9375, 1.4219", \
                 "0.5469, 0.7344, 1.2031", \
                 "0.1250, 0.3281, 0.7812") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0781, 1.2656, 1.7500", \
                 "0.8906, 1.0938, 1.5625", \
                 "0.5156, 0.7188, 1.1875") ;
        }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.00972 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.7188, -0.9062, -1.3906", \
                 "-0.5156, -0.7031, -1.1719", \
                 "-0.0781, -0.2812, -0.7344") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.0469, -1.2344, -1.7031", \
                 "-0.8594, -1.0469, -1.5312", \
                 "-0.4375, -0.6250, -1.1094") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.7344, 0.9219, 1.4062", \
                 "0.5312, 0.7188, 1.1875", \
                 "0.0938, 0.2969, 0.7500") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0625, 1.2500, 1.7188", \
                 "0.8750, 1.0625, 1.5469", \
                 "0.4531, 0.6406, 1.1250") ;
        }
      }
    }
    bus (DIN) {
      bus_type : data_bus ;
      direction : input ;
      capacitance : 0.00973 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.6719, -0.8594, -1.3438", \
                 "-0.4844, -0.6719, -1.1406", \
                 "0.0156, -0.1875, -0.6406") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.0000, -1.1875, -1.6719", \
                 "-0.8125, -1.0156, -1.4844", \
                 "-0.3125, -0.5156, -0.9844") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6875, 0.8750, 1.3594", \
                 "0.5000, 0.6875, 1.1562", \
                 "0.0000, 0.2031, 0.6562") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0156, 1.2031, 1.6875", \
                 "0.8281, 1.0312, 1.5000", \
                 "0.3281, 0.5312, 1.0000") ;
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
          values ("14.6109, 14.9186, 15.7995", \
                 "14.7982, 15.0956, 15.9765", \
                 "15.1595, 15.4660, 16.3468") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("14.0378, 14.3853, 15.1644", \
                 "14.2165, 14.5466, 15.3327", \
                 "14.5893, 14.9168, 15.7034") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("1.1245, 1.3314, 2.4947", \
                 "1.1132, 1.3332, 2.4977", \
                 "1.1178, 1.3361, 2.4956") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("1.0973, 1.3195, 2.2212", \
                 "1.0925, 1.3125, 2.2253", \
                 "1.0971, 1.3114, 2.2222") ;
        }
      }
    }
  }
}

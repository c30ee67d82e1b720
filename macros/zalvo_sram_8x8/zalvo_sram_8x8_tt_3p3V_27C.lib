/* zalvo_sram_8x8: Zalvo 8T SRAM, 8 words x 8 bits, corner tt_3.3V_27C.
   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the
   schematic periphery, clock-to-DOUT and access energy on the extracted
   netlist. Slews 20-80 %. Internal power: energy per access drawn from VDD,
   DOUT load charge excluded. VDD here is the macro's own 2.0-3.6 V rail. */
library (zalvo_sram_8x8_tt_3.3V_27C) {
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
    cell_leakage_power : 0.000242 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7]" ;
      value : 0.000242 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7]" ;
      value : 0.000240 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00932 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 12.8126 ;
      min_pulse_width_low : 12.7637 ;
      min_period : 32.4653 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("31.2035") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("34.1065") ; }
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
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2969, -0.4375, -0.6562", \
                 "-0.1875, -0.3281, -0.5312", \
                 "-0.1094, -0.2500, -0.4531") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4375, -0.5781, -0.8125", \
                 "-0.3281, -0.4688, -0.7031", \
                 "-0.1719, -0.3125, -0.5625") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3125, 0.4531, 0.6719", \
                 "0.2031, 0.3438, 0.5469", \
                 "0.1250, 0.2656, 0.4688") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4531, 0.5938, 0.8281", \
                 "0.3438, 0.4844, 0.7188", \
                 "0.1875, 0.3281, 0.5781") ;
        }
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
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2812, -0.4062, -0.6406", \
                 "-0.1406, -0.2812, -0.4844", \
                 "0.0000, -0.1406, -0.3594") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4219, -0.5625, -0.7969", \
                 "-0.2812, -0.4375, -0.6719", \
                 "-0.0938, -0.2344, -0.4844") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2969, 0.4219, 0.6562", \
                 "0.1562, 0.2969, 0.5000", \
                 "0.0156, 0.1562, 0.3750") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4375, 0.5781, 0.8125", \
                 "0.2969, 0.4531, 0.6875", \
                 "0.1094, 0.2500, 0.5000") ;
        }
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
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2656, -0.4062, -0.6250", \
                 "-0.1094, -0.2656, -0.4688", \
                 "0.0469, -0.0938, -0.3125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4062, -0.5625, -0.7969", \
                 "-0.2656, -0.4062, -0.6562", \
                 "-0.0469, -0.1875, -0.4375") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2812, 0.4219, 0.6406", \
                 "0.1250, 0.2812, 0.4844", \
                 "-0.0312, 0.1094, 0.3281") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4219, 0.5781, 0.8125", \
                 "0.2812, 0.4219, 0.6719", \
                 "0.0625, 0.2031, 0.4531") ;
        }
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
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2188, -0.3750, -0.5938", \
                 "-0.0625, -0.2031, -0.4219", \
                 "0.1719, 0.0312, -0.1875") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.3906, -0.5312, -0.7656", \
                 "-0.2188, -0.3594, -0.6094", \
                 "0.0469, -0.0938, -0.3438") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2344, 0.3906, 0.6094", \
                 "0.0781, 0.2188, 0.4375", \
                 "-0.1562, -0.0156, 0.2031") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4062, 0.5469, 0.7812", \
                 "0.2344, 0.3750, 0.6250", \
                 "-0.0312, 0.1094, 0.3594") ;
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
          values ("4.5534, 4.7102, 5.0643", \
                 "4.6762, 4.8238, 5.1748", \
                 "4.7751, 4.9320, 5.2859") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("4.4222, 4.5815, 4.9225", \
                 "4.4858, 4.6636, 5.0122", \
                 "4.6396, 4.7986, 5.1414") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4833, 0.5762, 1.0661", \
                 "0.4778, 0.5892, 1.0651", \
                 "0.4832, 0.5775, 1.0659") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4538, 0.5511, 0.9427", \
                 "0.4690, 0.5697, 0.9507", \
                 "0.4533, 0.5522, 0.9428") ;
        }
      }
    }
  }
}

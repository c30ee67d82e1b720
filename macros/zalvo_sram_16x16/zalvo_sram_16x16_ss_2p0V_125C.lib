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
    area : 25401.60 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.017293 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.016121 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.017293 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00389 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 31.6594 ;
      min_pulse_width_low : 32.3264 ;
      min_period : 81.9058 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("14.8101") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("18.1179") ; }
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
          values ("-0.6719, -0.8750, -1.3125", \
                 "-0.4688, -0.6562, -1.1094", \
                 "-0.0938, -0.2812, -0.7188") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.9219, -1.1250, -1.5781", \
                 "-0.7500, -0.9375, -1.3906", \
                 "-0.4375, -0.6250, -1.0781") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.9375, 1.1406, 1.5938", \
                 "0.7656, 0.9531, 1.4062", \
                 "0.4531, 0.6406, 1.0938") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6875, 0.8906, 1.3281", \
                 "0.4844, 0.6719, 1.1250", \
                 "0.1094, 0.2969, 0.7344") ;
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
          values ("-0.6406, -0.8281, -1.2812", \
                 "-0.4375, -0.6250, -1.0781", \
                 "-0.0156, -0.2188, -0.6562") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.9062, -1.0938, -1.5469", \
                 "-0.7188, -0.9062, -1.3750", \
                 "-0.3594, -0.5469, -1.0000") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.9219, 1.1094, 1.5625", \
                 "0.7344, 0.9219, 1.3906", \
                 "0.3750, 0.5625, 1.0156") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6562, 0.8438, 1.2969", \
                 "0.4531, 0.6406, 1.0938", \
                 "0.0312, 0.2344, 0.6719") ;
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
          values ("-0.6250, -0.8125, -1.2656", \
                 "-0.4219, -0.6094, -1.0625", \
                 "0.0156, -0.1719, -0.6250") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.8750, -1.0781, -1.5312", \
                 "-0.7031, -0.8906, -1.3438", \
                 "-0.2812, -0.4688, -0.9219") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8906, 1.0938, 1.5469", \
                 "0.7188, 0.9062, 1.3594", \
                 "0.2969, 0.4844, 0.9375") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6406, 0.8281, 1.2812", \
                 "0.4375, 0.6250, 1.0781", \
                 "0.0000, 0.1875, 0.6406") ;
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
          values ("-0.5938, -0.7812, -1.2344", \
                 "-0.3906, -0.5781, -1.0156", \
                 "0.1094, -0.0781, -0.5312") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.8438, -1.0312, -1.4844", \
                 "-0.6562, -0.8438, -1.2969", \
                 "-0.1562, -0.3438, -0.7969") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8594, 1.0469, 1.5000", \
                 "0.6719, 0.8594, 1.3125", \
                 "0.1719, 0.3594, 0.8125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6094, 0.7969, 1.2500", \
                 "0.4062, 0.5938, 1.0312", \
                 "-0.0938, 0.0938, 0.5469") ;
        }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      max_capacitance : 0.13700 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (zalvo_clk_slew_x_load) {
          values ("17.6519, 18.0591, 19.1341", \
                 "17.8521, 18.2481, 19.3201", \
                 "18.3168, 18.7245, 19.7995") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("18.5996, 19.1105, 20.1326", \
                 "18.7837, 19.2965, 20.3186", \
                 "19.2644, 19.7758, 20.7978") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4807, 1.0163, 2.5130", \
                 "0.4645, 1.0061, 2.5145", \
                 "0.4818, 1.0175, 2.5127") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4791, 0.9315, 2.1503", \
                 "0.4755, 0.9276, 2.1525", \
                 "0.4800, 0.9319, 2.1501") ;
        }
      }
    }
  }
}

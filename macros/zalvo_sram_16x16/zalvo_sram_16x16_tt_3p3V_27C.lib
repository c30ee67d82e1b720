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
    cell_leakage_power : 0.000458 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.000458 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.000455 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00932 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 12.8125 ;
      min_pulse_width_low : 12.7637 ;
      min_period : 32.5672 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("50.7655") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("61.8272") ; }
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
          values ("-0.3438, -0.4844, -0.7188", \
                 "-0.2188, -0.3594, -0.5781", \
                 "-0.1250, -0.2812, -0.4844") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4688, -0.6094, -0.8594", \
                 "-0.3594, -0.5000, -0.7500", \
                 "-0.2188, -0.3594, -0.6094") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3594, 0.5000, 0.7344", \
                 "0.2344, 0.3750, 0.5938", \
                 "0.1406, 0.2969, 0.5000") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4844, 0.6250, 0.8750", \
                 "0.3750, 0.5156, 0.7656", \
                 "0.2344, 0.3750, 0.6250") ;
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
          values ("-0.3281, -0.4688, -0.7031", \
                 "-0.1719, -0.3125, -0.5312", \
                 "-0.0312, -0.1719, -0.3906") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4688, -0.6094, -0.8438", \
                 "-0.3281, -0.4688, -0.7188", \
                 "-0.1406, -0.2812, -0.5312") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3438, 0.4844, 0.7188", \
                 "0.1875, 0.3281, 0.5469", \
                 "0.0469, 0.1875, 0.4062") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4844, 0.6250, 0.8594", \
                 "0.3438, 0.4844, 0.7344", \
                 "0.1562, 0.2969, 0.5469") ;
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
          values ("-0.3125, -0.4531, -0.6875", \
                 "-0.1562, -0.2969, -0.5156", \
                 "0.0156, -0.1250, -0.3438") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4531, -0.5938, -0.8438", \
                 "-0.3125, -0.4531, -0.6875", \
                 "-0.0938, -0.2344, -0.4844") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3281, 0.4688, 0.7031", \
                 "0.1719, 0.3125, 0.5312", \
                 "0.0000, 0.1406, 0.3594") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4688, 0.6094, 0.8594", \
                 "0.3281, 0.4688, 0.7031", \
                 "0.1094, 0.2500, 0.5000") ;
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
          values ("-0.2812, -0.4219, -0.6562", \
                 "-0.1094, -0.2500, -0.4844", \
                 "0.1406, 0.0000, -0.2188") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4375, -0.5781, -0.8125", \
                 "-0.2656, -0.4062, -0.6562", \
                 "0.0000, -0.1406, -0.3906") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2969, 0.4375, 0.6719", \
                 "0.1250, 0.2656, 0.5000", \
                 "-0.1250, 0.0156, 0.2344") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4531, 0.5938, 0.8281", \
                 "0.2812, 0.4219, 0.6719", \
                 "0.0156, 0.1562, 0.4062") ;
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
          values ("5.3274, 5.4813, 5.8341", \
                 "5.4402, 5.5942, 5.9471", \
                 "5.5613, 5.7193, 6.0737") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("5.1161, 5.2970, 5.6428", \
                 "5.2311, 5.4116, 5.7571", \
                 "5.3783, 5.5607, 5.9080") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4800, 0.5747, 1.0575", \
                 "0.4790, 0.5742, 1.0566", \
                 "0.4842, 0.5733, 1.0639") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4545, 0.5498, 0.9436", \
                 "0.4543, 0.5493, 0.9428", \
                 "0.4569, 0.5558, 0.9449") ;
        }
      }
    }
  }
}

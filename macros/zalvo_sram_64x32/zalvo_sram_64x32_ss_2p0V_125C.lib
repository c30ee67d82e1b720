/* zalvo_sram_64x32: Zalvo 8T SRAM, 64 words x 32 bits, corner ss_2.0V_125C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   the input latches' instants on the schematic periphery, not judged on the bank. Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (C only) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_64x32_ss_2.0V_125C) {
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
    bit_width : 6 ;
    bit_from : 5 ;
    bit_to : 0 ;
    downto : true ;
  }
  type (data_bus) {
    base_type : array ;
    data_type : bit ;
    bit_width : 32 ;
    bit_from : 31 ;
    bit_to : 0 ;
    downto : true ;
  }
  cell (zalvo_sram_64x32) {
    area : 113100.62 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.061134 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15] & DOUT[16] & DOUT[17] & DOUT[18] & DOUT[19] & DOUT[20] & DOUT[21] & DOUT[22] & DOUT[23] & DOUT[24] & DOUT[25] & DOUT[26] & DOUT[27] & DOUT[28] & DOUT[29] & DOUT[30] & DOUT[31]" ;
      value : 0.061101 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15] & !DOUT[16] & !DOUT[17] & !DOUT[18] & !DOUT[19] & !DOUT[20] & !DOUT[21] & !DOUT[22] & !DOUT[23] & !DOUT[24] & !DOUT[25] & !DOUT[26] & !DOUT[27] & !DOUT[28] & !DOUT[29] & !DOUT[30] & !DOUT[31]" ;
      value : 0.061134 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00807 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 33.1796 ;
      min_pulse_width_low : 33.1034 ;
      min_period : 83.3630 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("36.1114") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("48.6558") ; }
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
          values ("-0.9688, -1.1562, -1.6406", \
                 "-0.7500, -0.9375, -1.4219", \
                 "-0.3125, -0.5156, -0.9688") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.2500, -1.4375, -1.9062", \
                 "-1.0469, -1.2500, -1.7188", \
                 "-0.7031, -0.9062, -1.3750") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.9844, 1.1719, 1.6562", \
                 "0.7656, 0.9531, 1.4375", \
                 "0.3281, 0.5312, 0.9844") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.2656, 1.4531, 1.9219", \
                 "1.0625, 1.2656, 1.7344", \
                 "0.7188, 0.9219, 1.3906") ;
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
          values ("-0.9375, -1.1250, -1.6094", \
                 "-0.7188, -0.9062, -1.3906", \
                 "-0.2656, -0.4531, -0.9219") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.2188, -1.4062, -1.8906", \
                 "-1.0312, -1.2188, -1.7031", \
                 "-0.6562, -0.8438, -1.3125") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.9531, 1.1406, 1.6250", \
                 "0.7344, 0.9219, 1.4062", \
                 "0.2812, 0.4688, 0.9375") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.2344, 1.4219, 1.9062", \
                 "1.0469, 1.2344, 1.7188", \
                 "0.6719, 0.8594, 1.3281") ;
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
          values ("-0.8750, -1.0625, -1.5469", \
                 "-0.6562, -0.8594, -1.3281", \
                 "-0.1562, -0.3438, -0.8125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.1406, -1.3281, -1.7969", \
                 "-0.9531, -1.1406, -1.6094", \
                 "-0.4375, -0.6250, -1.0938") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8906, 1.0781, 1.5625", \
                 "0.6719, 0.8750, 1.3438", \
                 "0.1719, 0.3594, 0.8281") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.1562, 1.3438, 1.8125", \
                 "0.9688, 1.1562, 1.6250", \
                 "0.4531, 0.6406, 1.1094") ;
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
          values ("-0.8750, -1.0781, -1.5469", \
                 "-0.6562, -0.8594, -1.3281", \
                 "-0.1562, -0.3594, -0.8125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-1.1719, -1.3594, -1.8281", \
                 "-0.9844, -1.1719, -1.6406", \
                 "-0.5156, -0.7031, -1.1719") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8906, 1.0938, 1.5625", \
                 "0.6719, 0.8750, 1.3438", \
                 "0.1719, 0.3750, 0.8281") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.1875, 1.3750, 1.8438", \
                 "1.0000, 1.1875, 1.6562", \
                 "0.5312, 0.7188, 1.1875") ;
        }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      max_capacitance : 0.01000 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (zalvo_clk_slew_x_load) {
          values ("23.1077, 23.4114, 24.2928", \
                 "23.2790, 23.5825, 24.4652", \
                 "23.6462, 23.9457, 24.8280") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("22.4184, 22.7666, 23.5443", \
                 "22.5989, 22.9253, 23.7091", \
                 "22.9531, 23.2897, 24.0756") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("1.1098, 1.3346, 2.4952", \
                 "1.1257, 1.3302, 2.4978", \
                 "1.1232, 1.3278, 2.4970") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("1.0842, 1.3186, 2.2214", \
                 "1.0966, 1.3083, 2.2241", \
                 "1.0969, 1.3140, 2.2181") ;
        }
      }
    }
  }
}

/* zalvo_sram_64x32: Zalvo 8T SRAM, 64 words x 32 bits, corner ff_3.6V_125C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   the input latches' instants on the schematic periphery, not judged on the bank. Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (C only) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_64x32_ff_3.6V_125C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1uW" ;
  nom_process : 1 ;
  nom_voltage : 3.6 ;
  nom_temperature : 125 ;
  voltage_map (VDD, 3.6) ;
  voltage_map (VSS, 0.0) ;
  operating_conditions (ff_3.6V_125C) {
    process : 1 ;
    voltage : 3.6 ;
    temperature : 125 ;
  }
  default_operating_conditions : ff_3.6V_125C ;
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
    cell_leakage_power : 0.795679 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15] & DOUT[16] & DOUT[17] & DOUT[18] & DOUT[19] & DOUT[20] & DOUT[21] & DOUT[22] & DOUT[23] & DOUT[24] & DOUT[25] & DOUT[26] & DOUT[27] & DOUT[28] & DOUT[29] & DOUT[30] & DOUT[31]" ;
      value : 0.783745 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15] & !DOUT[16] & !DOUT[17] & !DOUT[18] & !DOUT[19] & !DOUT[20] & !DOUT[21] & !DOUT[22] & !DOUT[23] & !DOUT[24] & !DOUT[25] & !DOUT[26] & !DOUT[27] & !DOUT[28] & !DOUT[29] & !DOUT[30] & !DOUT[31]" ;
      value : 0.795679 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00983 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 15.0712 ;
      min_pulse_width_low : 14.9502 ;
      min_period : 37.4454 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("137.3540") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("191.4703") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.01117 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4844, -0.6250, -0.8906", \
                 "-0.3125, -0.4531, -0.7188", \
                 "-0.1562, -0.2969, -0.5625") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.6094, -0.7500, -1.0156", \
                 "-0.4844, -0.6250, -0.9062", \
                 "-0.3906, -0.5312, -0.7969") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5000, 0.6406, 0.9062", \
                 "0.3281, 0.4688, 0.7344", \
                 "0.1719, 0.3125, 0.5781") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6250, 0.7656, 1.0312", \
                 "0.5000, 0.6406, 0.9219", \
                 "0.4062, 0.5469, 0.8125") ;
        }
      }
    }
    pin (WE) {
      direction : input ;
      capacitance : 0.01115 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4688, -0.6094, -0.8750", \
                 "-0.2969, -0.4375, -0.7031", \
                 "-0.0625, -0.2031, -0.4688") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5938, -0.7344, -1.0156", \
                 "-0.4688, -0.6094, -0.8750", \
                 "-0.3125, -0.4531, -0.7188") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4844, 0.6250, 0.8906", \
                 "0.3125, 0.4531, 0.7188", \
                 "0.0781, 0.2188, 0.4844") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.6094, 0.7500, 1.0312", \
                 "0.4844, 0.6250, 0.8906", \
                 "0.3281, 0.4688, 0.7344") ;
        }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.01113 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4219, -0.5625, -0.8438", \
                 "-0.2500, -0.3906, -0.6562", \
                 "0.0938, -0.0469, -0.3125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5625, -0.7031, -0.9688", \
                 "-0.4062, -0.5469, -0.8125", \
                 "-0.1562, -0.2969, -0.5781") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4375, 0.5781, 0.8594", \
                 "0.2656, 0.4062, 0.6719", \
                 "-0.0781, 0.0625, 0.3281") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5781, 0.7188, 0.9844", \
                 "0.4219, 0.5625, 0.8281", \
                 "0.1719, 0.3125, 0.5938") ;
        }
      }
    }
    bus (DIN) {
      bus_type : data_bus ;
      direction : input ;
      capacitance : 0.01114 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4219, -0.5625, -0.8438", \
                 "-0.2500, -0.3906, -0.6562", \
                 "0.0781, -0.0625, -0.3281") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5625, -0.7188, -0.9844", \
                 "-0.4219, -0.5625, -0.8281", \
                 "-0.1875, -0.3281, -0.5938") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4375, 0.5781, 0.8594", \
                 "0.2656, 0.4062, 0.6719", \
                 "-0.0625, 0.0781, 0.3438") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5781, 0.7344, 1.0000", \
                 "0.4375, 0.5781, 0.8438", \
                 "0.2031, 0.3438, 0.6094") ;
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
          values ("8.4689, 8.6313, 8.9677", \
                 "8.5814, 8.7443, 9.0807", \
                 "8.7152, 8.8839, 9.2293") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("8.2829, 8.4564, 8.8075", \
                 "8.3917, 8.5651, 8.9168", \
                 "8.5241, 8.7020, 9.0592") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.5035, 0.6009, 1.0509", \
                 "0.5039, 0.6027, 1.0510", \
                 "0.4961, 0.5887, 1.0451") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.5221, 0.6233, 1.0486", \
                 "0.5224, 0.6229, 1.0508", \
                 "0.5178, 0.6104, 1.0440") ;
        }
      }
    }
  }
}

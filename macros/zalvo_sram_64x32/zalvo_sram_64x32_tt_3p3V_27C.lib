/* zalvo_sram_64x32: Zalvo 8T SRAM, 64 words x 32 bits, corner tt_3.3V_27C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   the input latches' instants on the schematic periphery, not judged on the bank. Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (C only) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_64x32_tt_3.3V_27C) {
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
    cell_leakage_power : 0.001556 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15] & DOUT[16] & DOUT[17] & DOUT[18] & DOUT[19] & DOUT[20] & DOUT[21] & DOUT[22] & DOUT[23] & DOUT[24] & DOUT[25] & DOUT[26] & DOUT[27] & DOUT[28] & DOUT[29] & DOUT[30] & DOUT[31]" ;
      value : 0.001556 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15] & !DOUT[16] & !DOUT[17] & !DOUT[18] & !DOUT[19] & !DOUT[20] & !DOUT[21] & !DOUT[22] & !DOUT[23] & !DOUT[24] & !DOUT[25] & !DOUT[26] & !DOUT[27] & !DOUT[28] & !DOUT[29] & !DOUT[30] & !DOUT[31]" ;
      value : 0.001554 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00932 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 12.8124 ;
      min_pulse_width_low : 12.7637 ;
      min_period : 31.9541 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("107.4790") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("148.7564") ; }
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
          values ("-0.4375, -0.5781, -0.8125", \
                 "-0.2812, -0.4219, -0.6406", \
                 "-0.1719, -0.3125, -0.5312") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5469, -0.6875, -0.9375", \
                 "-0.4219, -0.5625, -0.8125", \
                 "-0.2812, -0.4375, -0.6719") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4531, 0.5938, 0.8281", \
                 "0.2969, 0.4375, 0.6562", \
                 "0.1875, 0.3281, 0.5469") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5625, 0.7031, 0.9531", \
                 "0.4375, 0.5781, 0.8281", \
                 "0.2969, 0.4531, 0.6875") ;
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
          values ("-0.4219, -0.5625, -0.7969", \
                 "-0.2500, -0.3906, -0.6094", \
                 "-0.0781, -0.2188, -0.4375") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5312, -0.6875, -0.9219", \
                 "-0.4062, -0.5469, -0.7812", \
                 "-0.2188, -0.3594, -0.5938") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4375, 0.5781, 0.8125", \
                 "0.2656, 0.4062, 0.6250", \
                 "0.0938, 0.2344, 0.4531") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5469, 0.7031, 0.9375", \
                 "0.4219, 0.5625, 0.7969", \
                 "0.2344, 0.3750, 0.6094") ;
        }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.01058 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.3750, -0.5156, -0.7656", \
                 "-0.2031, -0.3438, -0.5781", \
                 "0.0781, -0.0625, -0.2969") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5000, -0.6562, -0.8906", \
                 "-0.3438, -0.4844, -0.7188", \
                 "-0.0625, -0.2031, -0.4531") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3906, 0.5312, 0.7812", \
                 "0.2188, 0.3594, 0.5938", \
                 "-0.0625, 0.0781, 0.3125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5156, 0.6719, 0.9062", \
                 "0.3594, 0.5000, 0.7344", \
                 "0.0781, 0.2188, 0.4688") ;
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
          values ("-0.3750, -0.5156, -0.7656", \
                 "-0.2031, -0.3438, -0.5781", \
                 "0.0781, -0.0625, -0.2969") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.5156, -0.6562, -0.8906", \
                 "-0.3594, -0.5000, -0.7344", \
                 "-0.0938, -0.2344, -0.4844") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3906, 0.5312, 0.7812", \
                 "0.2188, 0.3594, 0.5938", \
                 "-0.0625, 0.0781, 0.3125") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5312, 0.6719, 0.9062", \
                 "0.3750, 0.5156, 0.7500", \
                 "0.1094, 0.2500, 0.5000") ;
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
          values ("8.1201, 8.2803, 8.6356", \
                 "8.2467, 8.3993, 8.7559", \
                 "8.3338, 8.4949, 8.8497") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("7.8933, 8.0717, 8.4163", \
                 "8.0504, 8.2110, 8.5533", \
                 "8.1266, 8.3087, 8.6562") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4901, 0.5840, 1.0657", \
                 "0.4705, 0.5830, 1.0610", \
                 "0.4723, 0.5673, 1.0638") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4710, 0.5695, 0.9551", \
                 "0.4577, 0.5562, 0.9455", \
                 "0.4560, 0.5549, 0.9441") ;
        }
      }
    }
  }
}

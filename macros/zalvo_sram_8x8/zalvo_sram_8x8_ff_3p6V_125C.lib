/* zalvo_sram_8x8: Zalvo 8T SRAM, 8 words x 8 bits, corner ff_3.6V_125C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank;
   ADDR with one bit alone NOT judged at every slew
   (zalvo spec --unmet). Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_8x8_ff_3.6V_125C) {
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
    cell_leakage_power : 0.129970 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7]" ;
      value : 0.126985 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7]" ;
      value : 0.129970 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00983 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 15.0715 ;
      min_pulse_width_low : 14.9502 ;
      min_period : 37.4227 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("41.2232") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("46.5754") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
    }
    pin (CE) {
      direction : input ;
      capacitance : 0.01116 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.3538, -0.4744, -0.7244", \
                 "-0.2088, -0.3494, -0.5994", \
                 "-0.0838, -0.1601, -0.4044") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0800, 0.0394, -0.1463", \
                 "0.2094, 0.1488, -0.0169", \
                 "0.4188, 0.3181, 0.1725") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3681, 0.5287, 0.7787", \
                 "0.2631, 0.4037, 0.6537", \
                 "0.1381, 0.2944, 0.5287") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4944, 0.6550, 0.9206", \
                 "0.4050, 0.5456, 0.8113", \
                 "0.2956, 0.4363, 0.7019") ;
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
          values ("-0.0881, -0.1287, -0.3187", \
                 "0.0881, -0.0525, -0.2025", \
                 "0.2600, 0.1994, 0.0050") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0356, -0.0050, -0.1907", \
                 "0.1806, 0.1200, -0.0557", \
                 "0.4325, 0.3062, 0.1806") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3525, 0.5131, 0.7631", \
                 "0.2163, 0.3569, 0.6069", \
                 "0.0444, 0.1850, 0.4194") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4888, 0.6494, 0.9150", \
                 "0.3838, 0.5244, 0.7900", \
                 "0.2119, 0.3682, 0.6338") ;
        }
      }
    }
    bus (ADDR) {
      bus_type : addr_bus ;
      direction : input ;
      capacitance : 0.01114 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2925, -0.4331, -0.6831", \
                 "-0.1363, -0.2769, -0.5269", \
                 "0.1625, 0.0063, -0.2281") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2788, -0.5594, -0.7307", \
                 "-0.2782, -0.3644, -0.6001", \
                 "-0.0363, -0.1769, -0.4082") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3569, 0.4975, 0.7475", \
                 "0.2006, 0.3413, 0.5913", \
                 "0.0619, 0.2181, 0.4525") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4731, 0.6337, 0.9150", \
                 "0.3525, 0.5087, 0.7744", \
                 "0.1806, 0.3212, 0.6025") ;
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
          values ("-0.2256, -0.3462, -0.6119", \
                 "-0.0494, -0.1900, -0.4400", \
                 "0.2475, 0.0913, -0.1431") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4231, -0.5437, -0.8094", \
                 "-0.2312, -0.3875, -0.6531", \
                 "0.0032, -0.1531, -0.4187") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2500, 0.4106, 0.6763", \
                 "0.1138, 0.2544, 0.5044", \
                 "-0.1031, 0.0531, 0.2875") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4375, 0.5981, 0.8638", \
                 "0.2856, 0.4419, 0.7075", \
                 "0.0513, 0.2075, 0.4731") ;
        }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      max_capacitance : 0.08830 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (zalvo_clk_slew_x_load) {
          values ("5.1484, 5.3172, 5.6833", \
                 "5.2820, 5.4470, 5.8045", \
                 "5.4303, 5.5987, 5.9612") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("5.0521, 5.2127, 5.5774", \
                 "5.1616, 5.3253, 5.6933", \
                 "5.3088, 5.4716, 5.8414") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4712, 0.5944, 1.0779", \
                 "0.4700, 0.5818, 1.0807", \
                 "0.4693, 0.5929, 1.0793") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4702, 0.5964, 1.0657", \
                 "0.4688, 0.5907, 1.0606", \
                 "0.4651, 0.5938, 1.0657") ;
        }
      }
    }
  }
}

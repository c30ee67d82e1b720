/* zalvo_sram_8x8: Zalvo 8T SRAM, 8 words x 8 bits, corner ff_3.6V_-40C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank. Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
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
      min_period : 21.9279 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("40.0090") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("45.7751") ; }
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
          values ("-0.2344, -0.3238, -0.4800", \
                 "-0.1363, -0.2613, -0.4019", \
                 "-0.0894, -0.2144, -0.3550") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0719, 0.0469, -0.0250", \
                 "0.2657, 0.1407, 0.0944", \
                 "0.4319, 0.3569, 0.3150") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2488, 0.3782, 0.5344", \
                 "0.1907, 0.3157, 0.4563", \
                 "0.1438, 0.2688, 0.4094") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3325, 0.4775, 0.6494", \
                 "0.2588, 0.3838, 0.5400", \
                 "0.1025, 0.2275, 0.3994") ;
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
          values ("-0.0386, -0.0480, -0.1542", \
                 "0.0908, 0.0614, -0.0649", \
                 "0.1845, 0.1395, 0.0389") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0519, 0.0425, -0.0693", \
                 "0.2125, 0.1675, 0.0757", \
                 "0.4644, 0.3594, 0.3275") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2431, 0.3725, 0.5287", \
                 "0.1537, 0.2631, 0.4194", \
                 "0.0600, 0.1850, 0.3256") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3225, 0.4519, 0.6238", \
                 "0.2019, 0.3269, 0.4988", \
                 "0.0300, 0.1550, 0.3269") ;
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
          values ("-0.1831, -0.2881, -0.3644", \
                 "0.0263, -0.1031, -0.2394", \
                 "0.1357, 0.0263, -0.1300") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.1325, -0.1575, -0.2094", \
                 "0.0281, -0.0169, -0.0687", \
                 "0.2956, 0.2506, 0.1688") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2275, 0.3725, 0.5288", \
                 "0.1381, 0.2475, 0.4038", \
                 "0.0288, 0.2181, 0.3744") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3169, 0.4619, 0.6338", \
                 "0.1963, 0.3213, 0.4931", \
                 "0.0088, 0.1338, 0.3056") ;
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
          values ("-0.1519, -0.2569, -0.4132", \
                 "0.0087, -0.1007, -0.2569", \
                 "0.1650, 0.0556, -0.0850") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2769, -0.3819, -0.5538", \
                 "-0.1006, -0.2100, -0.3819", \
                 "0.1494, 0.0244, -0.1475") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.1662, 0.3112, 0.4675", \
                 "0.0456, 0.1550, 0.3112", \
                 "-0.1107, -0.0013, 0.2193") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2812, 0.4262, 0.5981", \
                 "0.1449, 0.2543, 0.4262", \
                 "-0.1050, 0.0200, 0.1918") ;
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
          values ("3.3433, 3.4557, 3.7001", \
                 "3.4183, 3.5297, 3.7818", \
                 "3.4655, 3.5761, 3.8306") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("3.2501, 3.3568, 3.6059", \
                 "3.3355, 3.4520, 3.7008", \
                 "3.3959, 3.5148, 3.7660") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.3260, 0.4102, 0.7559", \
                 "0.3173, 0.4116, 0.7552", \
                 "0.3174, 0.4109, 0.7565") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.3122, 0.3903, 0.6858", \
                 "0.3118, 0.3899, 0.6873", \
                 "0.3082, 0.3889, 0.6875") ;
        }
      }
    }
  }
}

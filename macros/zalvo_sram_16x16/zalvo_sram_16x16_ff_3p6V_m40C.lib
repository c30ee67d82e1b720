/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner ff_3.6V_-40C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank;
   ADDR with one bit alone NOT judged at every slew
   (zalvo spec --unmet). Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_16x16_ff_3.6V_-40C) {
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
    cell_leakage_power : 0.003665 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.003665 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.003575 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00996 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 8.7676 ;
      min_pulse_width_low : 8.7992 ;
      min_period : 21.9328 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("66.5730") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("79.9423") ; }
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
          values ("-0.2756, -0.3806, -0.5369", \
                 "-0.1775, -0.2869, -0.4431", \
                 "-0.1150, -0.2400, -0.3806") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0606, 0.0356, -0.0563", \
                 "0.2543, 0.1450, 0.0831", \
                 "0.4106, 0.3356, 0.2937") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2900, 0.4350, 0.5913", \
                 "0.2319, 0.3413, 0.4975", \
                 "0.1694, 0.2944, 0.4350") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3538, 0.4988, 0.6707", \
                 "0.2801, 0.3894, 0.5613", \
                 "0.1238, 0.2488, 0.4207") ;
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
          values ("-0.0500, -0.0750, -0.1713", \
                 "0.0950, -0.0300, -0.0662", \
                 "0.1888, 0.0638, 0.0231") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0367, 0.0117, -0.0802", \
                 "0.2617, 0.1367, 0.0648", \
                 "0.4336, 0.3486, 0.3067") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2744, 0.4194, 0.5756", \
                 "0.1694, 0.2944, 0.4506", \
                 "0.0756, 0.2006, 0.3413") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3481, 0.4931, 0.6650", \
                 "0.2431, 0.3681, 0.5400", \
                 "0.0712, 0.1962, 0.3681") ;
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
          values ("-0.1900, -0.3194, -0.4112", \
                 "-0.0694, -0.1787, -0.3350", \
                 "0.0556, -0.0694, -0.2256") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.0836, -0.1986, -0.2905", \
                 "-0.0130, -0.0580, -0.1498", \
                 "0.2945, 0.2295, 0.1777") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2644, 0.3838, 0.5556", \
                 "0.1338, 0.2432, 0.3994", \
                 "0.0088, 0.1338, 0.2900") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3481, 0.4831, 0.6550", \
                 "0.2175, 0.3425, 0.5144", \
                 "0.0300, 0.1550, 0.3269") ;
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
          values ("-0.1687, -0.2737, -0.4299", \
                 "0.0076, -0.1018, -0.2581", \
                 "0.1794, 0.0701, -0.0862") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2881, -0.3931, -0.5650", \
                 "-0.1119, -0.2212, -0.3931", \
                 "0.1381, 0.0131, -0.1587") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.1831, 0.3281, 0.4844", \
                 "0.1269, 0.2362, 0.3925", \
                 "-0.0450, 0.0644, 0.2206") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3125, 0.4575, 0.6294", \
                 "0.1762, 0.2856, 0.4575", \
                 "-0.0737, 0.0513, 0.2231") ;
        }
      }
    }
    bus (DOUT) {
      bus_type : data_bus ;
      direction : output ;
      max_capacitance : 0.08730 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (zalvo_clk_slew_x_load) {
          values ("4.0829, 4.1940, 4.4493", \
                 "4.1387, 4.2533, 4.5060", \
                 "4.2158, 4.3291, 4.5858") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("3.9951, 4.1163, 4.3688", \
                 "4.0571, 4.1805, 4.4330", \
                 "4.1339, 4.2492, 4.4954") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.3261, 0.4238, 0.7704", \
                 "0.3291, 0.4240, 0.7731", \
                 "0.3347, 0.4198, 0.7721") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.3106, 0.3973, 0.6992", \
                 "0.3092, 0.4005, 0.6990", \
                 "0.3077, 0.3892, 0.6953") ;
        }
      }
    }
  }
}

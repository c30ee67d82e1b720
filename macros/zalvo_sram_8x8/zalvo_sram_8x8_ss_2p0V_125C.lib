/* zalvo_sram_8x8: Zalvo 8T SRAM, 8 words x 8 bits, corner ss_2.0V_125C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank;
   ADDR with one bit alone NOT judged at every slew
   (zalvo spec --unmet). Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_8x8_ss_2.0V_125C) {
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
    cell_leakage_power : 0.009405 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7]" ;
      value : 0.009397 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7]" ;
      value : 0.009405 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00807 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 33.1801 ;
      min_pulse_width_low : 33.1034 ;
      min_period : 83.2475 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("10.6148") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("11.9595") ; }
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
          values ("-0.7161, -0.8836, -1.3680", \
                 "-0.5086, -0.6961, -1.1649", \
                 "-0.0848, -0.2723, -0.7411") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.1644, -0.0031, -0.3275", \
                 "0.3563, 0.1688, -0.1456", \
                 "0.7588, 0.5813, 0.2669") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.7406, 0.9481, 1.4325", \
                 "0.5731, 0.7606, 1.2294", \
                 "0.2294, 0.4169, 0.8856") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0400, 1.2475, 1.7319", \
                 "0.8881, 1.0756, 1.5600", \
                 "0.5756, 0.7631, 1.2475") ;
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
          values ("-0.2050, -0.3725, -0.6969", \
                 "0.0025, -0.1850, -0.5137", \
                 "0.4731, 0.2856, -0.0531") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0956, -0.0875, -0.3963", \
                 "0.2875, 0.1000, -0.2144", \
                 "0.7581, 0.5550, 0.2462") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.7094, 0.9169, 1.4013", \
                 "0.5419, 0.7294, 1.1982", \
                 "0.1513, 0.3388, 0.8075") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0088, 1.2319, 1.7007", \
                 "0.8569, 1.0444, 1.5288", \
                 "0.4663, 0.6694, 1.1382") ;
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
          values ("-0.6294, -0.7969, -1.2813", \
                 "-0.4219, -0.6094, -1.0781", \
                 "0.0644, -0.1231, -0.5963") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.6188, -1.0963, -1.5007", \
                 "-0.7213, -0.9244, -1.3132", \
                 "-0.2194, -0.4069, -0.8757") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.7137, 0.9012, 1.3856", \
                 "0.5262, 0.7137, 1.1824", \
                 "0.1199, 0.3075, 0.7606") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.9931, 1.1806, 1.6650", \
                 "0.8056, 1.0087, 1.4775", \
                 "0.3837, 0.5712, 1.0400") ;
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
          values ("-0.5025, -0.6700, -1.1544", \
                 "-0.2950, -0.4825, -0.9512", \
                 "0.1894, -0.0137, -0.4825") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.8619, -1.0294, -1.5138", \
                 "-0.6544, -0.8575, -1.3263", \
                 "-0.1544, -0.3419, -0.8263") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5169, 0.7244, 1.2088", \
                 "0.3494, 0.6169, 1.0057", \
                 "-0.0550, 0.1482, 0.6169") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8862, 1.0937, 1.5781", \
                 "0.7187, 0.9218, 1.3906", \
                 "0.2187, 0.4062, 0.8906") ;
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
          values ("13.0776, 13.3901, 14.3175", \
                 "13.2511, 13.5674, 14.4954", \
                 "13.6215, 13.9357, 14.8634") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("12.6296, 12.9840, 13.8047", \
                 "12.8122, 13.1531, 13.9744", \
                 "13.1767, 13.5194, 14.3416") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("1.0165, 1.3073, 2.5811", \
                 "1.0163, 1.3146, 2.5810", \
                 "1.0190, 1.3130, 2.5819") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.9391, 1.2184, 2.2539", \
                 "0.9414, 1.2217, 2.2540", \
                 "0.9419, 1.2195, 2.2558") ;
        }
      }
    }
  }
}

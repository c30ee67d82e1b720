/* zalvo_sram_8x8: Zalvo 8T SRAM, 8 words x 8 bits, corner tt_3.3V_27C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank. Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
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
      min_period : 31.9543 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("32.1106") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("36.4904") ; }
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
          values ("-0.3225, -0.4431, -0.6619", \
                 "-0.1931, -0.3337, -0.5369", \
                 "-0.1150, -0.2556, -0.4587") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0969, 0.0563, -0.0981", \
                 "0.3063, 0.1656, 0.0413", \
                 "0.4625, 0.3619, 0.2619") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3369, 0.4975, 0.7163", \
                 "0.2475, 0.3881, 0.5913", \
                 "0.1694, 0.3100, 0.5131") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4475, 0.6081, 0.8425", \
                 "0.3581, 0.4988, 0.7331", \
                 "0.2019, 0.3425, 0.5925") ;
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
          values ("-0.0569, -0.0819, -0.2563", \
                 "0.1037, 0.0431, -0.1300", \
                 "0.2443, 0.1837, 0.0250") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0625, 0.0219, -0.1325", \
                 "0.2231, 0.1469, 0.0325", \
                 "0.4906, 0.3800, 0.2800") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3112, 0.4562, 0.6906", \
                 "0.1906, 0.3312, 0.5343", \
                 "0.0499, 0.1906, 0.4093") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4419, 0.6025, 0.8369", \
                 "0.3213, 0.4775, 0.7119", \
                 "0.1338, 0.2744, 0.5244") ;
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
          values ("-0.2712, -0.3918, -0.5306", \
                 "-0.0949, -0.1712, -0.3743", \
                 "0.1313, -0.0093, -0.1481") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.2219, -0.2782, -0.3825", \
                 "-0.0613, -0.1319, -0.2319", \
                 "0.2375, 0.1768, 0.0268") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3256, 0.4862, 0.7050", \
                 "0.1893, 0.3456, 0.5487", \
                 "0.1131, 0.2537, 0.4725") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4362, 0.6125, 0.8468", \
                 "0.3156, 0.4562, 0.7062", \
                 "0.0968, 0.2375, 0.4875") ;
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
          values ("-0.2144, -0.3507, -0.5694", \
                 "-0.0382, -0.1788, -0.3975", \
                 "0.1962, 0.0556, -0.1632") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.3762, -0.4968, -0.7312", \
                 "-0.1843, -0.3249, -0.5749", \
                 "0.0813, -0.0593, -0.3093") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2388, 0.4151, 0.6338", \
                 "0.1026, 0.2432, 0.4619", \
                 "-0.1318, 0.0088, 0.2276") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3906, 0.5512, 0.7856", \
                 "0.2387, 0.3794, 0.6294", \
                 "-0.0269, 0.1137, 0.3637") ;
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
          values ("4.8851, 5.0384, 5.4090", \
                 "4.9748, 5.1259, 5.4945", \
                 "5.0896, 5.2374, 5.6045") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("4.7131, 4.8731, 5.2244", \
                 "4.8303, 4.9882, 5.3369", \
                 "4.9363, 5.0933, 5.4425") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4551, 0.5889, 1.1010", \
                 "0.4500, 0.5849, 1.0901", \
                 "0.4520, 0.5839, 1.0920") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4218, 0.5332, 0.9647", \
                 "0.4068, 0.5321, 0.9622", \
                 "0.4071, 0.5327, 0.9615") ;
        }
      }
    }
  }
}

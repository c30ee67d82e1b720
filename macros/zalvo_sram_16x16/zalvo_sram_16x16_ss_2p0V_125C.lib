/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner ss_2.0V_125C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank;
   ADDR with one bit alone NOT judged at every slew
   (zalvo spec --unmet). Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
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
    area : 27433.73 ;
    is_macro_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    interface_timing : true ;
    cell_leakage_power : 0.018019 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.018003 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.018019 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00807 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 33.1799 ;
      min_pulse_width_low : 33.1034 ;
      min_period : 83.4553 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("18.0356") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("20.2354") ; }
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
          values ("-0.8611, -1.0286, -1.5130", \
                 "-0.6380, -0.8255, -1.2942", \
                 "-0.1830, -0.3705, -0.8392") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.1106, -0.0569, -0.3856", \
                 "0.3181, 0.1306, -0.1938", \
                 "0.7106, 0.5331, 0.2187") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8756, 1.0831, 1.5675", \
                 "0.6925, 0.8800, 1.3487", \
                 "0.3175, 0.5050, 0.9737") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.1138, 1.3213, 1.7900", \
                 "0.9463, 1.1338, 1.6182", \
                 "0.6338, 0.8213, 1.3057") ;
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
          values ("-0.2700, -0.4375, -0.7619", \
                 "-0.0469, -0.2344, -0.5731", \
                 "0.4550, 0.2519, -0.1012") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0419, -0.1256, -0.4500", \
                 "0.2494, 0.1263, -0.2625", \
                 "0.7044, 0.5213, 0.2025") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8444, 1.0519, 1.5363", \
                 "0.6613, 0.8488, 1.3175", \
                 "0.2394, 0.4425, 0.8957") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0925, 1.3000, 1.7844", \
                 "0.9250, 1.1281, 1.5969", \
                 "0.5500, 0.7531, 1.2219") ;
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
          values ("-0.7444, -0.9419, -1.4263", \
                 "-0.5513, -0.7388, -1.2075", \
                 "-0.1138, -0.2369, -0.7700") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4525, -0.8800, -1.2144", \
                 "-0.5050, -0.6925, -1.0369", \
                 "-0.0031, -0.1906, -0.5550") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.8387, 1.0062, 1.4906", \
                 "0.6156, 0.8031, 1.2718", \
                 "0.1781, 0.3812, 0.8343") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("1.0669, 1.2544, 1.7388", \
                 "0.8794, 1.0669, 1.5513", \
                 "0.4575, 0.6450, 1.1294") ;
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
          values ("-0.5275, -0.6950, -1.1794", \
                 "-0.3200, -0.5075, -0.9762", \
                 "0.1800, -0.0231, -0.4762") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.9056, -1.0731, -1.5575", \
                 "-0.6981, -0.9012, -1.3700", \
                 "-0.1981, -0.4012, -0.8700") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5519, 0.7594, 1.2438", \
                 "0.4644, 0.6519, 1.1206", \
                 "-0.0156, 0.1675, 0.6306") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.9100, 1.1175, 1.6019", \
                 "0.8225, 0.9456, 1.4144", \
                 "0.3225, 0.5256, 0.9944") ;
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
          values ("16.3729, 16.6955, 17.6228", \
                 "16.5521, 16.8752, 17.8019", \
                 "16.9176, 17.2414, 18.1682") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("15.8885, 16.2441, 17.0658", \
                 "16.0621, 16.4224, 17.2416", \
                 "16.4325, 16.7873, 17.6064") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("1.0320, 1.3293, 2.5886", \
                 "1.0319, 1.3248, 2.5877", \
                 "1.0238, 1.3255, 2.5846") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.9517, 1.2335, 2.2710", \
                 "0.9438, 1.2363, 2.2665", \
                 "0.9493, 1.2384, 2.2676") ;
        }
      }
    }
  }
}

/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner ff_3.6V_125C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank;
   ADDR with one bit alone NOT judged at every slew
   (zalvo spec --unmet). Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_16x16_ff_3.6V_125C) {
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
    cell_leakage_power : 0.245536 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.239565 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.245536 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00983 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 15.0713 ;
      min_pulse_width_low : 14.9502 ;
      min_period : 37.5065 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("68.6448") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("82.4602") ; }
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
          values ("-0.4262, -0.5468, -0.8125", \
                 "-0.2656, -0.4062, -0.6562", \
                 "-0.1250, -0.2656, -0.5156") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0688, 0.0125, -0.1831", \
                 "0.2625, 0.1219, -0.0437", \
                 "0.3919, 0.2813, 0.1500") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4506, 0.6112, 0.8769", \
                 "0.3300, 0.4706, 0.7206", \
                 "0.1893, 0.3300, 0.5800") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5556, 0.7319, 0.9975", \
                 "0.4819, 0.6225, 0.8881", \
                 "0.3725, 0.5131, 0.7944") ;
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
          values ("-0.1050, -0.1456, -0.3412", \
                 "0.0713, -0.0694, -0.2150", \
                 "0.2588, 0.1181, -0.0219") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0188, -0.0218, -0.2174", \
                 "0.1638, 0.1032, -0.0824", \
                 "0.4001, 0.2994, 0.1738") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4194, 0.5800, 0.8457", \
                 "0.2832, 0.4238, 0.6894", \
                 "0.0956, 0.2363, 0.4863") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5256, 0.6862, 0.9518", \
                 "0.4206, 0.5612, 0.8268", \
                 "0.2643, 0.4050, 0.6706") ;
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
          values ("-0.3250, -0.4956, -0.7612", \
                 "-0.1831, -0.3237, -0.5894", \
                 "0.1156, -0.1050, -0.3550") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.1856, -0.3662, -0.5675", \
                 "-0.1650, -0.2412, -0.4069", \
                 "0.0869, -0.0137, -0.1350") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4094, 0.5500, 0.8156", \
                 "0.2375, 0.3781, 0.6438", \
                 "0.0188, 0.1594, 0.4094") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.5200, 0.6706, 0.9519", \
                 "0.3894, 0.5456, 0.8113", \
                 "0.2175, 0.3581, 0.6394") ;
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
          values ("-0.2481, -0.3687, -0.6343", \
                 "-0.0562, -0.1968, -0.4625", \
                 "0.2407, 0.1000, -0.1500") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4400, -0.5606, -0.8262", \
                 "-0.2637, -0.4044, -0.6700", \
                 "-0.0294, -0.1700, -0.4356") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2625, 0.4231, 0.6887", \
                 "0.1906, 0.3312, 0.5969", \
                 "-0.1062, 0.0344, 0.2844") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4544, 0.6150, 0.8807", \
                 "0.3182, 0.4588, 0.7244", \
                 "0.1638, 0.3044, 0.5700") ;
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
          values ("6.2931, 6.4650, 6.8343", \
                 "6.4005, 6.5726, 6.9411", \
                 "6.5639, 6.7329, 7.0957") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("6.1733, 6.3417, 6.7059", \
                 "6.2861, 6.4520, 6.8192", \
                 "6.4426, 6.6130, 6.9815") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4765, 0.6019, 1.0928", \
                 "0.4793, 0.6063, 1.0957", \
                 "0.4771, 0.5977, 1.0925") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4702, 0.6026, 1.0778", \
                 "0.4669, 0.5976, 1.0722", \
                 "0.4672, 0.5969, 1.0731") ;
        }
      }
    }
  }
}

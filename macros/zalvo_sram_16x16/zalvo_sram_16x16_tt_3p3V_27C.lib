/* zalvo_sram_16x16: Zalvo 8T SRAM, 16 words x 16 bits, corner tt_3.3V_27C.
   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:
   judged on the schematic bank;
   ADDR with one bit alone NOT judged at every slew
   (zalvo spec --unmet). Pins on the schematic periphery; clock-to-DOUT and
   access energy on the extracted (RC) netlist. Slews 20-80 %. Internal power:
   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the
   macro's own 2.0-3.6 V rail. */
library (zalvo_sram_16x16_tt_3.3V_27C) {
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
    cell_leakage_power : 0.000458 ;
    leakage_power () {
      when : "DOUT[0] & DOUT[1] & DOUT[2] & DOUT[3] & DOUT[4] & DOUT[5] & DOUT[6] & DOUT[7] & DOUT[8] & DOUT[9] & DOUT[10] & DOUT[11] & DOUT[12] & DOUT[13] & DOUT[14] & DOUT[15]" ;
      value : 0.000458 ;
    }
    leakage_power () {
      when : "!DOUT[0] & !DOUT[1] & !DOUT[2] & !DOUT[3] & !DOUT[4] & !DOUT[5] & !DOUT[6] & !DOUT[7] & !DOUT[8] & !DOUT[9] & !DOUT[10] & !DOUT[11] & !DOUT[12] & !DOUT[13] & !DOUT[14] & !DOUT[15]" ;
      value : 0.000455 ;
    }
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00932 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      min_pulse_width_high : 12.8125 ;
      min_pulse_width_low : 12.7637 ;
      min_period : 32.0162 ;
      internal_power () {
        when : "CE & !WE" ;
        rise_power (scalar) { values ("53.8329") ; }
        fall_power (scalar) { values ("0.0000") ; }
      }
      internal_power () {
        when : "CE & WE" ;
        rise_power (scalar) { values ("63.5092") ; }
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
          values ("-0.3794, -0.5000, -0.7344", \
                 "-0.2344, -0.3750, -0.5938", \
                 "-0.1406, -0.2169, -0.5000") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0756, 0.0350, -0.1150", \
                 "0.2850, 0.1444, 0.0243", \
                 "0.4456, 0.3450, 0.2550") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4038, 0.5644, 0.7988", \
                 "0.2988, 0.4394, 0.6582", \
                 "0.2050, 0.3613, 0.5644") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4888, 0.6494, 0.8994", \
                 "0.3994, 0.5400, 0.7900", \
                 "0.2588, 0.3994, 0.6494") ;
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
          values ("-0.0735, -0.1141, -0.2785", \
                 "0.1027, -0.0379, -0.1466", \
                 "0.2434, 0.1827, 0.0240") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.0456, 0.0050, -0.1494", \
                 "0.2062, 0.1456, 0.0156", \
                 "0.4737, 0.3631, 0.2631") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3881, 0.5487, 0.7831", \
                 "0.2519, 0.3925, 0.6112", \
                 "0.1112, 0.2519, 0.4706") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4888, 0.6494, 0.8838", \
                 "0.3682, 0.5088, 0.7588", \
                 "0.1807, 0.3213, 0.5713") ;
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
          values ("-0.2881, -0.4587, -0.6931", \
                 "-0.1619, -0.3025, -0.5212", \
                 "0.0900, -0.0506, -0.2694") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.1385, -0.2991, -0.4591", \
                 "-0.0979, -0.1585, -0.3029", \
                 "0.2009, 0.0902, -0.0097") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.3725, 0.5131, 0.7475", \
                 "0.2163, 0.3569, 0.5756", \
                 "0.0444, 0.1850, 0.4038") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4731, 0.6237, 0.8737", \
                 "0.3425, 0.4831, 0.7175", \
                 "0.1237, 0.2644, 0.5144") ;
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
          values ("-0.2369, -0.3575, -0.5919", \
                 "-0.0450, -0.1857, -0.4200", \
                 "0.2050, 0.0644, -0.1544") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("-0.4031, -0.5237, -0.7581", \
                 "-0.2112, -0.3518, -0.6018", \
                 "0.0544, -0.1019, -0.3362") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.2412, 0.4018, 0.6362", \
                 "0.1693, 0.3099, 0.5443", \
                 "-0.0807, 0.0599, 0.2787") ;
        }
        fall_constraint (zalvo_data_slew_x_clk_slew) {
          values ("0.4075, 0.5681, 0.8025", \
                 "0.3356, 0.4762, 0.6462", \
                 "0.0700, 0.2262, 0.4606") ;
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
          values ("5.9779, 6.1385, 6.4999", \
                 "6.1077, 6.2687, 6.6299", \
                 "6.2157, 6.3765, 6.7379") ;
        }
        cell_fall (zalvo_clk_slew_x_load) {
          values ("5.8411, 6.0166, 6.3745", \
                 "5.9579, 6.1340, 6.4930", \
                 "6.0764, 6.2518, 6.6095") ;
        }
        rise_transition (zalvo_clk_slew_x_load) {
          values ("0.4688, 0.5925, 1.1110", \
                 "0.4690, 0.5959, 1.1095", \
                 "0.4685, 0.5925, 1.1110") ;
        }
        fall_transition (zalvo_clk_slew_x_load) {
          values ("0.4261, 0.5432, 0.9734", \
                 "0.4272, 0.5482, 0.9771", \
                 "0.4265, 0.5451, 0.9731") ;
        }
      }
    }
  }
}

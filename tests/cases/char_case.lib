/* ==============================================================================
   skidpad_case.lib  Liberty of the skid-pad library at corner case
   ==============================================================================
   Case library of the tests, written once by char/write_liberty.tcl from
   tests/cases/char_case.results and tests/cases/char_half.results.

   Corner case: process tt, vdd 1.2 V, vddio 3.3 V, 25 C.
   Input edges are straight ramps. A pad swings 0 V to vddio and a core pin
   0 V to vdd, and every threshold is a share of its own pin's swing. Delays
   run from 50 % of the input swing to 50 % of the output swing. Slews
   run between 20 % and 80 %. Energies are from all supplies, less the
   static power of the new state, and rise_power is less the charge that the
   output's supply gives the load in the edge's window, at its voltage.
*/

library (skidpad_case) {
  technology (cmos) ;
  delay_model : table_lookup ;
  revision : "1.0" ;

  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;

  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;

  default_cell_leakage_power : 0 ;
  default_fanout_load : 1 ;
  default_inout_pin_cap : 0 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_leakage_power_density : 0 ;
  default_max_transition : 1.6 ;

  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 25 ;
  operating_conditions (case_1p20V_3p30V_25C) {
    process : 1 ;
    voltage : 1.2 ;
    temperature : 25 ;
  }
  default_operating_conditions : case_1p20V_3p30V_25C ;

  voltage_map (vdd, 1.2) ;
  voltage_map (vss, 0) ;
  voltage_map (iovdd, 3.3) ;
  voltage_map (iovss, 0) ;

  input_voltage (core) {
    vil : 0 ;
    vih : 1.2 ;
    vimin : 0 ;
    vimax : 1.2 ;
  }
  input_voltage (pad) {
    vil : 0 ;
    vih : 3.3 ;
    vimin : 0 ;
    vimax : 3.3 ;
  }
  output_voltage (core) {
    vol : 0 ;
    voh : 1.2 ;
    vomin : 0 ;
    vomax : 1.2 ;
  }
  output_voltage (pad) {
    vol : 0 ;
    voh : 3.3 ;
    vomin : 0 ;
    vomax : 3.3 ;
  }

  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 0.8") ;
    index_2 ("5, 15, 50, 100") ;
  }
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 0.8") ;
    index_2 ("5, 15, 50, 100") ;
  }

  cell (char_case) {
    pad_cell : true ;
    area : 14400 ;
    dont_touch : true ;
    dont_use : true ;
    cell_leakage_power : 135 ;

    pg_pin (vdd) {
      voltage_name : vdd ;
      pg_type : primary_power ;
    }
    pg_pin (vss) {
      voltage_name : vss ;
      pg_type : primary_ground ;
    }
    pg_pin (iovdd) {
      voltage_name : iovdd ;
      pg_type : primary_power ;
    }
    pg_pin (iovss) {
      voltage_name : iovss ;
      pg_type : primary_ground ;
    }

    leakage_power () {
      when : "!c2p" ;
      related_pg_pin : iovdd ;
      value : 100 ;
    }
    leakage_power () {
      when : "!c2p" ;
      related_pg_pin : vdd ;
      value : 60 ;
    }
    leakage_power () {
      when : "c2p" ;
      related_pg_pin : iovdd ;
      value : 20 ;
    }
    leakage_power () {
      when : "c2p" ;
      related_pg_pin : vdd ;
      value : 90 ;
    }

    pin (c2p) {
      direction : input ;
      input_voltage : core ;
      related_power_pin : vdd ;
      related_ground_pin : vss ;
      capacitance : 0.023 ;
      rise_capacitance : 0.022 ;
      fall_capacitance : 0.023 ;
    }

    pin (pad) {
      direction : output ;
      is_pad : true ;
      output_voltage : pad ;
      function : "c2p" ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
      max_capacitance : 100 ;
      max_transition : 4.1 ;
      timing () {
        related_pin : "c2p" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x4) {
          values ( \
            "1, 1.3, 2.3, 3.7732", \
            "1.1, 1.4, 2.4, 3.8732", \
            "1.5, 1.8, 2.8, 4.2732" \
          ) ;
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.27, 0.65, 2.07, 4.09", \
            "0.27, 0.65, 2.07, 4.09", \
            "0.28, 0.66, 2.08, 4.1" \
          ) ;
        }
        cell_fall (delay_3x4) {
          values ( \
            "1.5, 1.75, 2.6, 3.7957", \
            "1.55, 1.8, 2.65, 3.8457", \
            "1.7, 1.95, 2.8, 3.9957" \
          ) ;
        }
        fall_transition (delay_3x4) {
          values ( \
            "0.24, 0.53, 1.62, 3.21", \
            "0.24, 0.53, 1.62, 3.21", \
            "0.25, 0.54, 1.63, 3.22" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "c2p" ;
        related_pg_pin : iovdd ;
        rise_power (energy_3x4) {
          values ( \
            "8.8, 8.7, 8.7, 8.7", \
            "8.8, 8.7, 8.7, 8.7", \
            "8.9, 8.8, 8.8, 8.8" \
          ) ;
        }
        fall_power (energy_3x4) {
          values ( \
            "8, 7.9, 7.8, 7.8", \
            "8, 7.9, 7.8, 7.8", \
            "8.1, 8, 7.9, 7.9" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "c2p" ;
        related_pg_pin : vdd ;
        rise_power (energy_3x4) {
          values ( \
            "-0.009, -0.009, -0.009, -0.009", \
            "-0.0095, -0.0095, -0.0095, -0.0095", \
            "-0.008, -0.008, -0.008, -0.008" \
          ) ;
        }
        fall_power (energy_3x4) {
          values ( \
            "0.048, 0.048, 0.048, 0.048", \
            "0.048, 0.048, 0.048, 0.048", \
            "0.05, 0.05, 0.05, 0.05" \
          ) ;
        }
      }
    }
  }

  cell (char_half) {
    pad_cell : true ;
    area : 14400 ;
    dont_touch : true ;
    dont_use : true ;
    cell_leakage_power : 105 ;

    pg_pin (vdd) {
      voltage_name : vdd ;
      pg_type : primary_power ;
    }
    pg_pin (vss) {
      voltage_name : vss ;
      pg_type : primary_ground ;
    }
    pg_pin (iovdd) {
      voltage_name : iovdd ;
      pg_type : primary_power ;
    }
    pg_pin (iovss) {
      voltage_name : iovss ;
      pg_type : primary_ground ;
    }

    leakage_power () {
      when : "!c2p" ;
      related_pg_pin : iovdd ;
      value : 50 ;
    }
    leakage_power () {
      when : "!c2p" ;
      related_pg_pin : vdd ;
      value : 60 ;
    }
    leakage_power () {
      when : "c2p" ;
      related_pg_pin : iovdd ;
      value : 10 ;
    }
    leakage_power () {
      when : "c2p" ;
      related_pg_pin : vdd ;
      value : 90 ;
    }

    pin (c2p) {
      direction : input ;
      input_voltage : core ;
      related_power_pin : vdd ;
      related_ground_pin : vss ;
      capacitance : 0.023 ;
      rise_capacitance : 0.023 ;
      fall_capacitance : 0.022 ;
    }

    pin (pad) {
      direction : output ;
      is_pad : true ;
      output_voltage : pad ;
      function : "c2p" ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
      max_capacitance : 100 ;
      max_transition : 7.51 ;
      timing () {
        related_pin : "c2p" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x4) {
          values ( \
            "1.1, 1.6, 3.2, 6.146", \
            "1.2, 1.7, 3.3, 6.246", \
            "1.6, 2.1, 3.7, 6.646" \
          ) ;
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.5, 1.25, 4, 7", \
            "0.5, 1.25, 4, 7", \
            "0.51, 1.26, 4.01, 7.01" \
          ) ;
        }
        cell_fall (delay_3x4) {
          values ( \
            "1.6, 2.1, 3.5, 5.891", \
            "1.65, 2.15, 3.55, 5.941", \
            "1.8, 2.3, 3.7, 6.091" \
          ) ;
        }
        fall_transition (delay_3x4) {
          values ( \
            "0.4, 1.1, 3.8, 7.5", \
            "0.4, 1.1, 3.8, 7.5", \
            "0.41, 1.11, 3.81, 7.51" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "c2p" ;
        related_pg_pin : iovdd ;
        rise_power (energy_3x4) {
          values ( \
            "5.6, 5.6, 5.6, 5.6", \
            "5.6, 5.6, 5.6, 5.6", \
            "5.7, 5.7, 5.7, 5.7" \
          ) ;
        }
        fall_power (energy_3x4) {
          values ( \
            "5.3, 5.3, 5.2, 5.2", \
            "5.3, 5.3, 5.2, 5.2", \
            "5.4, 5.4, 5.3, 5.3" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "c2p" ;
        related_pg_pin : vdd ;
        rise_power (energy_3x4) {
          values ( \
            "-0.009, -0.009, -0.009, -0.009", \
            "-0.0095, -0.0095, -0.0095, -0.0095", \
            "-0.008, -0.008, -0.008, -0.008" \
          ) ;
        }
        fall_power (energy_3x4) {
          values ( \
            "0.048, 0.048, 0.048, 0.048", \
            "0.048, 0.048, 0.048, 0.048", \
            "0.05, 0.05, 0.05, 0.05" \
          ) ;
        }
      }
    }
  }
}

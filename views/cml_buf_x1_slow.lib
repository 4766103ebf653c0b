/*
 * Pitail cml_buf_x1, corner slow: mos_ss, res_wcs, 125 C, VDD 1.08 V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice 45).
 * Netlist: build/pex/cml_buf_x1/cml_buf_x1.spice
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing from VH = 1.0657 V (next to VDD) down to VL = 0.7230 V
 * (swing s = 0.3428 V); they never cross VDD/2, so the usual 50 % of VDD thresholds would
 * never be reached. Every threshold below is a fraction of the swing above VL, given as a
 * percentage of VDD (the Liberty convention), rounded to 0.01 %; the tables were measured at
 * the rounded levels.
 *   delay:       input and output at 0.5 of the swing = 0.89435 V = 82.81 % of VDD
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  0.5 -> 0.9 of the swing = 0.89435 V -> 1.03151 V
 *                = 82.81 % -> 95.51 % of VDD: the upper half, next to VDD, where a
 *                rising output creeps up through the load resistor and a falling one is pulled
 *                down by the tail current, so rise and fall transitions differ at every point.
 *   Stimulus:    inp and inn complementary linear ramps VL <-> VH, the index_1 slew being the
 *                ramp's 0.5 -> 0.9 time; both outputs carry the index_2 load. Arcs of one
 *                output share its transition tables (one output edge per input edge).
 *   capacitance: inp, inn: charge over a whole edge / swing (other input complementary),
 *                mean over the table; rise/fall: pin rising/falling. vbias: small signal
 *                (AC 1e+08 Hz at vbias = 0.7847 V); a bias pin, it does not switch.
 *   power:       all static: VDD x the cell's own supply current (its VDD source apart from the
 *                bias reference's), inputs at VH / VL; one leakage_power per input state (when),
 *                cell_leakage_power = their mean. area: SIZE W x H of the committed LEF.
 * Bias in characterization: vbias from a diode-connected sg13_lv_nmos w=4u l=260n ng=2
 * (the tail of cml_buf_x1, spec bias.unit_cell) fed with 300 uA (spec bias.iref_ua).
 * Outputs carry no `function`: a differential output is not a Boolean function of one input
 * (inp = inn is not a valid state); the arcs and timing_sense give the behaviour.
 */
library (pitail_cml_buf_x1_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow;
  input_threshold_pct_rise : 82.81;
  output_threshold_pct_rise : 82.81;
  slew_lower_threshold_pct_rise : 82.81;
  slew_upper_threshold_pct_rise : 95.51;
  input_threshold_pct_fall : 82.81;
  output_threshold_pct_fall : 82.81;
  slew_lower_threshold_pct_fall : 82.81;
  slew_upper_threshold_pct_fall : 95.51;
  slew_derate_from_library : 1;
  lu_table_template (pitail_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.030000, 0.060000");
    index_2 ("0.0020000, 0.0100000, 0.0300000");
  }
  cell (cml_buf_x1) {
    area : 58.060800;
    cell_leakage_power : 248435570;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 248435570;
      when : "inp&!inn";
    }
    leakage_power () {
      value : 248435570;
      when : "!inp&inn";
    }
    pin (inp) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0104042;
      rise_capacitance : 0.0103939;
      fall_capacitance : 0.0104144;
    }
    pin (inn) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0104042;
      rise_capacitance : 0.0103939;
      fall_capacitance : 0.0104144;
    }
    pin (vbias) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0150872;
    }
    pin (outp) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0300000;
      timing () {
        related_pin : "inp";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013898, 0.021783, 0.043134", \
            "0.012716, 0.023109, 0.044426", \
            "0.010615, 0.021948, 0.046655" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014342, 0.021458, 0.042165", \
            "0.018075, 0.027301, 0.045502", \
            "0.020656, 0.031463, 0.054257" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.019088, 0.038915, 0.089293", \
            "0.032857, 0.043892, 0.089427", \
            "0.061337, 0.064297, 0.095605" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009493, 0.013858, 0.030222", \
            "0.026351, 0.030296, 0.040047", \
            "0.052255, 0.055567, 0.065729" \
          );
        }
      }
      timing () {
        related_pin : "inn";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013898, 0.021783, 0.043133", \
            "0.012714, 0.023107, 0.044424", \
            "0.010613, 0.021946, 0.046652" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014342, 0.021458, 0.042166", \
            "0.018076, 0.027303, 0.045503", \
            "0.020659, 0.031466, 0.054259" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.019088, 0.038915, 0.089293", \
            "0.032857, 0.043892, 0.089427", \
            "0.061337, 0.064297, 0.095605" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009493, 0.013858, 0.030222", \
            "0.026351, 0.030296, 0.040047", \
            "0.052255, 0.055567, 0.065729" \
          );
        }
      }
    }
    pin (outn) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0300000;
      timing () {
        related_pin : "inp";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013898, 0.021783, 0.043133", \
            "0.012714, 0.023107, 0.044424", \
            "0.010613, 0.021946, 0.046652" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014342, 0.021458, 0.042166", \
            "0.018076, 0.027303, 0.045503", \
            "0.020659, 0.031466, 0.054259" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.019088, 0.038915, 0.089293", \
            "0.032857, 0.043892, 0.089427", \
            "0.061337, 0.064297, 0.095605" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009492, 0.013858, 0.030222", \
            "0.026351, 0.030296, 0.040047", \
            "0.052255, 0.055567, 0.065729" \
          );
        }
      }
      timing () {
        related_pin : "inn";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013898, 0.021783, 0.043134", \
            "0.012716, 0.023109, 0.044426", \
            "0.010615, 0.021948, 0.046655" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014342, 0.021458, 0.042165", \
            "0.018075, 0.027301, 0.045502", \
            "0.020656, 0.031463, 0.054257" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.019088, 0.038915, 0.089293", \
            "0.032857, 0.043892, 0.089427", \
            "0.061337, 0.064297, 0.095605" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009492, 0.013858, 0.030222", \
            "0.026351, 0.030296, 0.040047", \
            "0.052255, 0.055567, 0.065729" \
          );
        }
      }
    }
  }
}

/*
 * Pitail cml_buf_x2, corner slow: mos_ss, res_wcs, 125 C, VDD 1.08 V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice 45).
 * Netlist: build/pex/cml_buf_x2/cml_buf_x2.spice
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing from VH = 1.0644 V (next to VDD) down to VL = 0.7214 V
 * (swing s = 0.3430 V); they never cross VDD/2, so the usual 50 % of VDD thresholds would
 * never be reached. Every threshold below is a fraction of the swing above VL, given as a
 * percentage of VDD (the Liberty convention), rounded to 0.01 %; the tables were measured at
 * the rounded levels.
 *   delay:       input and output at 0.5 of the swing = 0.89294 V = 82.68 % of VDD
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  0.5 -> 0.9 of the swing = 0.89294 V -> 1.03010 V
 *                = 82.68 % -> 95.38 % of VDD: the upper half, next to VDD, where a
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
library (pitail_cml_buf_x2_slow) {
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
  input_threshold_pct_rise : 82.68;
  output_threshold_pct_rise : 82.68;
  slew_lower_threshold_pct_rise : 82.68;
  slew_upper_threshold_pct_rise : 95.38;
  input_threshold_pct_fall : 82.68;
  output_threshold_pct_fall : 82.68;
  slew_lower_threshold_pct_fall : 82.68;
  slew_upper_threshold_pct_fall : 95.38;
  slew_derate_from_library : 1;
  lu_table_template (pitail_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.030000, 0.060000");
    index_2 ("0.0040000, 0.0200000, 0.0600000");
  }
  cell (cml_buf_x2) {
    area : 94.348800;
    cell_leakage_power : 494555395;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 494555395;
      when : "inp&!inn";
    }
    leakage_power () {
      value : 494555395;
      when : "!inp&inn";
    }
    pin (inp) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0191122;
      rise_capacitance : 0.0190889;
      fall_capacitance : 0.0191356;
    }
    pin (inn) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0191122;
      rise_capacitance : 0.0190889;
      fall_capacitance : 0.0191356;
    }
    pin (vbias) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0299165;
    }
    pin (outp) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0600000;
      timing () {
        related_pin : "inp";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.013566, 0.021531, 0.043106", \
            "0.012215, 0.022807, 0.044420", \
            "0.009966, 0.021533, 0.046686" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.014197, 0.021402, 0.042305", \
            "0.017829, 0.027311, 0.045882", \
            "0.020452, 0.031460, 0.054635" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.018079, 0.037976, 0.088840", \
            "0.032486, 0.043191, 0.089057", \
            "0.061284, 0.064141, 0.095372" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.009688, 0.013977, 0.030360", \
            "0.026821, 0.030770, 0.040591", \
            "0.053085, 0.056318, 0.066491" \
          );
        }
      }
      timing () {
        related_pin : "inn";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.013573, 0.021538, 0.043113", \
            "0.012236, 0.022828, 0.044441", \
            "0.010008, 0.021576, 0.046729" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.014190, 0.021395, 0.042298", \
            "0.017808, 0.027289, 0.045861", \
            "0.020409, 0.031417, 0.054593" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.018079, 0.037976, 0.088840", \
            "0.032486, 0.043191, 0.089057", \
            "0.061284, 0.064141, 0.095372" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.009688, 0.013977, 0.030360", \
            "0.026821, 0.030770, 0.040591", \
            "0.053085, 0.056318, 0.066491" \
          );
        }
      }
    }
    pin (outn) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0600000;
      timing () {
        related_pin : "inp";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.013573, 0.021538, 0.043113", \
            "0.012236, 0.022828, 0.044441", \
            "0.010008, 0.021576, 0.046729" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.014190, 0.021395, 0.042298", \
            "0.017808, 0.027289, 0.045861", \
            "0.020409, 0.031417, 0.054593" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.018079, 0.037976, 0.088840", \
            "0.032486, 0.043191, 0.089057", \
            "0.061284, 0.064141, 0.095372" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.009688, 0.013977, 0.030360", \
            "0.026821, 0.030770, 0.040591", \
            "0.053085, 0.056318, 0.066491" \
          );
        }
      }
      timing () {
        related_pin : "inn";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.013566, 0.021531, 0.043106", \
            "0.012215, 0.022807, 0.044420", \
            "0.009966, 0.021533, 0.046686" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.014197, 0.021402, 0.042305", \
            "0.017829, 0.027311, 0.045882", \
            "0.020452, 0.031460, 0.054635" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.018079, 0.037976, 0.088840", \
            "0.032486, 0.043191, 0.089057", \
            "0.061284, 0.064141, 0.095372" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0040000, 0.0200000, 0.0600000");
          values ( \
            "0.009688, 0.013977, 0.030360", \
            "0.026821, 0.030770, 0.040591", \
            "0.053085, 0.056318, 0.066491" \
          );
        }
      }
    }
  }
}

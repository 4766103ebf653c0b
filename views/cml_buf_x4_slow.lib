/*
 * Pitail cml_buf_x4, corner slow: mos_ss, res_wcs, 125 C, VDD 1.08 V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice 45).
 * Netlist: build/pex/cml_buf_x4/cml_buf_x4.spice
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing from VH = 1.0668 V (next to VDD) down to VL = 0.7146 V
 * (swing s = 0.3521 V); they never cross VDD/2, so the usual 50 % of VDD thresholds would
 * never be reached. Every threshold below is a fraction of the swing above VL, given as a
 * percentage of VDD (the Liberty convention), rounded to 0.01 %; the tables were measured at
 * the rounded levels.
 *   delay:       input and output at 0.5 of the swing = 0.89068 V = 82.47 % of VDD
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  0.5 -> 0.9 of the swing = 0.89068 V -> 1.03151 V
 *                = 82.47 % -> 95.51 % of VDD: the upper half, next to VDD, where a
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
library (pitail_cml_buf_x4_slow) {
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
  input_threshold_pct_rise : 82.47;
  output_threshold_pct_rise : 82.47;
  slew_lower_threshold_pct_rise : 82.47;
  slew_upper_threshold_pct_rise : 95.51;
  input_threshold_pct_fall : 82.47;
  output_threshold_pct_fall : 82.47;
  slew_lower_threshold_pct_fall : 82.47;
  slew_upper_threshold_pct_fall : 95.51;
  slew_derate_from_library : 1;
  lu_table_template (pitail_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.030000, 0.060000");
    index_2 ("0.0080000, 0.0400000, 0.1200000");
  }
  cell (cml_buf_x4) {
    area : 152.409600;
    cell_leakage_power : 981486641;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 981486668;
      when : "inp&!inn";
    }
    leakage_power () {
      value : 981486613;
      when : "!inp&inn";
    }
    pin (inp) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0370550;
      rise_capacitance : 0.0369949;
      fall_capacitance : 0.0371151;
    }
    pin (inn) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0370550;
      rise_capacitance : 0.0369949;
      fall_capacitance : 0.0371151;
    }
    pin (vbias) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0595852;
    }
    pin (outp) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1200000;
      timing () {
        related_pin : "inp";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.013977, 0.022206, 0.044235", \
            "0.012602, 0.023287, 0.045251", \
            "0.010031, 0.021760, 0.047203" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.014831, 0.022300, 0.043636", \
            "0.018813, 0.028400, 0.047332", \
            "0.021817, 0.032949, 0.056312" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.018359, 0.038422, 0.090378", \
            "0.032410, 0.043465, 0.090636", \
            "0.060855, 0.064167, 0.096727" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.009768, 0.014234, 0.030975", \
            "0.026846, 0.030801, 0.040888", \
            "0.052943, 0.056174, 0.066384" \
          );
        }
      }
      timing () {
        related_pin : "inn";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.013975, 0.022204, 0.044233", \
            "0.012595, 0.023281, 0.045244", \
            "0.010018, 0.021747, 0.047190" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.014833, 0.022303, 0.043639", \
            "0.018820, 0.028407, 0.047339", \
            "0.021830, 0.032962, 0.056325" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.018359, 0.038422, 0.090378", \
            "0.032410, 0.043465, 0.090636", \
            "0.060855, 0.064167, 0.096727" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.009768, 0.014234, 0.030975", \
            "0.026846, 0.030801, 0.040888", \
            "0.052943, 0.056174, 0.066384" \
          );
        }
      }
    }
    pin (outn) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1200000;
      timing () {
        related_pin : "inp";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.013975, 0.022204, 0.044233", \
            "0.012595, 0.023281, 0.045244", \
            "0.010018, 0.021747, 0.047190" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.014833, 0.022303, 0.043639", \
            "0.018820, 0.028407, 0.047339", \
            "0.021830, 0.032962, 0.056325" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.018359, 0.038422, 0.090378", \
            "0.032410, 0.043465, 0.090636", \
            "0.060855, 0.064167, 0.096727" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.009768, 0.014234, 0.030975", \
            "0.026846, 0.030801, 0.040888", \
            "0.052943, 0.056174, 0.066384" \
          );
        }
      }
      timing () {
        related_pin : "inn";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.013977, 0.022206, 0.044235", \
            "0.012602, 0.023287, 0.045251", \
            "0.010031, 0.021760, 0.047203" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.014831, 0.022300, 0.043636", \
            "0.018813, 0.028400, 0.047332", \
            "0.021817, 0.032949, 0.056312" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.018359, 0.038422, 0.090378", \
            "0.032410, 0.043465, 0.090636", \
            "0.060855, 0.064167, 0.096727" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0080000, 0.0400000, 0.1200000");
          values ( \
            "0.009768, 0.014234, 0.030975", \
            "0.026846, 0.030801, 0.040888", \
            "0.052943, 0.056174, 0.066384" \
          );
        }
      }
    }
  }
}

/*
 * Pitail cml_buf_x1, corner slow: mos_ss, res_wcs, 125 C, VDD 1.08 V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice 45).
 * Netlist: cells/cml_buf_x1/cml_buf_x1.cdl
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing from VH = 1.0667 V (next to VDD) down to VL = 0.7213 V
 * (swing s = 0.3453 V); they never cross VDD/2, so the usual 50 % of VDD thresholds would
 * never be reached. Every threshold below is a fraction of the swing above VL, given as a
 * percentage of VDD (the Liberty convention), rounded to 0.01 %; the tables were measured at
 * the rounded levels.
 *   delay:       input and output at 0.5 of the swing = 0.89402 V = 82.78 % of VDD
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  0.5 -> 0.9 of the swing = 0.89402 V -> 1.03216 V
 *                = 82.78 % -> 95.57 % of VDD: the upper half, next to VDD, where a
 *                rising output creeps up through the load resistor and a falling one is pulled
 *                down by the tail current, so rise and fall transitions differ at every point.
 *   Stimulus:    inp and inn complementary linear ramps VL <-> VH, the index_1 slew being the
 *                ramp's 0.5 -> 0.9 time; both outputs carry the index_2 load. Arcs of one
 *                output share its transition tables (one output edge per input edge).
 *   capacitance: inp, inn: charge over a whole edge / swing (other input complementary),
 *                mean over the table; rise/fall: pin rising/falling. vbias: small signal
 *                (AC 1e+08 Hz at vbias = 0.7847 V); a bias pin, it does not switch.
 * Bias in characterization: vbias from a diode-connected sg13_lv_nmos w=4u l=260n ng=2
 * fed with 300 uA (spec bias.iref_ua).
 * Outputs carry no `function`: a differential output is not a Boolean function of one input
 * (inp = inn is not a valid state); the arcs and timing_sense give the behaviour.
 */
library (pitail_cml_buf_x1_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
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
  input_threshold_pct_rise : 82.78;
  output_threshold_pct_rise : 82.78;
  slew_lower_threshold_pct_rise : 82.78;
  slew_upper_threshold_pct_rise : 95.57;
  input_threshold_pct_fall : 82.78;
  output_threshold_pct_fall : 82.78;
  slew_lower_threshold_pct_fall : 82.78;
  slew_upper_threshold_pct_fall : 95.57;
  slew_derate_from_library : 1;
  lu_table_template (pitail_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.030000, 0.060000");
    index_2 ("0.0020000, 0.0100000, 0.0300000");
  }
  cell (cml_buf_x1) {
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (inp) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0071632;
      rise_capacitance : 0.0071605;
      fall_capacitance : 0.0071660;
    }
    pin (inn) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0071632;
      rise_capacitance : 0.0071605;
      fall_capacitance : 0.0071660;
    }
    pin (vbias) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0128915;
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
            "0.009005, 0.017399, 0.038307", \
            "0.007466, 0.018107, 0.039778", \
            "0.005336, 0.016740, 0.041596" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.010528, 0.017307, 0.037550", \
            "0.012911, 0.022601, 0.041246", \
            "0.015212, 0.026186, 0.049413" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014665, 0.032941, 0.082876", \
            "0.031712, 0.039562, 0.083011", \
            "0.059024, 0.062045, 0.090085" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009180, 0.012825, 0.028445", \
            "0.025763, 0.029506, 0.039173", \
            "0.052005, 0.054794, 0.064716" \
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
            "0.009008, 0.017402, 0.038310", \
            "0.007475, 0.018116, 0.039787", \
            "0.005354, 0.016758, 0.041615" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.010525, 0.017304, 0.037547", \
            "0.012902, 0.022592, 0.041236", \
            "0.015193, 0.026167, 0.049395" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014665, 0.032941, 0.082876", \
            "0.031712, 0.039562, 0.083011", \
            "0.059024, 0.062045, 0.090085" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009180, 0.012825, 0.028445", \
            "0.025763, 0.029506, 0.039173", \
            "0.052005, 0.054794, 0.064716" \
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
            "0.009008, 0.017402, 0.038310", \
            "0.007475, 0.018116, 0.039787", \
            "0.005354, 0.016758, 0.041615" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.010525, 0.017304, 0.037547", \
            "0.012902, 0.022592, 0.041236", \
            "0.015193, 0.026167, 0.049395" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014665, 0.032941, 0.082876", \
            "0.031712, 0.039562, 0.083011", \
            "0.059024, 0.062045, 0.090085" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009180, 0.012825, 0.028445", \
            "0.025763, 0.029506, 0.039173", \
            "0.052005, 0.054794, 0.064716" \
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
            "0.009005, 0.017399, 0.038307", \
            "0.007466, 0.018107, 0.039778", \
            "0.005336, 0.016740, 0.041596" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.010528, 0.017307, 0.037550", \
            "0.012911, 0.022601, 0.041246", \
            "0.015212, 0.026186, 0.049413" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.014665, 0.032941, 0.082876", \
            "0.031712, 0.039562, 0.083011", \
            "0.059024, 0.062045, 0.090085" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009180, 0.012825, 0.028445", \
            "0.025763, 0.029506, 0.039173", \
            "0.052005, 0.054794, 0.064716" \
          );
        }
      }
    }
  }
}

/*
 * Pitail cml_buf_x1, corner typ: mos_tt, res_typ, 27 C, VDD 1.2 V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice 45).
 * Netlist: cells/cml_buf_x1/cml_buf_x1.cdl
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing from VH = 1.1953 V (next to VDD) down to VL = 0.8180 V
 * (swing s = 0.3773 V); they never cross VDD/2, so the usual 50 % of VDD thresholds would
 * never be reached. Every threshold below is a fraction of the swing above VL, given as a
 * percentage of VDD (the Liberty convention), rounded to 0.01 %; the tables were measured at
 * the rounded levels.
 *   delay:       input and output at 0.5 of the swing = 1.00668 V = 83.89 % of VDD
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  0.5 -> 0.9 of the swing = 1.00668 V -> 1.15764 V
 *                = 83.89 % -> 96.47 % of VDD: the upper half, next to VDD, where a
 *                rising output creeps up through the load resistor and a falling one is pulled
 *                down by the tail current, so rise and fall transitions differ at every point.
 *   Stimulus:    inp and inn complementary linear ramps VL <-> VH, the index_1 slew being the
 *                ramp's 0.5 -> 0.9 time; both outputs carry the index_2 load. Arcs of one
 *                output share its transition tables (one output edge per input edge).
 *   capacitance: inp, inn: charge over a whole edge / swing (other input complementary),
 *                mean over the table; rise/fall: pin rising/falling. vbias: small signal
 *                (AC 1e+08 Hz at vbias = 0.7116 V); a bias pin, it does not switch.
 * Bias in characterization: vbias from a diode-connected sg13_lv_nmos w=4u l=260n ng=2
 * fed with 300 uA (spec bias.iref_ua).
 * Outputs carry no `function`: a differential output is not a Boolean function of one input
 * (inp = inn is not a valid state); the arcs and timing_sense give the behaviour.
 */
library (pitail_cml_buf_x1_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 27;
  }
  default_operating_conditions : typ;
  input_threshold_pct_rise : 83.89;
  output_threshold_pct_rise : 83.89;
  slew_lower_threshold_pct_rise : 83.89;
  slew_upper_threshold_pct_rise : 96.47;
  input_threshold_pct_fall : 83.89;
  output_threshold_pct_fall : 83.89;
  slew_lower_threshold_pct_fall : 83.89;
  slew_upper_threshold_pct_fall : 96.47;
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
      capacitance : 0.0074530;
      rise_capacitance : 0.0074506;
      fall_capacitance : 0.0074554;
    }
    pin (inn) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0074530;
      rise_capacitance : 0.0074506;
      fall_capacitance : 0.0074554;
    }
    pin (vbias) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0128411;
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
            "0.007968, 0.015793, 0.034667", \
            "0.007393, 0.016762, 0.036441", \
            "0.006666, 0.016704, 0.038680" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009219, 0.015232, 0.033430", \
            "0.010638, 0.019355, 0.036538", \
            "0.011650, 0.021537, 0.042534" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013786, 0.029968, 0.075578", \
            "0.030045, 0.036635, 0.075783", \
            "0.053284, 0.057518, 0.082726" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.007999, 0.011234, 0.025362", \
            "0.022610, 0.025984, 0.035196", \
            "0.045947, 0.048470, 0.057526" \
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
            "0.007971, 0.015796, 0.034669", \
            "0.007401, 0.016770, 0.036449", \
            "0.006681, 0.016719, 0.038695" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009217, 0.015229, 0.033428", \
            "0.010630, 0.019347, 0.036530", \
            "0.011635, 0.021522, 0.042518" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013786, 0.029968, 0.075578", \
            "0.030045, 0.036635, 0.075783", \
            "0.053284, 0.057518, 0.082726" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.007999, 0.011234, 0.025362", \
            "0.022610, 0.025984, 0.035196", \
            "0.045947, 0.048470, 0.057526" \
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
            "0.007971, 0.015796, 0.034669", \
            "0.007401, 0.016770, 0.036449", \
            "0.006681, 0.016719, 0.038695" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009217, 0.015229, 0.033428", \
            "0.010630, 0.019347, 0.036530", \
            "0.011635, 0.021522, 0.042518" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013786, 0.029968, 0.075578", \
            "0.030045, 0.036635, 0.075783", \
            "0.053284, 0.057518, 0.082726" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.007999, 0.011234, 0.025362", \
            "0.022610, 0.025984, 0.035196", \
            "0.045947, 0.048470, 0.057526" \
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
            "0.007968, 0.015793, 0.034667", \
            "0.007393, 0.016762, 0.036441", \
            "0.006666, 0.016704, 0.038680" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.009219, 0.015232, 0.033430", \
            "0.010638, 0.019355, 0.036538", \
            "0.011650, 0.021537, 0.042534" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.013786, 0.029968, 0.075578", \
            "0.030045, 0.036635, 0.075783", \
            "0.053284, 0.057518, 0.082726" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.007999, 0.011234, 0.025362", \
            "0.022610, 0.025984, 0.035196", \
            "0.045947, 0.048470, 0.057526" \
          );
        }
      }
    }
  }
}

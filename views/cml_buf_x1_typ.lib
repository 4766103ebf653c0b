/*
 * Pitail cml_buf_x1, corner typ: mos_tt, res_typ, 27 C, VDD 1.2 V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice 45).
 * Netlist: build/pex/cml_buf_x1/cml_buf_x1.spice
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing from VH = 1.1952 V (next to VDD) down to VL = 0.8205 V
 * (swing s = 0.3746 V); they never cross VDD/2, so the usual 50 % of VDD thresholds would
 * never be reached. Every threshold below is a fraction of the swing above VL, given as a
 * percentage of VDD (the Liberty convention), rounded to 0.01 %; the tables were measured at
 * the rounded levels.
 *   delay:       input and output at 0.5 of the swing = 1.00788 V = 83.99 % of VDD
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  0.5 -> 0.9 of the swing = 1.00788 V -> 1.15776 V
 *                = 83.99 % -> 96.48 % of VDD: the upper half, next to VDD, where a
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
  input_threshold_pct_rise : 83.99;
  output_threshold_pct_rise : 83.99;
  slew_lower_threshold_pct_rise : 83.99;
  slew_upper_threshold_pct_rise : 96.48;
  input_threshold_pct_fall : 83.99;
  output_threshold_pct_fall : 83.99;
  slew_lower_threshold_pct_fall : 83.99;
  slew_upper_threshold_pct_fall : 96.48;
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
      capacitance : 0.0106407;
      rise_capacitance : 0.0106309;
      fall_capacitance : 0.0106505;
    }
    pin (inn) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0106407;
      rise_capacitance : 0.0106309;
      fall_capacitance : 0.0106505;
    }
    pin (vbias) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0151147;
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
            "0.012546, 0.019555, 0.038885", \
            "0.011726, 0.020933, 0.040576", \
            "0.011140, 0.021089, 0.042980" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.012805, 0.018678, 0.037396", \
            "0.015036, 0.023362, 0.039985", \
            "0.016239, 0.025975, 0.046618" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.017111, 0.035183, 0.081307", \
            "0.031023, 0.040522, 0.081398", \
            "0.055606, 0.059761, 0.087790" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.008544, 0.011968, 0.026856", \
            "0.022942, 0.026502, 0.035628", \
            "0.045876, 0.048818, 0.058120" \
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
            "0.012551, 0.019560, 0.038890", \
            "0.011741, 0.020948, 0.040591", \
            "0.011170, 0.021119, 0.043010" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.012800, 0.018673, 0.037391", \
            "0.015021, 0.023347, 0.039970", \
            "0.016209, 0.025945, 0.046588" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.017111, 0.035183, 0.081307", \
            "0.031023, 0.040522, 0.081398", \
            "0.055606, 0.059761, 0.087790" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.008544, 0.011968, 0.026856", \
            "0.022942, 0.026502, 0.035628", \
            "0.045876, 0.048818, 0.058120" \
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
            "0.012551, 0.019560, 0.038890", \
            "0.011741, 0.020948, 0.040591", \
            "0.011170, 0.021119, 0.043010" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.012800, 0.018673, 0.037391", \
            "0.015021, 0.023347, 0.039970", \
            "0.016209, 0.025945, 0.046588" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.017111, 0.035183, 0.081307", \
            "0.031023, 0.040522, 0.081398", \
            "0.055606, 0.059761, 0.087790" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.008544, 0.011968, 0.026856", \
            "0.022942, 0.026502, 0.035628", \
            "0.045876, 0.048818, 0.058120" \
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
            "0.012546, 0.019555, 0.038885", \
            "0.011726, 0.020933, 0.040576", \
            "0.011140, 0.021089, 0.042980" \
          );
        }
        cell_fall (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.012805, 0.018678, 0.037396", \
            "0.015036, 0.023362, 0.039985", \
            "0.016239, 0.025975, 0.046618" \
          );
        }
        rise_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.017111, 0.035183, 0.081307", \
            "0.031023, 0.040522, 0.081398", \
            "0.055606, 0.059761, 0.087790" \
          );
        }
        fall_transition (pitail_delay_3x3) {
          index_1 ("0.010000, 0.030000, 0.060000");
          index_2 ("0.0020000, 0.0100000, 0.0300000");
          values ( \
            "0.008544, 0.011968, 0.026856", \
            "0.022942, 0.026502, 0.035628", \
            "0.045876, 0.048818, 0.058120" \
          );
        }
      }
    }
  }
}

library (t) {
  delay_model : table_lookup;
  time_unit : "1ns"; capacitive_load_unit (1,pf); voltage_unit : "1V"; current_unit : "1uA";
  pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  nom_voltage : 3.0; nom_temperature : 125; nom_process : 1;
  cell (xs) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (CI) { direction : input; capacitance : 0.002; }
    pin (S) { direction : output; function : "A^B^CI";
      /* default arc: slowest side state per edge (26T numbers from sidestates.sp, ss 125 C) */
      timing () { related_pin : "A"; timing_sense : non_unate;
        cell_rise (scalar) { values ("0.888"); } rise_transition (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.926"); } fall_transition (scalar) { values ("0.3"); } }
      /* change 1: the fastest side state, written as a when arc (state B=1 CI=1) */
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "B&CI"; sdf_cond : "B==1'b1 && CI==1'b1";
        cell_rise (scalar) { values ("0.681"); } rise_transition (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.542"); } fall_transition (scalar) { values ("0.3"); } }
      timing () { related_pin : "B"; timing_sense : non_unate;
        cell_rise (scalar) { values ("0.9"); } rise_transition (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.9"); } fall_transition (scalar) { values ("0.3"); } }
      timing () { related_pin : "CI"; timing_sense : non_unate;
        cell_rise (scalar) { values ("0.9"); } rise_transition (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.9"); } fall_transition (scalar) { values ("0.3"); } }
    }
  }
}

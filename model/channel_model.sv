`timescale 1ns / 1ps

module channel_model (
    input  logic       inject,      // each rising edge puts charge_fc into the input within 10 ns
    input  real        charge_fc,
    input  real        leakage_na,
    input  logic [4:0] code,
    input  logic       rnd,
    output logic       hit
);
  localparam real STEP_NS = 10.0;
  localparam string POSITIVE [18] = '{
    "csa_gain_mv_fc", "csa_rise_ns", "csa_decay_ns", "shaper_gain_mv_fc", "shaper_tau_ns", "shaper_pz_ns",
    "shaper_clip_mv", "servo_tau_ns", "servo_slew_mv_us", "hold_level_mv", "hold_base_ns", "hold_extension_ns",
    "hold_kick_ns", "hold_longest_ns", "lcc_tau_ns", "lcc_sense_ns", "lcc_slew_na_us", "dac_step_mv"
  };

  real parameter_value[string];
  logic step = 0;
  bit noise_enabled = 1;
  bit loops_frozen = 0;
  integer seed = 1;

  real csa_gain_mv_fc, csa_rise_ns, csa_decay_ns;
  real shaper_gain_mv_fc, shaper_tau_ns, shaper_pz_ns, shaper_clip_mv, baseline_mv, shaper_scale;
  real servo_tau_ns, servo_slew_mv_us;
  real hold_level_mv, hold_kick_fc, hold_kick_ns, hold_base_ns, hold_extension_ns, hold_longest_ns, freeze_extension_ns;
  real lcc_tau_ns, lcc_sense_ns, lcc_slew_na_us, rf_mohm;
  real dac_pedestal_mv, dac_step_mv, dac_half_mv;
  real disc_trip_mv, disc_hysteresis_mv, disc_tau_ns, enc_e;

  real switched_fc, csa_mv, shaper_mv, sink_na, vth_mv, noise_fc, pulse_fc, input_na;
  logic hold, freeze;
  real step_ns = STEP_NS;

  // peak of the csa and shaper for 1 fC at unit gains, stepped as the blocks step
  function automatic real unit_peak();
    real held = 1.0, csa = 0.0, differentiated = 0.0, network, shaped = 0.0, peak = 0.0;
    real decay = $exp(-STEP_NS / csa_decay_ns), rise = $exp(-STEP_NS * $ln(9.0) / csa_rise_ns);
    real shaping = $exp(-STEP_NS / shaper_tau_ns);
    for (int k = 0; k * STEP_NS < 20.0 * shaper_tau_ns + 10.0 * csa_rise_ns; k++) begin
      differentiated = csa + (differentiated - csa) * shaping;
      network = csa - (1.0 - shaper_tau_ns / shaper_pz_ns) * differentiated;
      shaped = -network + (shaped + network) * shaping;
      if (shaped > peak) peak = shaped;
      csa = -held + (csa + held) * rise;
      held = held * decay;
    end
    return peak;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=PATH");
    model_params::load(path, parameter_value);
    void'($value$plusargs("model_seed=%d", seed));
    noise_enabled = !$test$plusargs("model_noise_off");
    loops_frozen = $test$plusargs("model_loops_frozen");

    // gains, times and levels that must be positive; offsets, dac levels and the enc may be zero or signed
    foreach (POSITIVE[i])
      if (!(parameter_value[POSITIVE[i]] > 0.0)) $fatal(1, "model: %s must be positive", POSITIVE[i]);
    if (parameter_value["freeze_extension_ns"] < 0.0) $fatal(1, "model: freeze_extension_ns must not be negative");

    csa_gain_mv_fc = parameter_value["csa_gain_mv_fc"];
    csa_rise_ns = parameter_value["csa_rise_ns"];
    csa_decay_ns = parameter_value["csa_decay_ns"];
    shaper_gain_mv_fc = parameter_value["shaper_gain_mv_fc"];
    shaper_tau_ns = parameter_value["shaper_tau_ns"];
    shaper_pz_ns = parameter_value["shaper_pz_ns"];
    shaper_clip_mv = parameter_value["shaper_clip_mv"];
    baseline_mv = parameter_value["baseline_mv"];
    servo_tau_ns = parameter_value["servo_tau_ns"];
    servo_slew_mv_us = parameter_value["servo_slew_mv_us"];
    hold_level_mv = parameter_value["hold_level_mv"];
    hold_kick_fc = parameter_value["hold_kick_fc"];
    hold_kick_ns = parameter_value["hold_kick_ns"];
    hold_base_ns = parameter_value["hold_base_ns"];
    hold_extension_ns = parameter_value["hold_extension_ns"];
    hold_longest_ns = parameter_value["hold_longest_ns"];
    freeze_extension_ns = parameter_value["freeze_extension_ns"];
    lcc_tau_ns = parameter_value["lcc_tau_ns"];
    lcc_sense_ns = parameter_value["lcc_sense_ns"];
    lcc_slew_na_us = parameter_value["lcc_slew_na_us"];
    dac_pedestal_mv = parameter_value["dac_pedestal_mv"];
    dac_step_mv = parameter_value["dac_step_mv"];
    dac_half_mv = parameter_value["dac_half_mv"];
    disc_trip_mv = parameter_value["disc_trip_mv"];
    disc_hysteresis_mv = parameter_value["disc_hysteresis_mv"];
    disc_tau_ns = parameter_value["disc_tau_ns"];
    enc_e = parameter_value["enc_e"];

    // Rf from the decay and the gain: 1 ns.mV/fC is 1 kOhm
    rf_mohm = csa_decay_ns * csa_gain_mv_fc * 1e-3;
    shaper_scale = shaper_gain_mv_fc / (csa_gain_mv_fc * unit_peak());

    forever #(STEP_NS / 2.0) step = ~step;
  end

  assign input_na = leakage_na - sink_na;
  assign pulse_fc = charge_fc + noise_fc;

  csa_model csa (
      .step, .step_ns, .inject, .charge_fc(pulse_fc), .current_na(input_na), .switched_fc,
      .gain_mv_fc(csa_gain_mv_fc), .rise_ns(csa_rise_ns), .decay_ns(csa_decay_ns), .out_mv(csa_mv));

  leakage_loop_model leakage_loop (
      .step, .step_ns, .csa_mv, .freeze, .stopped(loops_frozen), .leakage_na, .rf_mohm, .tau_ns(lcc_tau_ns),
      .sense_ns(lcc_sense_ns), .slew_na_us(lcc_slew_na_us), .kick_fc(hold_kick_fc), .kick_ns(hold_kick_ns), .sink_na, .switched_fc);

  shaper_model shaper (
      .step, .step_ns, .in_mv(csa_mv), .hold, .stopped(loops_frozen), .scale(shaper_scale), .tau_ns(shaper_tau_ns), .pz_ns(shaper_pz_ns),
      .clip_mv(shaper_clip_mv), .baseline_mv, .servo_tau_ns, .servo_slew_mv_us, .out_mv(shaper_mv));

  hold_model holder (
      .step, .step_ns, .shaper_mv, .level_mv(hold_level_mv), .base_ns(hold_base_ns),
      .extension_ns(hold_extension_ns), .longest_ns(hold_longest_ns), .freeze_extension_ns, .hold, .freeze);

  dac_model dac (
      .code, .rnd, .pedestal_mv(dac_pedestal_mv), .step_mv(dac_step_mv), .half_mv(dac_half_mv), .level_mv(vth_mv));

  noise_model noise (.inject, .enabled(noise_enabled), .seed, .enc_e, .noise_fc);

  discriminator_model discriminator (
      .step, .step_ns, .shaper_mv, .level_mv(vth_mv), .trip_mv(disc_trip_mv),
      .hysteresis_mv(disc_hysteresis_mv), .tau_ns(disc_tau_ns), .hit);
endmodule

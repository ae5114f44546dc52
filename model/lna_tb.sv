`timescale 1ps / 1fs

// Self-checking testbench of the LNA model: sequences of EN, LG, supply and reference, then the
// figures that the characterisation compares with the transistors, printed as "name = value".
// +outside=before or +outside=after sets a carrier off the grid with EN low or high instead, and
// passes only by the model stopping the run.
module lna_tb;

  localparam real Z0 = 50.0;
  localparam real PI = 3.14159265358979;
  localparam real CARRIER = 3.5e9;
  localparam real SMALL = 1e-4;
  localparam int  TONE_SAMPLES = 200;
  localparam real TONE_STEP = 500.0;
  localparam real WAKE_STEP = 100.0;
  localparam int  WAKE_SAMPLES = 4000;
  localparam int  SLOT_SAMPLES = 1000;
  localparam real SWEEP_START = 1e9;
  localparam real SWEEP_STEP = 0.1e9;
  localparam int  SWEEP_POINTS = 91;

  real  vcc, iref, rf_freq, rf_in_re, rf_in_im, rf_out_re, rf_out_im, idd;
  logic en, lg, lg_released, active, probe;
  wire  lg_pin;
  int   failures;
  real  out_re [TONE_SAMPLES], out_im [TONE_SAMPLES], envelope [WAKE_SAMPLES];
  real  sweep_hg [SWEEP_POINTS], sweep_lg [SWEEP_POINTS];
  bit   inputs_known;
  real  supply;
  string envelope_prefix, sweep_path, outside;

  // The pin floats through lg_released because a variable ever assigned z becomes a tristate
  // net in Verilator, which broke the later LG steps there
  assign lg_pin = lg_released ? 1'bz : lg;

  lna dut (
    .vcc, .iref, .en, .lg(lg_pin), .rf_freq, .rf_in_re, .rf_in_im,
    .rf_out_re, .rf_out_im, .idd, .active
  );

  // no unknown output once the inputs are known
  always @(rf_out_re, rf_out_im, idd, active) if (inputs_known) begin
    if (rf_out_re != rf_out_re || rf_out_im != rf_out_im || idd != idd || $isunknown(active)) begin
      $display("FAIL at %0t ps: unknown output (%g, %g, %g, %b)", $time, rf_out_re, rf_out_im, idd, active);
      failures++;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL at %0t ps: %s", $time, what);
      failures++;
    end
  endtask

  function automatic real magnitude();
    return $sqrt(rf_out_re * rf_out_re + rf_out_im * rf_out_im);
  endfunction

  function automatic real dbm(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * Z0) / 1e-3);
  endfunction

  // small-signal gain at one carrier, with the amplifier settled
  task automatic gain_at(input real freq, output real gain_db);
    rf_freq = freq;
    rf_in_re = SMALL;
    rf_in_im = 0.0;
    #1;
    gain_db = 20.0 * $log10(magnitude() / SMALL);
  endtask

  // two tones 20 MHz apart about the carrier, one envelope period of 100 ns; output amplitudes
  // of the tones and third-order products, lower sideband first
  task automatic tone_lines(input real tone_dbm, output real lower, output real upper,
                            output real lower_im3, output real upper_im3);
    real amplitude;

    amplitude = $sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (tone_dbm / 10.0));
    rf_freq = CARRIER;
    for (int n = 0; n < TONE_SAMPLES; n++) begin
      rf_in_re = 2.0 * amplitude * $cos(2.0 * PI * n / TONE_SAMPLES);
      rf_in_im = 0.0;
      #(TONE_STEP);
      out_re[n] = rf_out_re;
      out_im[n] = rf_out_im;
    end

    lower = bin(-1);
    upper = bin(1);
    lower_im3 = bin(-3);
    upper_im3 = bin(3);
  endtask

  // IIP3 from the worse sideband
  task automatic two_tone(input real tone_dbm, output real iip3_dbm, output real tone_gain_db);
    real amplitude;
    real lower, upper, lower_im3, upper_im3;

    amplitude = $sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (tone_dbm / 10.0));
    tone_lines(tone_dbm, lower, upper, lower_im3, upper_im3);
    iip3_dbm = tone_dbm + 0.5 * (dbm(lower) - dbm(lower_im3));
    if (tone_dbm + 0.5 * (dbm(upper) - dbm(upper_im3)) < iip3_dbm)
      iip3_dbm = tone_dbm + 0.5 * (dbm(upper) - dbm(upper_im3));
    check(upper > 0 && lower > 0, "two-tone output has both tones");
    tone_gain_db = 20.0 * $log10(upper / amplitude);
  endtask

  // one DFT bin of the sampled output envelope
  function automatic real bin(input int k);
    real sum_re, sum_im, phase;
    sum_re = 0.0;
    sum_im = 0.0;
    for (int n = 0; n < TONE_SAMPLES; n++) begin
      phase = -2.0 * PI * k * n / TONE_SAMPLES;
      sum_re += out_re[n] * $cos(phase) - out_im[n] * $sin(phase);
      sum_im += out_re[n] * $sin(phase) + out_im[n] * $cos(phase);
    end
    return $sqrt(sum_re * sum_re + sum_im * sum_im) / TONE_SAMPLES;
  endfunction

  // EN low in the given mode for 10 ns with a -30 dBm carrier at the band centre
  task automatic carrier_disabled(input bit mode);
    en = 0;
    lg = mode;
    rf_freq = CARRIER;
    rf_in_re = $sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (-30.0 / 10.0));
    rf_in_im = 0.0;
    #(10e3);
  endtask

  // gain in dB every WAKE_STEP into envelope[0 .. samples - 1]
  task automatic record_envelope(input int samples);
    for (int n = 0; n < samples; n++) begin
      envelope[n] = magnitude() > 0 ? 20.0 * $log10(magnitude() / rf_in_re) : -200.0;
      #(WAKE_STEP);
    end
  endtask

  // the recorded envelope to PREFIX plus suffix, only under +envelope=PREFIX
  task automatic write_envelope(input string suffix, input int samples);
    int file;
    if (envelope_prefix.len() == 0) return;
    file = $fopen({envelope_prefix, suffix}, "w");
    for (int n = 0; n < samples; n++) $fdisplay(file, "%.4f %.6f", n * WAKE_STEP * 1e-3, envelope[n]);
    $fclose(file);
  endtask

  // EN rises with a -30 dBm carrier applied; wake-up is the last time the gain is more than
  // 1 dB from its value at 400 ns, and +envelope=PREFIX writes the envelope for the characterisation
  task automatic wake_up(input bit mode, input string suffix, output real wake_ns, output real gain_db);
    real final_gain;

    carrier_disabled(mode);
    check(magnitude() == 0.0 && active === 0, "no output before EN");

    en = 1;
    #1;
    check(active === 1, "active follows EN");
    record_envelope(WAKE_SAMPLES);
    final_gain = envelope[WAKE_SAMPLES - 1];

    wake_ns = 0.0;
    for (int n = 0; n < WAKE_SAMPLES; n++)
      if (envelope[n] < final_gain - 1.0 || envelope[n] > final_gain + 1.0) wake_ns = n * WAKE_STEP * 1e-3;
    gain_db = final_gain;
    write_envelope(suffix, WAKE_SAMPLES);
  endtask

  // tone and IM3 lines in dBm at one level, named by it (m40 for -40 dBm)
  task automatic print_lines(input real tone_dbm, input string level);
    real lower, upper, lower_im3, upper_im3;

    tone_lines(tone_dbm, lower, upper, lower_im3, upper_im3);
    check(lower_im3 > 0 && upper_im3 > 0, "two-tone output has both third-order products");
    $display("tone_%s_lower_dbm = %.6f", level, dbm(lower));
    $display("tone_%s_upper_dbm = %.6f", level, dbm(upper));
    $display("im3_%s_lower_dbm = %.6f", level, dbm(lower_im3));
    $display("im3_%s_upper_dbm = %.6f", level, dbm(upper_im3));
  endtask

  // settled gain in both modes from 1 to 10 GHz, 100 MHz apart, written under +sweep=PATH;
  // 3.5 GHz is point 25, which must repeat the gains taken there before
  task automatic wide_sweep(input real gain_hg, input real gain_lg);
    int  file;
    real gain;

    // an array element as the output argument crashes Icarus, so each gain goes through gain
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      lg = 0;
      gain_at(SWEEP_START + k * SWEEP_STEP, gain);
      sweep_hg[k] = gain;
      lg = 1;
      gain_at(SWEEP_START + k * SWEEP_STEP, gain);
      sweep_lg[k] = gain;
    end
    lg = 0;
    check(sweep_hg[25] == gain_hg && sweep_lg[25] == gain_lg, "sweep repeats the gains at 3.5 GHz");
    if (sweep_path.len() == 0) return;
    file = $fopen(sweep_path, "w");
    $fdisplay(file, "frequency gain_hg_db gain_lg_db");
    for (int k = 0; k < SWEEP_POINTS; k++)
      $fdisplay(file, "%.6e %.6f %.6f", SWEEP_START + k * SWEEP_STEP, sweep_hg[k], sweep_lg[k]);
    $fclose(file);
  endtask

  // a carrier off the grid with EN low (before) or settled high (after); the model must stop
  task automatic carrier_off_grid();
    if (outside == "after") begin
      en = 1;
      #(1e6);
      check(active === 1, "enabled before the carrier moves");
      rf_freq = 10.5e9;
    end else if (outside == "before") begin
      rf_freq = 0.9e9;
    end else begin
      $fatal(1, "lna_tb: +outside=%s, not before or after", outside);
    end
    #1;
    $display("FAIL at %0t ps: carrier %g Hz off the grid accepted", $time, rf_freq);
    $fatal(1, "lna_tb: the model did not stop");
  endtask

  // EN 500 ns on and 500 ns off with a -30 dBm carrier, then the envelope of the second slot,
  // written for the characterisation under +envelope=PREFIX
  task automatic second_slot(input bit mode, input string suffix);
    carrier_disabled(mode);
    en = 1;
    #(500e3);
    en = 0;
    #1;
    check(magnitude() == 0.0 && active === 0, "no output between the slots");
    #(500e3 - 1);
    en = 1;
    #1;
    check(active === 1, "active follows EN in the second slot");
    record_envelope(SLOT_SAMPLES);
    write_envelope(suffix, SLOT_SAMPLES);
  endtask

  initial begin
    real gain_hg, gain_lg, band_min, step_min, step_max, gain, gain_other, iip3_hg, iip3_lg;
    real wake_hg, wake_lg, wake_gain_hg, wake_gain_lg, gain_before, tone_gain_hg, tone_gain_lg;

    failures = 0;
    if (!$value$plusargs("envelope=%s", envelope_prefix)) envelope_prefix = "";
    if (!$value$plusargs("vcc=%g", supply)) supply = 1.5;
    if (!$value$plusargs("sweep=%s", sweep_path)) sweep_path = "";

    // disabled, then supplied but EN low
    vcc = 0.0;
    iref = 0.0;
    en = 0;
    lg = 0;
    lg_released = 0;
    rf_freq = CARRIER;
    rf_in_re = 0.0;
    rf_in_im = 0.0;
    #1;
    inputs_known = 1;
    check(active === 0 && magnitude() == 0.0 && idd == 0.0, "off without supply");
    vcc = supply;
    iref = 50e-6;
    #1;
    check(active === 0 && idd == 0.0, "off with EN low");
    if ($value$plusargs("outside=%s", outside)) carrier_off_grid();

    // high-gain wake-up, then the settled gain over the band
    wake_up(0, "_hg.txt", wake_hg, wake_gain_hg);
    gain_at(CARRIER, gain_hg);
    check(idd > 0.0, "supply current when enabled");
    band_min = gain_hg;
    step_min = 1e9;
    step_max = -1e9;
    for (int k = 0; k <= 10; k++) begin
      gain_at(3.3e9 + k * 0.05e9, gain);
      if (gain < band_min) band_min = gain;
    end

    // mode change while enabled, both ways
    gain_at(CARRIER, gain_before);
    lg = 1;
    #1;
    gain_at(CARRIER, gain_lg);
    check(gain_lg < gain_before, "LG lowers the gain while enabled");
    for (int k = 0; k <= 10; k++) begin
      gain_at(3.3e9 + k * 0.05e9, gain);
      lg = 0;
      gain_at(3.3e9 + k * 0.05e9, gain_other);
      lg = 1;
      #1;
      if (gain_other - gain < step_min) step_min = gain_other - gain;
      if (gain_other - gain > step_max) step_max = gain_other - gain;
    end
    lg = 0;
    gain_at(CARRIER, gain);
    check(gain == gain_hg, "high gain restored after a mode change");
    wide_sweep(gain_hg, gain_lg);
    gain_at(CARRIER, gain);
    check(gain == gain_hg, "high gain at the carrier after the sweep");

    // distortion in both modes at the specification's tone levels
    two_tone(-30.0, iip3_hg, tone_gain_hg);
    lg = 1;
    #1;
    two_tone(-20.0, iip3_lg, tone_gain_lg);
    lg = 0;
    if (dut.dynamics_known) begin
      check(tone_gain_hg < gain_hg && tone_gain_lg < gain_lg, "the cubic compresses");
      check(iip3_hg > dut.iip3_dbm[0] - 0.1 && iip3_hg < dut.iip3_dbm[0] + 0.1, "high-gain IIP3 as characterised");
      check(iip3_lg > dut.iip3_dbm[1] - 0.1 && iip3_lg < dut.iip3_dbm[1] + 0.1, "low-gain IIP3 as characterised");
    end

    // two-tone lines in high gain off the level that the IIP3 parameter came from
    if (dut.dynamics_known) begin
      print_lines(-40.0, "m40");
      print_lines(-20.0, "m20");
    end

    // EN falling, then supply and reference lost while enabled
    gain_at(CARRIER, gain);
    en = 0;
    #1;
    check(magnitude() == 0.0 && active === 0 && idd == 0.0, "off at once when EN falls");
    en = 1;
    #(1e6);
    vcc = 0.0;
    #1;
    check(magnitude() == 0.0 && active === 0, "off when VCC is lost");
    vcc = supply;
    iref = 0.0;
    #1;
    check(magnitude() == 0.0 && active === 0, "off when IREF is lost");
    iref = 50e-6;
    #(1e6);
    gain_at(CARRIER, gain);
    check(gain > gain_hg - 0.01 && gain < gain_hg + 0.01, "awake again after the reference returns");

    // LG undriven or unknown is ignored while EN is low, like the transistors do; unknown EN, or
    // unknown LG with EN high, is flagged and not hidden. A two-state simulator (Verilator)
    // cannot drive either.
    probe = 1'bx;
    if ($isunknown(probe)) begin
      en = 0;
      rf_in_re = SMALL;
      lg_released = 1;
      #1;
      check(lg_pin === 1'bz, "LG released");
      check(active === 0 && magnitude() == 0.0 && idd == 0.0, "off and finite with EN low and LG at z");
      lg_released = 0;
      lg = 1'bx;
      #1;
      check(active === 0 && magnitude() == 0.0 && idd == 0.0, "off and finite with EN low and LG at x");
      inputs_known = 0;
      en = 1;
      #1;
      check($isunknown(active) && rf_out_re != rf_out_re, "unknown LG with EN high gives unknown outputs");
      en = 1'bx;
      lg = 0;
      #1;
      check($isunknown(active) && rf_out_re != rf_out_re, "unknown EN gives unknown outputs");
      en = 0;
      #1;
      inputs_known = 1;
    end else begin
      $display("note: two-state simulator, unknown EN and LG not tried");
    end

    // low-gain wake-up, then high gain in the second slot of an EN pattern
    wake_up(1, "_lg.txt", wake_lg, wake_gain_lg);
    second_slot(0, "_slot_hg.txt");

    $display("gain_hg_db = %.6f", gain_hg);
    $display("gain_lg_db = %.6f", gain_lg);
    $display("s21_hg_min_db = %.6f", band_min);
    $display("gain_step_min_db = %.6f", step_min);
    $display("gain_step_max_db = %.6f", step_max);
    $display("iip3_hg_dbm = %.6f", iip3_hg);
    $display("iip3_lg_dbm = %.6f", iip3_lg);
    $display("wake_hg_ns = %.3f", wake_hg);
    $display("wake_lg_ns = %.3f", wake_lg);
    $display("wake_gain_hg_db = %.6f", wake_gain_hg);
    $display("wake_gain_lg_db = %.6f", wake_gain_lg);
    $display("p_mw = %.6f", idd * vcc * 1e3);
    $display("checks_failed = %0d", failures);
    if (failures != 0) $fatal(1, "lna_tb: %0d checks failed", failures);
    $finish;
  end

endmodule

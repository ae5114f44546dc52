`timescale 1ps / 1fs

// Real-number model of the 3.3 to 3.8 GHz LNA for the receiver's chip simulations. RF in and out
// are complex envelopes (peak volts) about the carrier rf_freq: rf_in is the wave incident from a
// 50 ohm source at RFIN and rf_out the wave into a 50 ohm load at RFOUT, so rf_out = S21 rf_in for
// small signals. S21 is composed at the carrier from the block parameters of a characterisation
// run (input stage, tank and tap, gain switch) on a grid from 1 to 10 GHz, a cubic term gives each
// mode's IIP3, and a delay, a rise, an overshoot and a settling after EN give the wake-up. A
// carrier off the grid stops the simulation, and LG counts only while EN is high.
module lna #(
  parameter PARAMS = "model/params/tt.params"
) (
  input  real  vcc,
  input  real  iref,
  input  logic en,
  input  logic lg,
  input  real  rf_freq,
  input  real  rf_in_re,
  input  real  rf_in_im,
  output real  rf_out_re,
  output real  rf_out_im,
  output real  idd,
  output logic active
);

  localparam int  FREQS = 181;
  localparam real Z0 = 50.0;
  localparam real VCC_PRESENT = 1.0;
  localparam real IREF_PRESENT = 25e-6;
  localparam real WAKE_STEP = 100.0;

  // Icarus has no unpacked structs, so a complex number is two doubles in 128 bits
  typedef logic [127:0] complex_t;

  function automatic complex_t cx(input real re_part, input real im_part);
    return {$realtobits(re_part), $realtobits(im_part)};
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t cadd(input complex_t a, input complex_t b);
    return cx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t csub(input complex_t a, input complex_t b);
    return cx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t cmul(input complex_t a, input complex_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t cdiv(input complex_t a, input complex_t b);
    real norm;
    norm = re(b) * re(b) + im(b) * im(b);
    return cx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
  endfunction

  function automatic complex_t lerp(input complex_t a, input complex_t b, input real t);
    return cx(re(a) + t * (re(b) - re(a)), im(a) + t * (im(b) - im(a)));
  endfunction

  // block parameters against frequency
  complex_t y_bb [FREQS], y_bc [FREQS], y_cb [FREQS], y_cc [FREQS], j_b [FREQS], j_c [FREQS];
  complex_t y_load [FREQS], tap [FREQS];
  complex_t sw_bb [2][FREQS], sw_bc [2][FREQS], sw_cb [2][FREQS], sw_cc [2][FREQS];

  // scalar parameters; index 0 is high gain, 1 low gain
  real f_start, f_step, idd_on;
  real iip3_dbm [2], wake_delay [2], wake_rise [2], wake_bump [2], wake_bump_time [2], wake_slow [2],
       wake_slow_time [2];
  bit  dynamics_known, ready;

  // whitespace-separated fields of a line, since simulators differ in what $sscanf returns
  function automatic int fields(input string line);
    bit  in_field;
    byte character;
    fields = 0;
    in_field = 0;
    for (int i = 0; i < line.len(); i++) begin
      character = line[i];
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) in_field = 0;
      else if (!in_field) begin
        in_field = 1;
        fields++;
      end
    end
  endfunction

  // reading the parameter file
  initial begin
    string path, line, name, word;
    int    file, count, seen;
    real   a, b, c;

    path = PARAMS;
    void'($value$plusargs("lna_params=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lna: cannot open the parameter file %s", path);

    seen = 0;
    dynamics_known = 0;
    while ($fgets(line, file) != 0) begin
      count = fields(line);
      if (count == 0) continue;
      void'($sscanf(line, "%s", name));
      if (name.substr(0, 0) == "#") continue;
      if (count == 4) void'($sscanf(line, "%s %g %g %g", name, a, b, c));
      if (count == 2) void'($sscanf(line, "%s %g", name, a));
      if (name == "kind") begin
        void'($sscanf(line, "%s %s", name, word));
        dynamics_known = word == "full";
        continue;
      end
      if (name == "corner") continue;
      if (count == 4) begin
        if (a < 0 || a >= FREQS || a != $rtoi(a)) $fatal(1, "lna: %s: bad index in '%s'", path, line);
        seen++;
        if (name == "y_bb") y_bb[$rtoi(a)] = cx(b, c);
        else if (name == "y_bc") y_bc[$rtoi(a)] = cx(b, c);
        else if (name == "y_cb") y_cb[$rtoi(a)] = cx(b, c);
        else if (name == "y_cc") y_cc[$rtoi(a)] = cx(b, c);
        else if (name == "j_b") j_b[$rtoi(a)] = cx(b, c);
        else if (name == "j_c") j_c[$rtoi(a)] = cx(b, c);
        else if (name == "y_load") y_load[$rtoi(a)] = cx(b, c);
        else if (name == "tap") tap[$rtoi(a)] = cx(b, c);
        else if (name == "sw_hg_bb") sw_bb[0][$rtoi(a)] = cx(b, c);
        else if (name == "sw_hg_bc") sw_bc[0][$rtoi(a)] = cx(b, c);
        else if (name == "sw_hg_cb") sw_cb[0][$rtoi(a)] = cx(b, c);
        else if (name == "sw_hg_cc") sw_cc[0][$rtoi(a)] = cx(b, c);
        else if (name == "sw_lg_bb") sw_bb[1][$rtoi(a)] = cx(b, c);
        else if (name == "sw_lg_bc") sw_bc[1][$rtoi(a)] = cx(b, c);
        else if (name == "sw_lg_cb") sw_cb[1][$rtoi(a)] = cx(b, c);
        else if (name == "sw_lg_cc") sw_cc[1][$rtoi(a)] = cx(b, c);
        else $fatal(1, "lna: %s: unknown table '%s'", path, name);
      end else if (count == 2) begin
        seen++;
        if (name == "f_start") f_start = a;
        else if (name == "f_step") f_step = a;
        else if (name == "idd_on") idd_on = a;
        else if (name == "iip3_hg_dbm") iip3_dbm[0] = a;
        else if (name == "iip3_lg_dbm") iip3_dbm[1] = a;
        else if (name == "wake_delay_hg") wake_delay[0] = a * 1e3;
        else if (name == "wake_rise_hg") wake_rise[0] = a * 1e3;
        else if (name == "wake_bump_hg") wake_bump[0] = a;
        else if (name == "wake_bump_time_hg") wake_bump_time[0] = a * 1e3;
        else if (name == "wake_slow_hg") wake_slow[0] = a;
        else if (name == "wake_slow_time_hg") wake_slow_time[0] = a * 1e3;
        else if (name == "wake_delay_lg") wake_delay[1] = a * 1e3;
        else if (name == "wake_rise_lg") wake_rise[1] = a * 1e3;
        else if (name == "wake_bump_lg") wake_bump[1] = a;
        else if (name == "wake_bump_time_lg") wake_bump_time[1] = a * 1e3;
        else if (name == "wake_slow_lg") wake_slow[1] = a;
        else if (name == "wake_slow_time_lg") wake_slow_time[1] = a * 1e3;
        else $fatal(1, "lna: %s: unknown parameter '%s'", path, name);
      end else begin
        $fatal(1, "lna: %s: cannot read '%s'", path, line);
      end
    end
    $fclose(file);

    // 16 tables and 3 scalars, and 14 more for distortion and wake-up
    if (seen != 16 * FREQS + 3 + (dynamics_known ? 14 : 0))
      $fatal(1, "lna: %s holds %0d values, not a whole parameter set", path, seen);
    if (!dynamics_known)
      $warning("lna: %s has the gain only; no distortion and an immediate wake-up", path);

    // a carrier given at time 0 or in its declaration can come before the parameters; 0 Hz is unset
    if (rf_freq != 0.0 && !on_grid(rf_freq)) off_grid();
    ready = 1;
  end

  function automatic real f_stop();
    return f_start + (FREQS - 1) * f_step;
  endfunction

  // a millionth of a step of slack, so that the grid's own end points pass
  function automatic bit on_grid(input real freq);
    return freq >= f_start - 1e-6 * f_step && freq <= f_stop() + 1e-6 * f_step;
  endfunction

  function automatic void off_grid();
    $fatal(1, "lna: carrier %g Hz outside the characterised %g to %g Hz", rf_freq, f_start, f_stop());
  endfunction

  // S21 at the carrier: Kirchhoff at base and coll with the gain switch across them,
  // the tank and tap at coll, and the tap's transfer to RFOUT
  function automatic complex_t s21(input real freq, input bit mode);
    real      position, t;
    int       k;
    complex_t base_node, coll_node, forward, reverse, v_coll;

    position = (freq - f_start) / f_step;
    position = position < 0 ? 0 : position > FREQS - 1 ? FREQS - 1 : position;
    k = $rtoi(position);
    k = k > FREQS - 2 ? FREQS - 2 : k;
    t = position - k;

    base_node = cadd(lerp(y_bb[k], y_bb[k + 1], t), lerp(sw_bb[mode][k], sw_bb[mode][k + 1], t));
    coll_node = cadd(cadd(lerp(y_cc[k], y_cc[k + 1], t), lerp(sw_cc[mode][k], sw_cc[mode][k + 1], t)),
                     lerp(y_load[k], y_load[k + 1], t));
    forward = cadd(lerp(y_cb[k], y_cb[k + 1], t), lerp(sw_cb[mode][k], sw_cb[mode][k + 1], t));
    reverse = cadd(lerp(y_bc[k], y_bc[k + 1], t), lerp(sw_bc[mode][k], sw_bc[mode][k + 1], t));

    // coll voltage for 1 V of source EMF, then the wave into the load for 1 V incident
    v_coll = cdiv(csub(cmul(base_node, lerp(j_c[k], j_c[k + 1], t)),
                       cmul(forward, lerp(j_b[k], j_b[k + 1], t))),
                  csub(cmul(base_node, coll_node), cmul(reverse, forward)));
    return cmul(cx(2.0, 0.0), cmul(lerp(tap[k], tap[k + 1], t), v_coll));
  endfunction

  // no gain for a delay after EN, then a two-pole rise, an overshoot bump and a settling term
  function automatic real wake_factor(input real since, input bit mode);
    real x, rise, settling;
    if (!dynamics_known) return 1.0;
    if (since < wake_delay[mode]) return 0.0;
    x = since - wake_delay[mode];
    rise = 1.0 - (1.0 + x / wake_rise[mode]) * $exp(-x / wake_rise[mode]);
    settling = 1.0 + wake_bump[mode] * x / wake_bump_time[mode] * $exp(1.0 - x / wake_bump_time[mode])
             + wake_slow[mode] * $exp(-x / wake_slow_time[mode]);
    return rise * (settling > 0.0 ? settling : 0.0);
  endfunction

  // enable, supply and reference
  logic on, unknown;
  real  wake, woke_at;
  bit   warned_supply, warned_mode;

  // The transistors ignore LG while disabled, so an undriven LG with EN low is not an error.
  assign unknown = $isunknown(en) || (en === 1'b1 && $isunknown(lg));
  assign on = !unknown && en && vcc >= VCC_PRESENT && iref >= IREF_PRESENT;

  always begin
    wait (on);
    woke_at = $realtime;
    wake = wake_factor(0.0, lg);
    while (on && $realtime - woke_at < wake_delay[lg] + 12.0 * (wake_rise[lg] + wake_bump_time[lg] + wake_slow_time[lg])) begin
      #(WAKE_STEP);
      if (on) wake = wake_factor($realtime - woke_at, lg);
    end
    if (on) wake = 1.0;
    wait (!on);
  end

  always @(on) if (!on) wake = 0.0;

  // warnings, once each
  always @(lg) if (on && !warned_mode) begin
    $warning("lna: LG changed while enabled; the model switches at once, the transistors take the gate's settling");
    warned_mode = 1;
  end

  always @(vcc, iref) if (en === 1 && vcc >= VCC_PRESENT && iref >= IREF_PRESENT && !warned_supply
                          && (vcc < 1.35 || vcc > 1.65 || iref < 45e-6 || iref > 55e-6)) begin
    $warning("lna: VCC %g V or IREF %g A outside the specification's range; gain taken as characterised", vcc, iref);
    warned_supply = 1;
  end

  // Carrier off the grid, enabled or not. 0 Hz is no carrier, which stops the model only when
  // enabled, since Verilator runs this block once at time 0 with the carrier still unset.
  always @(rf_freq) if (ready && rf_freq != 0.0 && !on_grid(rf_freq)) off_grid();

  // output wave: linear gain, cubic compression up to its peak, wake-up factor
  always @* begin
    complex_t gain;
    real      power, cubic, peak, scale;

    if (unknown) begin
      rf_out_re = 0.0 / 0.0;
      rf_out_im = 0.0 / 0.0;
      idd = 0.0 / 0.0;
      active = 1'bx;
    end else if (!on || !ready) begin
      rf_out_re = 0.0;
      rf_out_im = 0.0;
      idd = 0.0;
      active = 0;
    end else begin
      // also a carrier never set
      if (!on_grid(rf_freq)) off_grid();
      gain = s21(rf_freq, lg);

      // c = 1 / (2 Z0 P_IIP3) in 1/V^2 of incident wave, so two tones of A volts give IM3 of c A^3
      power = rf_in_re * rf_in_re + rf_in_im * rf_in_im;
      cubic = dynamics_known ? 1.0 / (2.0 * Z0 * 1e-3 * 10.0 ** (iip3_dbm[lg] / 10.0)) : 0.0;
      peak = cubic > 0 ? 1.0 / (3.0 * cubic) : 0.0;
      scale = cubic == 0 || power <= peak ? 1.0 - cubic * power : (2.0 / 3.0) * $sqrt(peak / power);

      rf_out_re = wake * scale * (re(gain) * rf_in_re - im(gain) * rf_in_im);
      rf_out_im = wake * scale * (re(gain) * rf_in_im + im(gain) * rf_in_re);
      idd = idd_on;
      active = 1;
    end
  end

endmodule

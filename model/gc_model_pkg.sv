// gullclock model tables and noise

package gc_model_pkg;

  localparam int BANDS = 32;
  localparam int TRIM_CODES = 512;
  localparam int FLICKER_SECTIONS = 10;

  // Normal draws from a seeded xorshift64* stream, so every run repeats exactly
  class normal_source;
    longint unsigned state;
    bit              have_spare;
    real             spare;

    function new(longint unsigned seed);
      state = seed ^ 64'h9e37_79b9_7f4a_7c15;
      if (state == 0) state = 64'h1;
      have_spare = 0;
    endfunction

    function real uniform();
      longint unsigned mixed;
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      mixed = state * 64'h2545_f491_4f6c_dd1d;
      return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller in pairs
    function real draw();
      real radius, angle;
      if (have_spare) begin
        have_spare = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * 3.14159265358979 * uniform();
      spare = radius * $sin(angle);
      have_spare = 1;
      return radius * $cos(angle);
    endfunction
  endclass

  // 1/f period noise as a bank of first-order sections four times apart in corner frequency.
  // Equal variance per section gives a 1/f density between the lowest and highest corners.
  // The scale is set so that the change from one reference cycle to the next has the rms given.
  class flicker_source;
    normal_source source;
    real          pole[FLICKER_SECTIONS];
    real          drive[FLICKER_SECTIONS];
    real          level[FLICKER_SECTIONS];

    function new(longint unsigned seed, real rms_change_ps, real ref_period_ps);
      real corner_hz, variance, change_sum;
      source = new(seed);
      change_sum = 0.0;
      corner_hz = 300.0;
      for (int i = 0; i < FLICKER_SECTIONS; i++) begin
        pole[i] = $exp(-2.0 * 3.14159265358979 * corner_hz * ref_period_ps * 1.0e-12);
        change_sum += 2.0 * (1.0 - pole[i]);
        corner_hz *= 4.0;
      end
      variance = rms_change_ps * rms_change_ps / change_sum;
      for (int i = 0; i < FLICKER_SECTIONS; i++) begin
        drive[i] = $sqrt(variance * (1.0 - pole[i] * pole[i]));
        level[i] = $sqrt(variance) * source.draw();
      end
    endfunction

    function real next();
      real sum = 0.0;
      for (int i = 0; i < FLICKER_SECTIONS; i++) begin
        level[i] = pole[i] * level[i] + drive[i] * source.draw();
        sum += level[i];
      end
      return sum;
    endfunction
  endclass

  // Parameters as model/params.py writes them, in that order
  class model_params;
    string corner;
    real   vdd, temp_c, ref_period_ps;
    int    n;
    real   div_delay_ps, bbpd_offset_ps, apd_offset_ps, mux_residue_ps, injection_carry;
    real   ref_path_ps;
    real   ring_thermal_ps, ring_flicker_ps, ref_jitter_ps;
    real   sel_open_ps, sel_close_ps, fb_high_ui;
    real   bbpd_hysteresis_ps;
    real   kick_2048_up_ps, kick_2048_down_ps, kick_1024_up_ps, kick_1024_down_ps;
    real   div_delay_tc, ref_path_tc, bbpd_offset_tc, apd_offset_tc;
    real   temp_end[2];
    real   period_ps[2][BANDS][3];
    real   dly_ps[TRIM_CODES];

    function automatic real take(int fd, string name);
      real value;
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model table ends before %s", name);
      return value;
    endfunction

    function automatic void load(string path);
      int fd;
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "cannot open model table %s", path);
      if ($fscanf(fd, "%s", corner) != 1) $fatal(1, "model table %s has no corner", path);
      vdd = take(fd, "vdd");
      temp_c = take(fd, "temp_c");
      n = int'(take(fd, "n"));
      ref_period_ps = take(fd, "ref_period_ps");
      div_delay_ps = take(fd, "div_delay_ps");
      bbpd_offset_ps = take(fd, "bbpd_offset_ps");
      apd_offset_ps = take(fd, "apd_offset_ps");
      mux_residue_ps = take(fd, "mux_residue_ps");
      injection_carry = take(fd, "injection_carry");
      ref_path_ps = take(fd, "ref_path_ps");
      ring_thermal_ps = take(fd, "ring_thermal_ps");
      ring_flicker_ps = take(fd, "ring_flicker_ps");
      ref_jitter_ps = take(fd, "ref_jitter_ps");
      sel_open_ps = take(fd, "sel_open_ps");
      sel_close_ps = take(fd, "sel_close_ps");
      fb_high_ui = take(fd, "fb_high_ui");
      bbpd_hysteresis_ps = take(fd, "bbpd_hysteresis_ps");
      kick_2048_up_ps = take(fd, "kick_2048_up_ps");
      kick_2048_down_ps = take(fd, "kick_2048_down_ps");
      kick_1024_up_ps = take(fd, "kick_1024_up_ps");
      kick_1024_down_ps = take(fd, "kick_1024_down_ps");
      div_delay_tc = take(fd, "div_delay_tc");
      ref_path_tc = take(fd, "ref_path_tc");
      bbpd_offset_tc = take(fd, "bbpd_offset_tc");
      apd_offset_tc = take(fd, "apd_offset_tc");
      for (int t = 0; t < 2; t++) temp_end[t] = take(fd, "temperatures");
      for (int t = 0; t < 2; t++)
        for (int b = 0; b < BANDS; b++)
          for (int p = 0; p < 3; p++) period_ps[t][b][p] = take(fd, "dco periods");
      for (int c = 0; c < TRIM_CODES; c++) dly_ps[c] = take(fd, "delay line");
      $fclose(fd);
    endfunction

    // T(band, fine, temperature): quadratic in fine through codes 0, 2048 and 4095, linear in
    // temperature between the two ends (and beyond them)
    function automatic real period(int band, int fine, real temp);
      real x, at_end[2], weight;
      x = real'(fine);
      for (int t = 0; t < 2; t++)
        at_end[t] = period_ps[t][band][0] * (x - 2048.0) * (x - 4095.0) / (2048.0 * 4095.0)
                  - period_ps[t][band][1] * x * (x - 4095.0) / (2048.0 * 2047.0)
                  + period_ps[t][band][2] * x * (x - 2048.0) / (4095.0 * 2047.0);
      weight = (temp - temp_end[0]) / (temp_end[1] - temp_end[0]);
      return at_end[0] + weight * (at_end[1] - at_end[0]);
    endfunction

    // Phase kick of a fine change: the 2048 carry, else a 1024 carry (1024 or 3072), else none
    function automatic real kick(int from, int to);
      if (from == to) return 0.0;
      if ((from < 2048) != (to < 2048)) return (to > from) ? kick_2048_up_ps : kick_2048_down_ps;
      if ((from >> 10) != (to >> 10)) return (to > from) ? kick_1024_up_ps : kick_1024_down_ps;
      return 0.0;
    endfunction

    // Delays and offsets at a temperature, linear from their value at the table's own
    function automatic real div_delay(real temp);
      return div_delay_ps + div_delay_tc * (temp - temp_c);
    endfunction

    function automatic real ref_path(real temp);
      return ref_path_ps + ref_path_tc * (temp - temp_c);
    endfunction

    function automatic real bbpd_offset(real temp);
      return bbpd_offset_ps + bbpd_offset_tc * (temp - temp_c);
    endfunction

    function automatic real apd_offset(real temp);
      return apd_offset_ps + apd_offset_tc * (temp - temp_c);
    endfunction
  endclass

endpackage

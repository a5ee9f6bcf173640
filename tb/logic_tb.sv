`timescale 1ns/1ps

// Closed-loop testbench of annlock_logic around a behavioural DCO, divider and detector.

module logic_tb;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_DIV    = 3'd1;
  localparam logic [2:0] ADDR_GAIN   = 3'd2;
  localparam logic [2:0] ADDR_BAND   = 3'd3;
  localparam logic [2:0] ADDR_PRESET = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_CODES  = 3'd6;
  localparam logic [2:0] ADDR_RATIO  = 3'd7;

  localparam int MODE_AUTO   = 0;
  localparam int MODE_DCO    = 1;
  localparam int MODE_PRESET = 2;

  localparam logic [15:0] GAIN_RESET = 16'h0578;
  localparam int          BIAS_CYCLES = 75;

  localparam int RESET       = 0;
  localparam int BIAS_WAIT   = 1;
  localparam int BAND_SEARCH = 2;
  localparam int ACQUIRE     = 3;
  localparam int TRACK       = 4;
  localparam int LOCKED      = 5;
  localparam int CAL_FAIL    = 6;

  // DUT
  logic        rst_n  = 1'b1;
  logic        ref_ck = 1'b0;
  logic        dsp_ck = 1'b0;
  logic        bb_d   = 1'b0;
  logic        bb_t   = 1'b0;
  logic [2:0]  addr   = 3'd0;
  logic [15:0] wdata  = 16'd0;
  logic        we     = 1'b0;
  logic [15:0] rdata;
  logic [7:0]  coarse;
  logic [14:0] fine_t;
  logic [1:0]  fine_b;
  logic [3:0]  div_p;
  logic        div_ext;
  logic        align;
  logic        bias_en;
  logic        lock;

  annlock_logic dut (
    .rst_n(rst_n), .ref_ck(ref_ck), .dsp_ck(dsp_ck), .bb_d(bb_d), .bb_t(bb_t),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .coarse(coarse), .fine_t(fine_t), .fine_b(fine_b),
    .div_p(div_p), .div_ext(div_ext), .align(align), .bias_en(bias_en), .lock(lock)
  );

  // OSCILLATOR MODEL SETTINGS
  // f = scale (F0 + A x + B x^2) + offset in MHz, x = 32 coarse + fine (+ carry_extra above
  // carry_code). f(0, 0) is 480 MHz and f(255, 63) 1300 MHz at scale 1.
  real    f0_mhz        = 480.0;
  real    a_mhz         = 0.12;
  real    b_mhz         = -2.467e-6;
  real    freq_scale    = 1.0;
  real    offset_mhz    = 0.0;
  real    ramp_mhz_us   = 0.0;      // offset slope while the ramp runs
  integer carry_code    = 256;
  real    carry_extra   = 0.0;      // fine codes added to every coarse code from carry_code up
  real    code_delay_ns = 2.0;      // code outputs to the oscillator frequency
  real    bias_tau_ns   = 200.0;    // bias settling after bias_en rises
  real    sigma_ps      = 10.0;     // detector input jitter
  bit     dco_stop      = 1'b0;
  bit     detector_hold = 1'b0;     // no decision leaves the detector
  integer forced_permille = -1;     // 0 to 1000: decisions drawn up at this rate, not from the phase
  bit     ref_stop      = 1'b0;
  integer seed;

  // settings written to the DUT, for the reference integrator
  bit     kp_auto_set  = 1'b1;
  integer kp_log2_set  = 0;
  integer ki_shift_set = 7;
  integer preset_set   = 32;
  integer band_set     = 128;

  bit trace = 1'b0;

  // OUTPUT DECODE
  function automatic integer popcount15(input logic [14:0] v);
    popcount15 = 0;
    for (int k = 0; k < 15; k++)
      popcount15 += v[k];
  endfunction

  function automatic integer fine_code();
    fine_code = 4 * popcount15(fine_t) + fine_b;
  endfunction

  function automatic bit thermometer_valid();
    thermometer_valid = fine_t === (15'h7fff >> (15 - popcount15(fine_t)));
  endfunction

  function automatic integer divider_modulus();
    divider_modulus = div_ext ? 8 + div_p : 16 + div_p;
  endfunction

  // REFERENCE CLOCK
  realtime ref_rise = 0.0;
  integer  ref_edges = 0;

  always #10 if (!ref_stop) ref_ck = !ref_ck;

  always @(posedge ref_ck) begin
    ref_rise = $realtime;
    ref_edges = ref_edges + 1;
  end

  // DCO
  // Edge times are accumulated as reals and each delay is taken from the absolute time, so the
  // 1 ps rounding of a delay never accumulates into a frequency error. Only rising edges are
  // events, because every divider counts them.
  integer  coarse_late = 128;
  integer  fine_late = 32;
  realtime bias_rise = 0.0;
  real     dco_edge;
  real     frequency_mhz;
  integer  dco_edges = 0;

  always @(coarse or fine_t or fine_b) begin : code_delay
    integer c;
    integer f;
    c = coarse;
    f = fine_code();
    coarse_late <= #(code_delay_ns) c;
    fine_late <= #(code_delay_ns) f;
  end

  always @(posedge bias_en)
    bias_rise = $realtime;

  function automatic real model_frequency(input integer c, input integer f, input real t);
    real x;
    real settle;
    x = 32.0 * c + f + (c >= carry_code ? carry_extra : 0.0);
    settle = bias_tau_ns > 0.0 ? 1.0 - $exp(-(t - bias_rise) / bias_tau_ns) : 1.0;
    model_frequency = settle * (freq_scale * (f0_mhz + a_mhz * x + b_mhz * x * x) + offset_mhz);
  endfunction

  initial
    forever begin
      wait (bias_en === 1'b1 && !dco_stop);
      #0.001;
      // The ring starts once its current is a third of its final value.
      while (bias_en === 1'b1 && !dco_stop
             && model_frequency(coarse_late, fine_late, $realtime) < 0.3 * model_frequency(coarse_late, fine_late, 1.0e9))
        #1;
      dco_edge = $realtime;
      while (bias_en === 1'b1 && !dco_stop) begin
        frequency_mhz = model_frequency(coarse_late, fine_late, $realtime);
        if (frequency_mhz < 100.0 || frequency_mhz > 2500.0) begin
          $display("ABORT DCO frequency %f MHz out of the model's range", frequency_mhz);
          $fatal(1);
        end
        dco_edge = dco_edge + 1.0e3 / frequency_mhz;
        offset_mhz = offset_mhz + ramp_mhz_us * 1.0 / frequency_mhz;
        #(dco_edge - $realtime) dco_rise();
      end
    end

  // DIVIDERS
  integer dsp_count = 0;
  integer fb_count  = 0;

  task automatic dco_rise();
    dco_edges = dco_edges + 1;
    dsp_count = dsp_count + 1;
    if (dsp_count == 4) begin
      dsp_count = 0;
      dsp_ck = !dsp_ck;
    end
    if (align === 1'b1)
      fb_count = 0;
    else begin
      fb_count = fb_count + 1;
      if (fb_count >= divider_modulus()) begin
        fb_count = 0;
        detect();
      end
    end
  endtask

  // DETECTOR AND RETIMING
  // phase_ns is the feedback edge less the nearest reference edge, so positive means fb late and
  // the oscillator must speed up.
  logic    q_det = 1'b0;
  logic    t_det = 1'b0;
  integer  fb_edges = 0;
  real     phase_ns = 0.0;
  real     phase_max = 0.0;
  real     phase_min = 0.0;
  realtime align_fall = 0.0;
  bit      q_aligned = 1'b0;      // decision made after the last align fell

  task automatic detect();
    phase_ns = $realtime - ref_rise;
    if (phase_ns > 10.0)
      phase_ns = phase_ns - 20.0;
    if (phase_ns > phase_max)
      phase_max = phase_ns;
    if (phase_ns < phase_min)
      phase_min = phase_ns;
    fb_edges = fb_edges + 1;
    if (detector_hold)
      return;
    if (forced_permille >= 0)
      q_det <= #0.30 $dist_uniform(seed, 0, 999) < forced_permille;
    else
      q_det <= #0.30 phase_ns + 1.0e-6 * sigma_ps * $dist_normal(seed, 0, 1000) > 0.0;
    q_aligned <= #0.30 align_fall > 0.0;
    t_det <= #0.35 !t_det;
  endtask

  always @(negedge align)
    align_fall = $realtime;

  integer falling_index = 0;
  integer last_decision_index = -10;
  integer decisions = 0;
  integer decisions_up = 0;
  integer adjacent = 0;
  bit     pending = 1'b0;
  bit     pending_up = 1'b0;
  bit     pending_aligned = 1'b0;

  always @(negedge dsp_ck) begin
    falling_index = falling_index + 1;
    if (t_det !== bb_t) begin
      decisions = decisions + 1;
      decisions_up = decisions_up + q_det;
      if (falling_index == last_decision_index + 1)
        adjacent = adjacent + 1;
      last_decision_index = falling_index;
      pending = 1'b1;
      pending_up = q_det;
      pending_aligned = q_aligned;
    end
    bb_d <= #0.1 q_det;
    bb_t <= #0.1 t_det;
  end

  // REFERENCE FILTER
  // The plan's filter in real arithmetic. With kp_auto = 0 the final gear is the integer one:
  // I_e = sat(I + e Ki), code_e = floor(I_e) + e p with p = min(Kp, floor(I_e), 63 - floor(I_e)).
  // With kp_auto = 1 it is the fractional one: Kp = kp8 / 8 and Ki = kp8 / 1024 with kp8 from the
  // coarse code, and T = I_e + e Kp, clamped to 0 to 63, is held between decisions. On every rising
  // edge of dsp_ck a first-order sigma-delta renders the target cut to four fraction bits:
  // code = floor(T' + acc), acc = frac(T' + acc) with T' = floor(16 T) / 16. An integer gear holds
  // its code as the target.
  // It takes every decision that the retiming launches from a feedback edge after align fell, so
  // it follows the detector and never the design's state. It is compared with the design after
  // each rising edge of dsp_ck, a mismatch is counted once and the reference then resynced.
  localparam real I_TOP = 64.0 - 1.0 / 1024.0;

  real    ref_integrator = 32.0;
  real    ref_target = 32.0;
  real    ref_acc = 0.0;
  integer ref_fine = 32;
  bit     reference_on = 1'b0;
  integer integrator_errors = 0;
  integer target_errors = 0;
  integer code_errors = 0;
  integer thermometer_errors = 0;
  integer coarse_errors = 0;
  integer frozen_errors = 0;
  real    integrator_max = 0.0;
  real    integrator_min = 64.0;
  real    target_max = 0.0;
  real    target_min = 64.0;
  integer code_max = 0;
  integer code_min = 63;
  real    first_step = -1.0;     // target move at the first decision, fine codes
  integer tracked_up = 0;
  integer tracked_decisions = 0;
  bit     check_frozen = 1'b0;
  integer gain_coarse = 128;     // coarse code of the previous filter cycle
  bit     coarse_follows = 1'b0; // drift steps expected: the reference steps with the design
  real    ref_ratio = 32.0;      // R_c that the reference applies at a step, fine codes
  bit     ref_ratio_learned = 1'b0;
  bit     reference_paused = 1'b0;
  integer ref_steps = 0;
  integer step_errors = 0;
  integer resyncs = 0;
  integer paused_decisions = 0;

  // kp8 by coarse code, as the loop's gain table gives it
  function automatic integer expected_kp8(input integer band);
    if (band < 32)
      expected_kp8 = 2;
    else if (band < 56)
      expected_kp8 = 3;
    else if (band < 90)
      expected_kp8 = 4;
    else if (band < 120)
      expected_kp8 = 5;
    else if (band < 170)
      expected_kp8 = 6;
    else
      expected_kp8 = 7;
  endfunction

  task automatic reference_step(input bit up);
    real    ki;
    real    kp;
    integer whole;
    integer step;
    if (kp_auto_set) begin
      ki = expected_kp8(gain_coarse) / 1024.0;
      kp = expected_kp8(gain_coarse) / 8.0;
    end else begin
      ki = 2.0 ** (-ki_shift_set);
      kp = 2 ** kp_log2_set;
    end
    ref_integrator = up ? ref_integrator + ki : ref_integrator - ki;
    if (ref_integrator > I_TOP)
      ref_integrator = I_TOP;
    if (ref_integrator < 0.0)
      ref_integrator = 0.0;
    if (kp_auto_set) begin
      ref_target = up ? ref_integrator + kp : ref_integrator - kp;
      if (ref_target > 63.0)
        ref_target = 63.0;
      if (ref_target < 0.0)
        ref_target = 0.0;
    end else begin
      whole = $rtoi($floor(ref_integrator));
      step = $rtoi(kp);
      if (whole < step)
        step = whole;
      if (63 - whole < step)
        step = 63 - whole;
      ref_target = up ? whole + step : whole - step;
    end
  endtask

  // A drift step in a cycle without a decision: I moves by R_c rounded to whole codes against the
  // coarse step, keeping its fraction, and T and the code restart at floor(I).
  task automatic reference_drift_step(input bit up, input real acc_before, input bit decided);
    integer whole;
    integer ratio;
    real    fraction;
    ref_steps = ref_steps + 1;
    if (decided)
      step_errors = step_errors + 1;
    ratio = $rtoi($floor(ref_ratio + 0.5));
    if (ratio > 63)
      ratio = 63;
    whole = $rtoi($floor(ref_integrator));
    fraction = ref_integrator - whole;
    if (up)
      ref_integrator = whole - ratio < 0 ? 0.0 : whole - ratio + fraction;
    else
      ref_integrator = whole + ratio > 63 ? I_TOP : whole + ratio + fraction;
    ref_target = $floor(ref_integrator);
    ref_fine = $rtoi(ref_target);
    ref_acc = acc_before;
  endtask

  task automatic reference_render();
    real sum;
    sum = $floor(ref_target * 16.0) / 16.0 + ref_acc;
    ref_fine = $rtoi($floor(sum));
    ref_acc = sum - ref_fine;
  endtask

  // Starts the reference at a preset, taking decisions from the next align on.
  task automatic restart_reference(input integer preset);
    ref_integrator = preset;
    ref_target = preset;
    ref_acc = 0.0;
    ref_fine = preset;
    align_fall = 0.0;
    q_aligned = 1'b0;
    pending = 1'b0;
    pending_aligned = 1'b0;
    reference_on = 1'b1;
  endtask

  function automatic real design_integrator();
    design_integrator = dut.integrator / 1024.0;
  endfunction

  function automatic real design_target();
    design_target = dut.target / 1024.0;
  endfunction

  task automatic reference_from_design();
    ref_integrator = design_integrator();
    ref_target = design_target();
    ref_acc = dut.sd_acc / 16.0;
    ref_fine = fine_code();
  endtask

  // The design decodes kp8 from the coarse register a cycle ahead, so a decision takes the gains of
  // the coarse code held one filter cycle earlier. The first decision after a drift step therefore
  // still has the old kp8, and gain_coarse lags by the same cycle.
  // A step at a depth whose R_c is not learned gears the design down through integer gears that
  // the reference does not model. The reference then follows the design's state, uncompared, until
  // the final gear has settled, and restarts from it.
  always @(posedge dsp_ck) begin : reference
    bit     stepped_now;
    bit     pause_next;
    integer coarse_before;
    real    acc_before;
    stepped_now = 1'b0;
    pause_next = 1'b0;
    coarse_before = coarse;
    acc_before = ref_acc;
    if (reference_on && pending && pending_aligned) begin
      if (reference_paused) begin
        paused_decisions = paused_decisions + 1;
      end else begin
        reference_step(pending_up);
        tracked_decisions = tracked_decisions + 1;
        tracked_up = tracked_up + pending_up;
        stepped_now = 1'b1;
      end
    end
    pending = 1'b0;
    gain_coarse = coarse_before;
    if (reference_on && !reference_paused)
      reference_render();

    #0.05;
    if (!thermometer_valid())
      thermometer_errors = thermometer_errors + 1;
    if (reference_on && coarse_follows && !reference_paused && coarse !== 8'(coarse_before)) begin
      if (coarse !== 8'(coarse_before + 1) && coarse !== 8'(coarse_before - 1))
        step_errors = step_errors + 1;
      reference_drift_step(coarse > coarse_before, acc_before, stepped_now);
      pause_next = !ref_ratio_learned;
    end
    if (reference_on && reference_paused) begin
      reference_from_design();
      if (dut.gear === 3'd4 && dut.fractional === 1'b1 && dut.step_settling === 1'b0) begin
        reference_paused = 1'b0;
        resyncs = resyncs + 1;
      end
    end else if (reference_on && align_fall > 0.0) begin
      if (stepped_now && tracked_decisions == 1)
        first_step = design_target() - preset_set;
      if (design_integrator() != ref_integrator) begin
        if (trace)
          $display("TRACE %.3f us integrator %.4f, reference %.4f", $realtime / 1.0e3, design_integrator(),
                   ref_integrator);
        integrator_errors = integrator_errors + 1;
        ref_integrator = design_integrator();
      end
      if (design_target() != ref_target) begin
        if (trace)
          $display("TRACE %.3f us target %.4f, reference %.4f", $realtime / 1.0e3, design_target(), ref_target);
        target_errors = target_errors + 1;
        ref_target = design_target();
      end
      if (fine_code() !== ref_fine) begin
        code_errors = code_errors + 1;
        ref_fine = fine_code();
        ref_acc = dut.sd_acc / 16.0;
      end
      if (!coarse_follows && coarse !== band_set)
        coarse_errors = coarse_errors + 1;
      if (design_integrator() > integrator_max)
        integrator_max = design_integrator();
      if (design_integrator() < integrator_min)
        integrator_min = design_integrator();
      if (design_target() > target_max)
        target_max = design_target();
      if (design_target() < target_min)
        target_min = design_target();
      if (fine_code() > code_max)
        code_max = fine_code();
      if (fine_code() < code_min)
        code_min = fine_code();
      if (pause_next)
        reference_paused = 1'b1;
    end
    if (check_frozen && (coarse !== band_set || fine_code() !== preset_set
                         || dut.integrator !== preset_set * 1024))
      frozen_errors = frozen_errors + 1;
  end

  // KP8 MONITOR
  // After a coarse change kp8 may keep its old value for KP8_CYCLES filter cycles, the registered
  // decode, and must equal the table's value from then on.
  localparam int KP8_CYCLES = 2;

  bit     kp8_watch = 1'b0;
  integer kp8_since = 1000;     // filter cycles since the last coarse change
  integer kp8_errors = 0;
  integer kp8_latency = 0;      // longest wait for the new kp8, filter cycles

  always @(posedge dsp_ck) begin : kp8_monitor
    integer coarse_last;
    coarse_last = coarse;
    #0.05;
    if (kp8_watch) begin
      kp8_since = coarse !== 8'(coarse_last) ? 0 : kp8_since + 1;
      if (dut.kp8 !== 3'(expected_kp8(coarse))) begin
        if (kp8_since >= KP8_CYCLES)
          kp8_errors = kp8_errors + 1;
        else if (kp8_since + 1 > kp8_latency)
          kp8_latency = kp8_since + 1;
      end
    end
  end

  // ALIGN MONITOR
  logic    align_last = 1'b0;
  realtime align_rise = 0.0;
  integer  align_pulses = 0;
  integer  align_edge_errors = 0;
  integer  align_code_errors = 0;
  bit      check_align_codes = 1'b0;

  always @(align) begin
    if (align === 1'b1 && align_last === 1'b0) begin
      align_pulses = align_pulses + 1;
      align_rise = $realtime;
      if (check_align_codes && (coarse !== band_set || fine_code() !== preset_set))
        align_code_errors = align_code_errors + 1;
    end else if (align === 1'b0 && align_last === 1'b1) begin
      if ($realtime != ref_rise || $realtime - align_rise < 19.9)
        align_edge_errors = align_edge_errors + 1;
    end
    align_last = align;
  end

  // LOCK MONITOR
  integer  lock_rises = 0;
  integer  lock_falls = 0;
  realtime lock_rise_time = 0.0;
  realtime lock_fall_time = 0.0;
  integer  lock_unknown = 0;

  always @(lock) begin
    if (lock === 1'b1) begin
      lock_rises = lock_rises + 1;
      lock_rise_time = $realtime;
    end else if (lock === 1'b0) begin
      lock_falls = lock_falls + 1;
      lock_fall_time = $realtime;
    end else begin
      lock_unknown = lock_unknown + 1;
    end
  end

  // ACTIVITY DUMP
  // +dump=FILE writes the DUT's signals to a VCD for dump_ns from the first rise of LOCK, for the
  // flow's power figure, and prints the mean DCO and dsp_ck periods of that window. Run it with
  // +only= on one locking case. $dumpoff ends the window and writes every bit as x.
  string   dump_file = "";
  integer  dump_ns = 4000;
  integer  dsp_rises = 0;
  realtime dsp_rise_time = 0.0;

  always @(posedge dsp_ck) begin
    dsp_rises = dsp_rises + 1;
    dsp_rise_time = $realtime;
  end

  initial
    if ($value$plusargs("dump=%s", dump_file)) begin : activity_dump
      integer  dco_start;
      integer  dsp_start;
      real     dco_next;
      realtime dsp_first;
      realtime start;
      void'($value$plusargs("dump_ns=%d", dump_ns));
      wait (lock === 1'b1);
      $dumpfile(dump_file);
      $dumpvars(0, dut);
      start = $realtime;
      dco_start = dco_edges;
      dco_next = dco_edge;
      dsp_start = dsp_rises;
      dsp_first = dsp_rise_time;
      #(dump_ns);
      $dumpoff;
      $dumpflush;
      // dco_edge always holds the next scheduled edge, so its advance over the window is a whole
      // number of periods.
      $display("dump_start_us = %.4f", start / 1.0e3);
      $display("dump_end_us = %.4f", $realtime / 1.0e3);
      $display("dump_state = %0d", dut.state);
      $display("dump_lock = %0d", lock === 1'b1);
      $display("dco_period_ns = %.6f", (dco_edge - dco_next) / (dco_edges - dco_start));
      $display("dsp_period_ns = %.6f", (dsp_rise_time - dsp_first) / (dsp_rises - dsp_start));
    end

  // STATE TRACE
  // +trace prints every sequencer state and gear change, for debugging.
  initial trace = $test$plusargs("trace");

  always @(dut.state or dut.gear)
    if (trace)
      $display("TRACE %.3f us state %0d gear %0d codes (%0d, %0d) I %.2f search step %0d", $realtime / 1.0e3,
               dut.state, dut.gear, coarse, fine_code(), dut.integrator / 1024.0, dut.search_step);

  // SEARCH AND FAILURE ENTRIES
  integer searches = 0;
  integer cal_fails = 0;

  always @(dut.state) begin
    if (dut.state === 3'(BAND_SEARCH))
      searches = searches + 1;
    if (dut.state === 3'(CAL_FAIL))
      cal_fails = cal_fails + 1;
  end

  // SEARCH COUNT MONITOR
  // Every count the band search takes is compared with the model's frequency at the codes it ran
  // at: one count at its window length (4, 2 or 1 at M = 128 scale) plus one.
  integer search_counts = 0;
  integer search_count_errors = 0;
  real    search_count_worst = 0.0;

  always @(posedge dsp_ck)
    if (dut.state == BAND_SEARCH && dut.window_edge_count === 1'b1 && dut.measure_ready === 1'b1
        && dut.windows_clear === 1'b0 && (dut.search_step == 0 || dut.search_step == 1 || dut.search_step == 9)) begin : search_check
      real expected;
      real error;
      expected = model_frequency(coarse, fine_code(), $realtime) / 8.0 * 2.56;
      if (expected < 505.0) begin
        error = dut.measure_scaled - expected;
        if (error < 0.0)
          error = -error;
        search_counts = search_counts + 1;
        if (error > search_count_worst)
          search_count_worst = error;
        if (error > (4 >> dut.window_log2) + 1)
          search_count_errors = search_count_errors + 1;
      end
    end

  // REGISTER PORT
  task automatic write_register(input logic [2:0] a, input logic [15:0] d);
    @(negedge ref_ck);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge ref_ck);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] a, output logic [15:0] d);
    @(negedge ref_ck);
    addr = a;
    we = 1'b0;
    @(negedge ref_ck);
    d = rdata;
  endtask

  function automatic logic [15:0] ctrl_word(input integer mode, input bit enable, input integer bias);
    ctrl_word = {8'(bias), 5'd0, 2'(mode), enable};
  endfunction

  // Polls STATUS through the port, at most polls times.
  task automatic wait_state(input integer wanted, input integer polls, output bit reached);
    logic [15:0] status;
    reached = 1'b0;
    for (int k = 0; k < polls && !reached; k++) begin
      read_register(ADDR_STATUS, status);
      reached = status[2:0] === 3'(wanted);
    end
  endtask

  // Waits for the LOCK pin, at most cycles reference cycles.
  task automatic wait_lock(input integer cycles, output bit reached);
    reached = 1'b0;
    for (int k = 0; k < cycles && !reached; k++) begin
      @(posedge ref_ck);
      reached = lock === 1'b1;
    end
  endtask

  // Mean DCO frequency over the given reference cycles, from edge counts.
  task automatic measure_frequency(input integer cycles, output real mhz);
    integer  edges;
    realtime start;
    @(posedge ref_ck);
    edges = dco_edges;
    start = $realtime;
    repeat (cycles) @(posedge ref_ck);
    mhz = 1.0e3 * (dco_edges - edges) / ($realtime - start);
  endtask

  // CASE BOOKKEEPING
  integer cases = 0;
  integer failures = 0;

  task automatic report(input string name, input bit pass, input string reason);
    cases = cases + 1;
    if (!pass)
      failures = failures + 1;
    $display("%s %s: %s", pass ? "PASS" : "FAIL", name, reason);
  endtask

  task automatic clear_counters();
    decisions = 0;
    adjacent = 0;
    integrator_errors = 0;
    target_errors = 0;
    code_errors = 0;
    thermometer_errors = 0;
    coarse_errors = 0;
    frozen_errors = 0;
    tracked_up = 0;
    tracked_decisions = 0;
    integrator_max = 0.0;
    integrator_min = 64.0;
    target_max = 0.0;
    target_min = 64.0;
    code_max = 0;
    code_min = 63;
    first_step = -1.0;
    ref_steps = 0;
    step_errors = 0;
    resyncs = 0;
    paused_decisions = 0;
    align_pulses = 0;
    align_edge_errors = 0;
    align_code_errors = 0;
    fb_edges = 0;
    lock_rises = 0;
    lock_falls = 0;
    lock_unknown = 0;
    searches = 0;
    cal_fails = 0;
  endtask

  // Resets the DUT, the oscillator model and the settings that the reference assumes.
  task automatic reset_dut();
    check_frozen = 1'b0;
    check_align_codes = 1'b0;
    reference_on = 1'b0;
    coarse_follows = 1'b0;
    reference_paused = 1'b0;
    ref_ratio = 32.0;
    ref_ratio_learned = 1'b0;
    kp8_watch = 1'b0;
    @(negedge ref_ck);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_ck);
    kp_auto_set = 1'b1;
    kp_log2_set = 0;
    ki_shift_set = 7;
    preset_set = 32;
    band_set = 128;
    freq_scale = 1.0;
    offset_mhz = 0.0;
    ramp_mhz_us = 0.0;
    carry_code = 256;
    carry_extra = 0.0;
    code_delay_ns = 2.0;
    dco_stop = 1'b0;
    detector_hold = 1'b0;
    align_fall = 0.0;
    q_aligned = 1'b0;
    pending = 1'b0;
    pending_aligned = 1'b0;
    rst_n = 1'b1;
    repeat (2) @(negedge ref_ck);
    clear_counters();
  endtask

  // Integer final gear, kp_auto = 0.
  task automatic configure(input integer n, input integer kp_log2, input integer ki_shift,
                           input integer band, input integer preset);
    kp_auto_set = 1'b0;
    kp_log2_set = kp_log2;
    ki_shift_set = ki_shift;
    band_set = band;
    preset_set = preset;
    write_register(ADDR_DIV, n);
    write_register(ADDR_GAIN, GAIN_RESET & 16'hff80 | ki_shift << 4 | kp_log2);
    write_register(ADDR_BAND, band);
    write_register(ADDR_PRESET, preset);
  endtask

  // Fractional final gear, GAIN at its reset value.
  task automatic configure_fractional(input integer n, input integer band, input integer preset);
    kp_auto_set = 1'b1;
    band_set = band;
    preset_set = preset;
    write_register(ADDR_DIV, n);
    write_register(ADDR_GAIN, GAIN_RESET);
    write_register(ADDR_BAND, band);
    write_register(ADDR_PRESET, preset);
  endtask

  // Scale that puts the model's frequency at (c, f) on N times the reference.
  function automatic real scale_for(input integer n, input integer c, input real f);
    real x;
    x = 32.0 * c + f + (c >= carry_code ? carry_extra : 0.0);
    scale_for = 50.0 * n / (f0_mhz + a_mhz * x + b_mhz * x * x);
  endfunction

  // Detector phase shift a reference cycle per fine code at the given frequency.
  function automatic real fine_step_mhz(input integer c, input real f);
    real x;
    x = 32.0 * c + f;
    fine_step_mhz = freq_scale * (a_mhz + 2.0 * b_mhz * x);
  endfunction

  function automatic string tracking_summary();
    tracking_summary = $sformatf(
      "%0d decisions (%0d on adjacent filter cycles), %0d integrator mismatches, %0d target mismatches, %0d code mismatches, %0d thermometer errors",
      tracked_decisions, adjacent, integrator_errors, target_errors, code_errors, thermometer_errors);
  endfunction

  function automatic bit tracking_clean();
    tracking_clean = integrator_errors == 0 && target_errors == 0 && code_errors == 0
                     && thermometer_errors == 0 && coarse_errors == 0;
  endfunction

  // Auto start from power-up: registers first, then enable with the bias wait at its reset value.
  task automatic start_auto(input integer n);
    write_register(ADDR_DIV, n);
    write_register(ADDR_CTRL, ctrl_word(MODE_AUTO, 1'b1, BIAS_CYCLES));
  endtask

  // Lock from power-up in auto mode, with the lock time and frequency error.
  task automatic auto_lock(input integer n, input integer cycles, output bit locked, output real lock_us,
                           output real error_mhz);
    realtime start;
    real     mhz;
    start = $realtime;
    start_auto(n);
    wait_lock(cycles, locked);
    lock_us = ($realtime - start) / 1.0e3;
    error_mhz = 1.0e6;
    if (locked) begin
      measure_frequency(256, mhz);
      error_mhz = mhz - 50.0 * n;
    end
  endtask

  // CASES

  // Lost integrator updates at a given N, with the adjacent decisions that cause them at N below 16.
  task automatic case_lost_updates(input integer n, input integer kp_log2, input integer ki_shift);
    bit    reached;
    bit    pass;
    string reason;
    reset_dut();
    freq_scale = scale_for(n, 128, 35.0);
    configure(n, kp_log2, ki_shift, 128, 32);
    restart_reference(32);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached);
    repeat (1500) @(posedge ref_ck);
    reference_on = 1'b0;
    pass = reached && tracking_clean() && tracked_decisions >= 1200 && align_pulses == 1
           && (n >= 16 || adjacent >= 50);
    reason = tracking_summary();
    if (!reached)
      reason = {"never reached TRACK; ", reason};
    if (n < 16 && adjacent < 50)
      reason = {reason, "; too few adjacent decisions to test the look-ahead"};
    if (align_pulses != 1)
      reason = {reason, $sformatf("; %0d align pulses", align_pulses)};
    report($sformatf("lost_updates_n%0d", n), pass, reason);
  endtask

  // Reset values, field widths, and the CODES and RATIO read paths.
  task automatic expect_register(input logic [2:0] a, input logic [15:0] wanted, inout integer errors,
                                 inout string reason);
    logic [15:0] value;
    read_register(a, value);
    if (value !== wanted) begin
      errors++;
      reason = {reason, $sformatf(" register %0d reads %h, expected %h;", a, value, wanted)};
    end
  endtask

  task automatic case_register_map();
    integer errors;
    string  reason;
    errors = 0;
    reason = "";
    reset_dut();
    repeat (8) @(posedge ref_ck);
    expect_register(ADDR_CTRL, 16'h4b00, errors, reason);
    expect_register(ADDR_DIV, 16'd16, errors, reason);
    expect_register(ADDR_GAIN, GAIN_RESET, errors, reason);
    expect_register(ADDR_BAND, 16'h0080, errors, reason);
    expect_register(ADDR_PRESET, 16'h0020, errors, reason);
    expect_register(ADDR_STATUS, 16'h0000, errors, reason);
    expect_register(ADDR_CODES, 16'h2080, errors, reason);
    expect_register(ADDR_RATIO, 16'h0800, errors, reason);

    write_register(ADDR_GAIN, 16'hffff);
    expect_register(ADDR_GAIN, 16'h777f, errors, reason);
    write_register(ADDR_BAND, 16'hffff);
    expect_register(ADDR_BAND, 16'h01ff, errors, reason);
    write_register(ADDR_PRESET, 16'hffff);
    expect_register(ADDR_PRESET, 16'h003f, errors, reason);
    write_register(ADDR_CTRL, 16'hfff8);
    expect_register(ADDR_CTRL, 16'hff00, errors, reason);

    freq_scale = scale_for(16, 77, 13.0);
    write_register(ADDR_BAND, 77);
    write_register(ADDR_PRESET, 13);
    write_register(ADDR_CTRL, ctrl_word(MODE_DCO, 1'b1, 4));
    write_register(ADDR_RATIO, 5);
    repeat (40) @(posedge ref_ck);
    expect_register(ADDR_CODES, {2'd0, 6'd13, 8'd77}, errors, reason);
    expect_register(ADDR_RATIO, 16'h5800, errors, reason);
    if (coarse !== 8'd77 || fine_code() !== 13) begin
      errors++;
      reason = {reason, $sformatf(" outputs (%0d, %0d) in DCO mode;", coarse, fine_code())};
    end

    if (reason == "")
      reason = "reset values, field widths, CODES and RATIO as mapped";
    report("register_map", errors == 0, reason);
  endtask

  // DIV words other than 12 to 18 with every other bit zero are refused whole.
  logic [15:0] snapshot [8];
  logic [15:0] current [8];

  function automatic logic [15:0] refused_value(input integer k);
    case (k)
      0:       refused_value = 16'd11;
      1:       refused_value = 16'd19;
      2:       refused_value = 16'd0;
      3:       refused_value = 16'd31;
      4:       refused_value = 16'hffeb;
      5:       refused_value = 16'd44;      // 12 in [4:0]
      6:       refused_value = 16'hfff0;    // 16 in [4:0]
      default: refused_value = 16'h8010;
    endcase
  endfunction

  task automatic read_all(output bit status_error);
    logic [15:0] value;
    for (int a = 0; a < 8; a++)
      if (a != ADDR_CODES) begin
        read_register(a, value);
        current[a] = value;
      end
    status_error = current[ADDR_STATUS][6];
    current[ADDR_STATUS][6] = 1'b0;
  endtask

  task automatic case_div_range();
    logic [15:0] value;
    integer      errors;
    integer      pulses;
    bit          reached;
    bit          status_error;
    string       reason;
    errors = 0;
    reason = "";
    reset_dut();
    freq_scale = scale_for(16, 128, 33.0);
    configure(16, 0, 7, 128, 32);
    write_register(ADDR_RATIO, 3);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached);
    repeat (20) @(posedge ref_ck);
    read_all(status_error);
    for (int a = 0; a < 8; a++)
      snapshot[a] = current[a];
    pulses = align_pulses;

    for (int k = 0; k < 8; k++) begin
      write_register(ADDR_DIV, refused_value(k));
      repeat (20) @(posedge ref_ck);
      read_all(status_error);
      if (!status_error) begin
        errors++;
        reason = {reason, $sformatf(" error not set after %h;", refused_value(k))};
      end
      for (int a = 0; a < 8; a++)
        if (a != ADDR_CODES && a != ADDR_STATUS && current[a] !== snapshot[a]) begin
          errors++;
          reason = {reason, $sformatf(" register %0d changed by %h;", a, refused_value(k))};
        end
      if (divider_modulus() != 16 || align_pulses != pulses) begin
        errors++;
        reason = {reason, $sformatf(" divider %0d or align pulses %0d changed by %h;", divider_modulus(), align_pulses - pulses, refused_value(k))};
      end
    end

    for (int n = 12; n <= 18; n++) begin
      write_register(ADDR_DIV, n);
      read_register(ADDR_DIV, value);
      if (value !== 16'(n) || divider_modulus() != n) begin
        errors++;
        reason = {reason, $sformatf(" N %0d reads %0d, divider %0d;", n, value, divider_modulus())};
      end
      read_register(ADDR_STATUS, value);
      if (value[6] !== 1'b0) begin
        errors++;
        reason = {reason, $sformatf(" error still set after %0d;", n)};
      end
    end
    repeat (200) @(posedge ref_ck);
    if (align_pulses <= pulses) begin
      errors++;
      reason = {reason, " an accepted DIV write did not restart;"};
    end

    if (!reached)
      reason = {reason, " never reached TRACK;"};
    if (reason == "")
      reason = "8 words refused (reserved bits included) with error set and nothing else changed, 12 to 18 accepted";
    report("div_range", reached && errors == 0, reason);
  endtask

  // Preset start: codes from BAND and PRESET, one align pulse, then the code moves with the phase
  // error. up selects a DCO that is slow at the preset code.
  task automatic case_preset_start(input bit up);
    bit    reached;
    bit    moved;
    bit    sign_ok;
    real   track_integrator;
    string reason;
    reset_dut();
    freq_scale = scale_for(16, 100, up ? 25.0 : 39.0);
    configure(16, 0, 7, 100, up ? 20 : 44);
    check_align_codes = 1'b1;
    restart_reference(preset_set);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached);
    repeat (600) @(posedge ref_ck);
    reference_on = 1'b0;
    track_integrator = design_integrator();
    moved = up ? track_integrator >= preset_set + 3 && integrator_min >= preset_set - 1
               : track_integrator <= preset_set - 3 && integrator_max <= preset_set + 1;
    sign_ok = up ? 2 * tracked_up > tracked_decisions : 2 * tracked_up < tracked_decisions;
    reason = $sformatf("%0d align pulse(s), I from %0d to %.2f codes, %0d of %0d decisions up; %s",
                       align_pulses, preset_set, track_integrator, tracked_up,
                       tracked_decisions, tracking_summary());
    if (!reached)
      reason = {"never reached TRACK; ", reason};
    if (align_edge_errors != 0)
      reason = {reason, "; align not released on a ref_ck edge after a full cycle"};
    if (align_code_errors != 0)
      reason = {reason, "; codes differ from BAND and PRESET at align"};
    report(up ? "preset_start_slow" : "preset_start_fast",
           reached && align_pulses == 1 && align_edge_errors == 0 && align_code_errors == 0
           && moved && sign_ok && tracking_clean() && coarse === 8'd100, reason);
  endtask

  // DCO mode: codes follow BAND and PRESET and the filter ignores decisions.
  task automatic case_dco_frozen();
    logic [15:0] status;
    integer      seen;
    bit          pass;
    reset_dut();
    freq_scale = scale_for(16, 90, 45.0);
    configure(16, 0, 4, 90, 40);
    write_register(ADDR_CTRL, ctrl_word(MODE_DCO, 1'b1, BIAS_CYCLES));
    repeat (40) @(posedge ref_ck);
    check_frozen = 1'b1;
    repeat (400) @(posedge ref_ck);
    seen = decisions;

    check_frozen = 1'b0;
    preset_set = 41;
    band_set = 91;
    write_register(ADDR_PRESET, 41);
    write_register(ADDR_BAND, 91);
    repeat (40) @(posedge ref_ck);
    check_frozen = 1'b1;
    repeat (200) @(posedge ref_ck);
    check_frozen = 1'b0;
    read_register(ADDR_STATUS, status);

    pass = frozen_errors == 0 && align_pulses == 0 && seen >= 300 && status[2:0] === 3'(RESET);
    report("dco_frozen", pass,
           $sformatf("%0d decisions ignored, %0d frozen-code errors, %0d align pulses, state %0d, codes (%0d, %0d)",
                     decisions, frozen_errors, align_pulses, status[2:0], coarse, fine_code()));
  endtask

  // Saturation of I and of the code at both ends against the reference integrator. Each end is
  // checked before the next one starts.
  task automatic case_saturation();
    bit     reached_top;
    bit     reached_bottom;
    bit     top;
    bit     bottom;
    integer errors_top;
    reset_dut();
    freq_scale = scale_for(16, 128, 66.0);
    configure(16, 1, 3, 128, 60);
    restart_reference(60);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached_top);
    repeat (300) @(posedge ref_ck);
    top = integrator_max == I_TOP && fine_t === 15'h7fff;
    errors_top = integrator_errors + code_errors;

    reference_on = 1'b0;
    freq_scale = scale_for(16, 128, -3.0);
    preset_set = 4;
    write_register(ADDR_PRESET, 4);
    restart_reference(4);
    wait_state(TRACK, 200, reached_bottom);
    repeat (300) @(posedge ref_ck);
    reference_on = 1'b0;
    bottom = integrator_min == 0.0 && fine_code() <= 2;

    report("saturation", reached_top && reached_bottom && top && bottom && tracking_clean(),
           $sformatf("I reached %.4f and %.4f codes, top %0d bottom %0d, %0d mismatches at the top; %s",
                     integrator_max, integrator_min, top, bottom, errors_top, tracking_summary()));
  endtask

  // Lock from power-up in auto mode, at N with the model's frequency at its nominal scale.
  task automatic case_lock(input string name, input integer n, input real extra_delay_ns);
    bit  locked;
    real lock_us;
    real error_mhz;
    real latency_ns;
    logic [15:0] status;
    reset_dut();
    code_delay_ns = extra_delay_ns;
    auto_lock(n, 2000, locked, lock_us, error_mhz);
    read_register(ADDR_STATUS, status);
    // Mean latency from a feedback edge to the oscillator: detector and retiming, half a filter
    // cycle on average to the capturing edge, half to the loading edge, and the code delay.
    latency_ns = 0.35 + 8.0e3 / (50.0 * n) + code_delay_ns;
    report(name, locked && status[2:0] === 3'(LOCKED) && status[3] === 1'b1
                 && error_mhz < 0.4 && error_mhz > -0.4 && lock_unknown == 0
                 && dut.fractional === 1'b1 && dut.kp8 == expected_kp8(coarse),
           $sformatf("lock %0d after %.2f us, state %0d, frequency error %.4f MHz, latency %.1f ns (%.2f T_ref), fractional gear %b at coarse %0d with kp8 %0d",
                     locked, lock_us, status[2:0], error_mhz, latency_ns, latency_ns / 20.0, dut.fractional,
                     coarse, dut.kp8));
  endtask

  // N = 12 with the oscillator fast by fast_mhz, so the band lies at kp8 = 2 and the final gear's
  // Ki is 1/512 code a decision. The start passes only with LOCK after a single band search.
  task automatic case_lock_n12_fast(input string name, input real fast_mhz);
    bit  locked;
    real lock_us;
    real error_mhz;
    logic [15:0] status;
    reset_dut();
    offset_mhz = fast_mhz;
    code_delay_ns = 24.0 - 0.35 - 8.0e3 / 600.0;
    auto_lock(12, 3000, locked, lock_us, error_mhz);
    read_register(ADDR_STATUS, status);
    report(name, locked && status[2:0] === 3'(LOCKED) && searches == 1 && cal_fails == 0
                 && error_mhz < 0.4 && error_mhz > -0.4 && dut.fractional === 1'b1 && dut.kp8 == 2,
           $sformatf("lock %0d after %.2f us, %0d band searches, %0d CAL_FAIL entries, frequency error %.4f MHz at coarse %0d with kp8 %0d, I %.3f",
                     locked, lock_us, searches, cal_fails, error_mhz, coarse, dut.kp8, design_integrator()));
  endtask

  // The oscillator ramps from power-up, so the final gear follows it with the sum of e held well
  // off zero, as the free-running oscillator's wander holds it in the cold starts. LOCK must still
  // come after one band search.
  task automatic case_lock_ramp(input string name, input real rate);
    bit  locked;
    real lock_us;
    integer sum_at_lock;
    realtime start;
    reset_dut();
    ramp_mhz_us = rate;
    start = $realtime;
    start_auto(16);
    wait_lock(1500, locked);
    lock_us = ($realtime - start) / 1.0e3;
    sum_at_lock = dut.e_sum;
    ramp_mhz_us = 0.0;
    report(name, locked && searches == 1 && cal_fails == 0 && lock_us < 25.0,
           $sformatf("lock %0d after %.2f us under %.3f MHz/us, sum of e %0d at lock, %0d band searches, coarse %0d with kp8 %0d",
                     locked, lock_us, rate, sum_at_lock, searches, coarse, dut.kp8));
  endtask

  // A target beyond the end counts fails calibration, and the status gives the end.
  task automatic case_cal_fail(input bit high);
    bit    reached;
    logic [15:0] status;
    integer      unlocked;
    reset_dut();
    freq_scale = high ? 0.65 : 1.3;
    start_auto(high ? 18 : 12);
    wait_state(CAL_FAIL, 400, reached);
    repeat (200) @(posedge ref_ck);
    read_register(ADDR_STATUS, status);
    unlocked = lock_rises;
    report(high ? "cal_fail_high" : "cal_fail_low",
           reached && status[2:0] === 3'(CAL_FAIL) && status[4] === 1'b1 && status[8] === high
           && status[3] === 1'b0 && unlocked == 0,
           $sformatf("state %0d, cal_fail %b, end %b (high wanted %b), %0d lock rises, f(0, 0) %.1f MHz, f(255, 63) %.1f MHz",
                     status[2:0], status[4], status[8], high, unlocked,
                     model_frequency(0, 0, 1.0e9), model_frequency(255, 63, 1.0e9)));
  endtask

  // At N = 18 the target lies between f(255, 32) and f(255, 63), so the loop must lock with the
  // fine code above 32.
  task automatic case_above_fine32();
    bit  locked;
    real lock_us;
    real error_mhz;
    reset_dut();
    freq_scale = scale_for(18, 255, 45.0);
    auto_lock(18, 2000, locked, lock_us, error_mhz);
    report("reach_above_fine32", locked && coarse === 8'd255 && fine_code() > 36
                                 && error_mhz < 0.4 && error_mhz > -0.4,
           $sformatf("lock %0d after %.2f us at (%0d, %0d), frequency error %.4f MHz, f(255, 32) %.2f MHz",
                     locked, lock_us, coarse, fine_code(), error_mhz,
                     freq_scale * (f0_mhz + a_mhz * 8192.0 + b_mhz * 8192.0 * 8192.0)));
  endtask

  // After the search the oscillator falls until f(255, 63) is 5 % below the target. LOCK must never rise, and
  // the sequencer ends in CAL_FAIL after its second band search.
  task automatic case_offset_after_search();
    bit    reached;
    bit    failed;
    logic [15:0] status;
    reset_dut();
    start_auto(16);
    wait_state(ACQUIRE, 2000, reached);
    freq_scale = 0.95 * 800.0 / model_frequency(255, 63, 1.0e9);
    wait_state(CAL_FAIL, 4000, failed);
    read_register(ADDR_STATUS, status);
    report("offset_after_search", reached && failed && lock_rises == 0 && status[8] === 1'b1,
           $sformatf("ACQUIRE reached %0d, CAL_FAIL reached %0d, %0d lock rises, status %h",
                     reached, failed, lock_rises, status));
  endtask

  // Preset mode with the oscillator 8 MHz beyond the fine reach: the loop slips cycles and LOCK
  // must never rise.
  task automatic case_slip_no_lock();
    bit reached;
    integer locked_reads;
    logic [15:0] status;
    reset_dut();
    freq_scale = scale_for(16, 128, 32.0);
    offset_mhz = -8.0;
    configure(16, 0, 7, 128, 32);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached);
    locked_reads = 0;
    for (int k = 0; k < 100; k++) begin
      repeat (20) @(posedge ref_ck);
      read_register(ADDR_STATUS, status);
      if (status[2:0] === 3'(LOCKED))
        locked_reads++;
    end
    report("slip_no_lock", reached && lock_rises == 0 && locked_reads == 0 && fb_edges > 2000,
           $sformatf("TRACK reached %0d, %0d lock rises, %0d reads of LOCKED over %0d feedback edges, phase %.2f to %.2f ns",
                     reached, lock_rises, locked_reads, fb_edges, phase_min, phase_max));
  endtask

  // Reserved bits in a DIV write while locked: refused, LOCK and N unchanged.
  task automatic case_div_reserved_locked(output bit locked);
    real lock_us;
    real error_mhz;
    logic [15:0] status;
    logic [15:0] div;
    integer falls;
    reset_dut();
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    falls = lock_falls;
    write_register(ADDR_DIV, 16'hfff0);
    write_register(ADDR_DIV, 16'd44);
    repeat (300) @(posedge ref_ck);
    read_register(ADDR_STATUS, status);
    read_register(ADDR_DIV, div);
    report("div_reserved_locked", locked && lock === 1'b1 && lock_falls == falls && status[6] === 1'b1
                                  && div === 16'd16 && divider_modulus() == 16,
           $sformatf("locked %0d, LOCK %b, %0d falls after the writes, error %b, DIV reads %0d",
                     locked, lock, lock_falls - falls, status[6], div));
  endtask

  // DIV written while locked: LOCK falls and the loop relocks at the new N.
  task automatic case_div_while_locked(input bit was_locked);
    bit  relocked;
    real mhz;
    realtime written;
    bit  fell;
    written = $realtime;
    write_register(ADDR_DIV, 12);
    fell = 1'b0;
    for (int k = 0; k < 8 && !fell; k++) begin
      @(posedge ref_ck);
      fell = lock === 1'b0;
    end
    wait_lock(2000, relocked);
    mhz = 0.0;
    if (relocked)
      measure_frequency(256, mhz);
    report("div_while_locked", was_locked && fell && relocked && mhz > 599.6 && mhz < 600.4,
           $sformatf("LOCK fell %0d, relocked %0d after %.2f us at %.3f MHz",
                     fell, relocked, ($realtime - written) / 1.0e3, mhz));
  endtask

  // Oscillator stopped while locked: NO_CLOCK, LOCK falls, the dsp_ck domain is held in reset,
  // and a restart relocks once the oscillator runs. LOCK must fall within 16 silent cycles after
  // the last alive toggle (every 4 filter cycles) and the synchroniser.
  task automatic case_oscillator_stopped();
    bit  locked;
    bit  relocked;
    real lock_us;
    real error_mhz;
    logic [15:0] status;
    logic [15:0] after;
    realtime stopped;
    real fall_cycles;
    reset_dut();
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    stopped = $realtime;
    dco_stop = 1'b1;
    repeat (40) @(posedge ref_ck);
    read_register(ADDR_STATUS, status);
    fall_cycles = (lock_fall_time - stopped) / 20.0;
    dco_stop = 1'b0;
    repeat (20) @(posedge ref_ck);
    write_register(ADDR_CTRL, ctrl_word(MODE_AUTO, 1'b1, BIAS_CYCLES) | 16'h0008);
    wait_lock(2000, relocked);
    read_register(ADDR_STATUS, after);
    report("oscillator_stopped", locked && lock_falls == 1 && fall_cycles < 24.0 && status[5] === 1'b1
                                 && status[3] === 1'b0 && relocked && after[5] === 1'b0,
           $sformatf("locked %0d, LOCK fell %.1f reference cycles after the stop, NO_CLOCK %b, relocked %0d, NO_CLOCK after %b",
                     locked, fall_cycles, status[5], relocked, after[5]));
  endtask

  // Reference stopped while locked: LOCK falls without a reference edge, codes freeze, NO_REF is
  // read once the reference returns, and the loop relocks.
  task automatic case_reference_stopped();
    bit  locked;
    bit  relocked;
    real lock_us;
    real error_mhz;
    logic [15:0] status;
    realtime stopped;
    real fall_ns;
    integer frozen_coarse;
    integer frozen_fine;
    integer changes;
    reset_dut();
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    @(negedge ref_ck);
    stopped = $realtime;
    ref_stop = 1'b1;
    #3000;
    fall_ns = lock_fall_time - stopped;
    frozen_coarse = coarse;
    frozen_fine = fine_code();
    changes = 0;
    for (int k = 0; k < 200; k++) begin
      #10;
      if (coarse !== 8'(frozen_coarse) || fine_code() !== frozen_fine)
        changes++;
    end
    ref_stop = 1'b0;
    repeat (100) @(posedge ref_ck);
    read_register(ADDR_STATUS, status);
    wait_lock(2000, relocked);
    report("reference_stopped", locked && lock_falls >= 1 && fall_ns > 0.0 && fall_ns < 3000.0
                                && changes == 0 && status[7] === 1'b1 && relocked,
           $sformatf("locked %0d, LOCK fell %.0f ns after the stop, %0d code changes while stopped, NO_REF %b, relocked %0d",
                     locked, fall_ns, changes, status[7], relocked));
  endtask

  // A supply step of 23 fine codes while locked: cycles slip every 320 reference cycles or so, the
  // count error at M = 128 stays below one, and the decisions change sign at every slip, so no block
  // of the slip test sums to 320. The count error summed since lock drops LOCK, and it must do so
  // within two blocks of 512 decisions. The loop then relocks.
  task automatic case_supply_step();
    bit     locked;
    bit     relocked;
    real    lock_us;
    real    error_mhz;
    realtime stepped;
    real    fall_us;
    bit     fell;
    integer start;
    integer taken;
    reset_dut();
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    stepped = $realtime;
    start = decisions;
    offset_mhz = offset_mhz + 23.0 * fine_step_mhz(coarse, fine_code());
    fell = 1'b0;
    for (int k = 0; k < 1100 && !fell; k++) begin
      @(posedge ref_ck);
      fell = lock === 1'b0;
    end
    taken = decisions - start;
    fall_us = ($realtime - stepped) / 1.0e3;
    wait_lock(3000, relocked);
    report("supply_step", locked && fell && taken <= 2 * 512 + 4 && relocked,
           $sformatf("locked %0d, LOCK fell %0d after %.2f us and %0d decisions, relocked %0d",
                     locked, fell, fall_us, taken, relocked));
  endtask

  // Decisions drawn at random with a set share up, in place of the detector's, while locked. The
  // run spans at least one whole block of the slip test wherever the blocks fall. Only the forced
  // decisions are judged, because the loop that they pushed away may still slip afterwards.
  task automatic case_slip_noise(input string name, input integer permille, input bit must_lose);
    bit     locked;
    real    lock_us;
    real    error_mhz;
    integer start;
    integer up_start;
    integer taken;
    integer ups;
    bit     fell;
    reset_dut();
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    start = decisions;
    up_start = decisions_up;
    fell = 1'b0;
    forced_permille = permille;
    for (int k = 0; k < 1200 && !fell && decisions_since(start) < 1100; k++) begin
      @(posedge ref_ck);
      fell = lock === 1'b0;
    end
    forced_permille = -1;
    taken = decisions - start;
    ups = decisions_up - up_start;
    report(name, locked && fell == must_lose && (fell || taken >= 1100),
           $sformatf("locked %0d, %0d forced decisions, %0d up, LOCK fell %0d (must %0d)",
                     locked, taken, ups, fell, must_lose));
  endtask

  function automatic integer decisions_since(input integer start);
    decisions_since = decisions - start;
  endfunction

  // Drift through the 127/128 carry with a carry error of 10 fine codes: the first step at
  // depth 7 gears down and learns R_c, the step back at the learned depth keeps Kp and Ki. LOCK
  // must hold and the phase must not slip.
  task automatic drift_until_step(input real rate, input integer cycles, output bit stepped);
    integer start;
    start = coarse;
    ramp_mhz_us = rate;
    stepped = 1'b0;
    for (int k = 0; k < cycles && !stepped; k++) begin
      @(posedge ref_ck);
      stepped = coarse !== 8'(start);
    end
    ramp_mhz_us = 0.0;
  endtask

  // Lock in auto mode at fine 54 of the band below a carry that has a 10-code error, with RATIO
  // reading back the R_c of the carry's depth.
  task automatic lock_below_carry(input integer band, input integer depth, output bit locked,
                                  output integer falls);
    reset_dut();
    carry_code = band + 1;
    carry_extra = 10.0;
    freq_scale = scale_for(16, band, 54.0);
    write_register(ADDR_DIV, 16);
    write_register(ADDR_BAND, 16'h0100 | 16'(band));
    write_register(ADDR_PRESET, 54);
    write_register(ADDR_RATIO, 16'(depth));
    write_register(ADDR_CTRL, ctrl_word(MODE_AUTO, 1'b1, BIAS_CYCLES));
    wait_lock(2000, locked);
    repeat (200) @(posedge ref_ck);
    falls = lock_falls;
  endtask

  // The ramp reversed at 1.4 times the rate until a drift step, then 1500 reference cycles, with
  // the gear changes counted and the phase excursion taken over both.
  task automatic step_back(input real rate, output bit stepped, output integer changes, output real phase);
    integer seen;
    seen = 0;
    phase_max = 0.0;
    phase_min = 0.0;
    fork
      drift_until_step(-1.4 * rate, 12000, stepped);
      begin : gear_watch
        forever begin
          @(dut.gear);
          seen++;
        end
      end
    join_any
    repeat (1500) @(posedge ref_ck);
    disable gear_watch;
    changes = seen;
    phase = phase_max - phase_min;
  endtask

  task automatic case_drift_carry();
    bit     locked;
    bit     stepped_up;
    bit     stepped_down;
    real    rate;
    integer falls;
    integer gear_changes;
    logic [15:0] ratio;
    logic [15:0] ratio_after;
    real    phase_first;
    real    phase_learned;
    lock_below_carry(127, 7, locked, falls);

    // Ramps of 0.05 and 0.07 fine codes a microsecond. The code follows floor(I), so at Ki = 2^-7
    // a ramp of 0.15 codes a microsecond already keeps e one-sided for 64 decisions.
    rate = -0.05 * fine_step_mhz(127, 54.0);
    phase_max = 0.0;
    phase_min = 0.0;
    drift_until_step(rate, 4000, stepped_up);
    repeat (1500) @(posedge ref_ck);
    phase_first = phase_max - phase_min;
    read_register(ADDR_RATIO, ratio);
    report("drift_carry_first", locked && stepped_up && coarse === 8'd128 && lock === 1'b1
                                && lock_falls == falls && phase_first < 2.0
                                && ratio[15] === 1'b1 && ratio[14:12] === 3'd7
                                && ratio[11:0] > 12'd2560 && ratio[11:0] < 12'd2816,
           $sformatf("locked %0d, stepped %0d to %0d, %0d LOCK falls, phase %.3f ns peak to peak, R_c(7) %.2f codes, learned %b",
                     locked, stepped_up, coarse, lock_falls - falls, phase_first,
                     ratio[11:0] / 64.0, ratio[15]));

    step_back(rate, stepped_down, gear_changes, phase_learned);
    read_register(ADDR_RATIO, ratio_after);
    report("drift_carry_learned", stepped_down && coarse === 8'd127 && lock === 1'b1
                                  && lock_falls == falls && gear_changes == 0 && phase_learned < 0.5
                                  && ratio_after[11:0] > 12'd2560 && ratio_after[11:0] < 12'd2816,
           $sformatf("stepped %0d to %0d, %0d LOCK falls, %0d gear changes, phase %.3f ns peak to peak, R_c(7) %.2f codes",
                     stepped_down, coarse, lock_falls - falls, gear_changes, phase_learned,
                     ratio_after[11:0] / 64.0));
  endtask

  task automatic attach_reference();
    @(posedge dsp_ck);
    #0.1;
    reference_from_design();
    reference_on = 1'b1;
  endtask

  // Drift steps across the 119/120 boundary of the kp8 table (kp8 5 and 6), with a carry error of
  // 10 fine codes at 120. 119 ends in three ones, so the step up is the first at depth 3 and gears
  // down while R_c(3) is learned, and the step back is at the learned depth in the final gear.
  // The reference filter runs from lock to the end and steps with the design's coarse code.
  task automatic case_drift_kp_boundary();
    bit     locked;
    bit     stepped_up;
    bit     stepped_down;
    real    rate;
    integer falls;
    integer gear_changes;
    integer kp8_up;
    integer kp8_down;
    logic [15:0] ratio_before;
    logic [15:0] ratio;
    real    phase_first;
    real    phase_learned;
    bit     pass;
    string  missed;
    lock_below_carry(119, 3, locked, falls);
    read_register(ADDR_RATIO, ratio_before);
    ref_ratio = ratio_before[11:0] / 64.0;
    ref_ratio_learned = ratio_before[15];
    coarse_follows = 1'b1;
    attach_reference();
    kp8_since = 1000;
    kp8_watch = 1'b1;

    // step up at depth 3, same ramp as drift_carry
    rate = -0.05 * fine_step_mhz(119, 54.0);
    phase_max = 0.0;
    phase_min = 0.0;
    drift_until_step(rate, 4000, stepped_up);
    repeat (1500) @(posedge ref_ck);
    phase_first = phase_max - phase_min;
    kp8_up = dut.kp8;
    read_register(ADDR_RATIO, ratio);
    ref_ratio = ratio[11:0] / 64.0;
    ref_ratio_learned = ratio[15];

    // step back at the learned depth
    step_back(rate, stepped_down, gear_changes, phase_learned);
    kp8_down = dut.kp8;
    kp8_watch = 1'b0;
    reference_on = 1'b0;

    missed = "";
    if (!locked || lock !== 1'b1 || lock_falls != falls)
      missed = {missed, " lock"};
    if (!stepped_up || !stepped_down || coarse !== 8'd119 || ref_steps != 2)
      missed = {missed, " steps"};
    if (kp8_up != 6 || kp8_down != 5 || kp8_errors != 0 || kp8_latency > KP8_CYCLES)
      missed = {missed, " kp8"};
    if (phase_first >= 2.0 || phase_learned >= 0.5)
      missed = {missed, " phase"};
    if (!tracking_clean() || step_errors != 0 || resyncs != 1 || tracked_decisions < 4000)
      missed = {missed, " reference"};
    if (ratio_before[15] !== 1'b0 || ratio[15] !== 1'b1 || ratio[14:12] !== 3'd3
        || ratio[11:0] <= 12'd2560 || ratio[11:0] >= 12'd2816)
      missed = {missed, " ratio"};
    if (gear_changes != 0 || dut.fractional !== 1'b1)
      missed = {missed, " gear"};
    pass = missed == "";
    if (!pass)
      missed = {"missed:", missed, "; "};
    report("drift_kp_boundary", pass,
           $sformatf("%slocked %0d, steps %0d/%0d to %0d (%0d seen by the reference), %0d LOCK falls, kp8 %0d after the step up and %0d after the step back (%0d late, longest wait %0d filter cycles), phase %.3f and %.3f ns peak to peak, R_c(3) %.2f codes learned %b, %0d gear changes at the learned step, %0d resync after %0d geared decisions; %s, %0d step errors",
                     missed, locked, stepped_up, stepped_down, coarse, ref_steps,
                     lock_falls - falls, kp8_up, kp8_down, kp8_errors, kp8_latency, phase_first, phase_learned,
                     ratio[11:0] / 64.0, ratio[15], gear_changes, resyncs, paused_decisions,
                     tracking_summary(), step_errors));
  endtask

  // DRIFT STEP IN TRACK
  // Auto mode with the band given at coarse 191 (kp8 7), fine 54 and a carry error of 10 codes at
  // 192. Right after TRACK is entered the high test of drift tracking is forced, so the loop steps
  // to 192 in TRACK, a first step at depth 6, from a settled phase and well before lock.
  task automatic step_in_track(output bit stepped, output bit in_track, output integer start,
                                output realtime step_time);
    bit tracking;
    reset_dut();
    carry_code = 192;
    carry_extra = 10.0;
    freq_scale = scale_for(16, 191, 54.0);
    write_register(ADDR_DIV, 16);
    write_register(ADDR_BAND, 16'h0100 | 16'd191);
    write_register(ADDR_PRESET, 54);
    write_register(ADDR_RATIO, 6);
    write_register(ADDR_CTRL, ctrl_word(MODE_AUTO, 1'b1, BIAS_CYCLES));
    tracking = 1'b0;
    for (int k = 0; k < 2000 && !tracking; k++) begin
      @(posedge dsp_ck);
      tracking = dut.state === 3'(TRACK);
    end
    if (tracking)
      force dut.at_high = 1'b1;
    stepped = 1'b0;
    for (int k = 0; k < 400 && tracking && !stepped; k++) begin
      @(posedge dsp_ck);
      stepped = coarse !== 8'd191;
    end
    release dut.at_high;
    in_track = stepped && dut.state === 3'(TRACK) && coarse === 8'd192;
    start = decisions;
    step_time = $realtime;
  endtask

  // A healthy loop whose drift gears end after decision 448 of TRACK must still lock without a
  // second search. The final gear's test is held off by force until 480 decisions after the step,
  // standing in for gears slowed by noise or drift.
  task automatic case_track_step_late_gears();
    bit     stepped;
    bit     in_track;
    bit     held;
    bit     settled;
    bit     locked;
    integer start;
    integer gears_end;
    realtime step_time;
    step_in_track(stepped, in_track, start, step_time);
    held = 1'b0;
    for (int k = 0; k < 40000 && in_track && decisions - start < 480; k++) begin
      @(posedge dsp_ck);
      if (!held && dut.gear === 3'd4 && dut.step_settling === 1'b1) begin
        force dut.gear_settled = 1'b0;
        held = 1'b1;
      end
    end
    release dut.gear_settled;
    settled = 1'b0;
    for (int k = 0; k < 4000 && in_track && !settled; k++) begin
      @(posedge dsp_ck);
      settled = dut.step_settling === 1'b0;
    end
    gears_end = decisions - start;
    wait_lock(2000, locked);
    report("track_step_late_gears", in_track && held && settled && gears_end > 448 && locked && searches == 0
                                    && cal_fails == 0,
           $sformatf("step in TRACK %0d, final gear held %0d, gears ended %0d decisions after the step, lock %0d %.2f us after the step, %0d band searches",
                     in_track, held, gears_end, locked, (lock_rise_time - step_time) / 1.0e3, searches));
  endtask

  // A loop that slips in TRACK behind a first step, its decisions drawn 90 % up so that no drift
  // gear ends, must leave TRACK for the band search within 512 decisions of the step.
  task automatic case_track_step_slipping();
    bit     stepped;
    bit     in_track;
    bit     left;
    bit     relocked;
    integer start;
    integer taken;
    integer gear_seen;
    integer state_after;
    realtime step_time;
    step_in_track(stepped, in_track, start, step_time);
    forced_permille = 900;
    left = 1'b0;
    gear_seen = -1;
    for (int k = 0; k < 3000 && in_track && !left && decisions - start < 1100; k++) begin
      @(posedge dsp_ck);
      left = dut.state !== 3'(TRACK);
      if (!left)
        gear_seen = dut.gear;
    end
    taken = decisions - start;
    state_after = dut.state;
    forced_permille = -1;
    wait_lock(3000, relocked);
    report("track_step_slipping", in_track && left && taken <= 520 && state_after == BAND_SEARCH
                                  && gear_seen == 1 && relocked,
           $sformatf("step in TRACK %0d, left TRACK %0d for state %0d after %0d forced decisions in gear %0d, relocked %0d",
                     in_track, left, state_after, taken, gear_seen, relocked));
  endtask

  // Reset in the middle of the band search: every output returns to its reset value with no
  // unknown and no align pulse, and the loop locks once configured again.
  task automatic case_reset_mid_search();
    bit  reached;
    bit  locked;
    real lock_us;
    real error_mhz;
    integer pulses;
    integer unknown;
    logic [15:0] status;
    reset_dut();
    start_auto(16);
    wait_state(BAND_SEARCH, 400, reached);
    repeat (40) @(posedge ref_ck);
    @(negedge ref_ck);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_ck);
    unknown = (^{coarse, fine_t, fine_b, div_p, div_ext, align, bias_en, lock}) === 1'bx;
    rst_n = 1'b1;
    pulses = align_pulses;
    repeat (100) @(posedge ref_ck);
    read_register(ADDR_STATUS, status);
    pulses = align_pulses - pulses;
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    report("reset_mid_search", reached && unknown == 0 && pulses == 0 && status === 16'h0000
                               && bias_en === 1'b1 && locked,
           $sformatf("search reached %0d, unknown outputs %0d, %0d align pulses after reset, status %h, relocked %0d after %.2f us",
                     reached, unknown, pulses, status, locked, lock_us));
  endtask

  // Enable off and on while locked: the oscillator stops without NO_CLOCK, and the sequence starts
  // again from BIAS_WAIT with no stale state.
  task automatic case_enable_cycle();
    bit  locked;
    bit  relocked;
    bit  searched;
    real lock_us;
    real error_mhz;
    logic [15:0] status;
    realtime enabled;
    realtime search_start;
    reset_dut();
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    write_register(ADDR_CTRL, ctrl_word(MODE_AUTO, 1'b0, BIAS_CYCLES));
    repeat (60) @(posedge ref_ck);
    read_register(ADDR_STATUS, status);
    write_register(ADDR_CTRL, ctrl_word(MODE_AUTO, 1'b1, BIAS_CYCLES));
    enabled = $realtime;
    searched = 1'b0;
    for (int k = 0; k < 500 && !searched; k++) begin
      @(posedge ref_ck);
      searched = dut.state === 3'(BAND_SEARCH);
    end
    search_start = $realtime;
    wait_lock(2000, relocked);
    report("enable_cycle", locked && status[5] === 1'b0 && status[3] === 1'b0 && status[2:0] === 3'(RESET)
                           && searched && search_start - enabled >= BIAS_CYCLES * 20.0 && relocked,
           $sformatf("locked %0d, status while off %h, search began %.2f us after enable, relocked %0d",
                     locked, status, (search_start - enabled) / 1.0e3, relocked));
  endtask

  // Bias off at start, in preset mode: no decision moves the codes before BIAS_WAIT has run its
  // length from enable.
  task automatic case_bias_off_start();
    bit      reached;
    realtime enabled;
    realtime first_move;
    integer  moves_early;
    reset_dut();
    freq_scale = scale_for(16, 128, 30.0);
    configure(16, 0, 7, 128, 32);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    enabled = $realtime;
    moves_early = 0;
    while ($realtime < enabled + BIAS_CYCLES * 20.0) begin
      @(posedge dsp_ck or posedge ref_ck);
      if (fine_code() !== 32 || dut.state > BIAS_WAIT || align === 1'b1)
        moves_early++;
    end
    wait_state(TRACK, 200, reached);
    repeat (400) @(posedge ref_ck);
    report("bias_off_start", reached && moves_early == 0 && design_integrator() < 31.9 && decisions > 100,
           $sformatf("%0d early moves, TRACK reached %0d, I %.2f codes after tracking", moves_early,
                     reached, design_integrator()));
  endtask

  // Window restarts requested at every phase of the reference window near its wrap: the first
  // window edge after the acknowledge must start a full window of 32 reference cycles (64 filter
  // cycles at 800 MHz). The request is driven by force, with the sequencer idle in DCO mode.
  bit forced_request = 1'b0;

  task automatic case_window_restart();
    integer short_windows;
    integer late_edges;
    integer cycles;
    integer worst;
    bit     acknowledged;
    reset_dut();
    freq_scale = scale_for(16, 128, 32.0);
    write_register(ADDR_DIV, 16);
    write_register(ADDR_CTRL, ctrl_word(MODE_DCO, 1'b1, 4));
    repeat (100) @(posedge ref_ck);
    short_windows = 0;
    late_edges = 0;
    worst = 64;
    for (int offset = 22; offset < 32; offset++) begin
      while (dut.window_count !== 5'(offset))
        @(posedge ref_ck);
      @(posedge dsp_ck);
      forced_request = !dut.window_restart;
      force dut.window_restart = forced_request;
      acknowledged = 1'b0;
      for (int k = 0; k < 100 && !acknowledged; k++) begin
        @(posedge dsp_ck);
        acknowledged = dut.window_restart_done === forced_request;
      end
      cycles = 0;
      while (dut.window_edge !== 1'b1 && cycles < 200) begin
        @(posedge dsp_ck);
        cycles++;
      end
      if (cycles > 8)
        late_edges++;
      @(posedge dsp_ck);
      cycles = 1;
      while (dut.window_edge !== 1'b1 && cycles < 200) begin
        @(posedge dsp_ck);
        cycles++;
      end
      if (cycles < 63 || cycles > 65)
        short_windows++;
      if (cycles < worst)
        worst = cycles;
      release dut.window_restart;
    end
    report("window_restart", short_windows == 0 && late_edges == 0,
           $sformatf("10 restarts near the window wrap, %0d first windows not 64 filter cycles (shortest %0d), %0d restart edges late",
                     short_windows, worst, late_edges));
  endtask

  // FRACTIONAL GEAR CASES

  // Lost updates with the fractional gear at a band of the given kp8.
  task automatic case_lost_updates_fractional(input integer n, input integer band);
    bit    reached;
    string reason;
    reset_dut();
    freq_scale = scale_for(n, band, 35.0);
    configure_fractional(n, band, 32);
    restart_reference(32);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached);
    repeat (1500) @(posedge ref_ck);
    reference_on = 1'b0;
    reason = $sformatf("coarse %0d, kp8 %0d; %s", band, expected_kp8(band), tracking_summary());
    if (!reached)
      reason = {"never reached TRACK; ", reason};
    if (adjacent < 50)
      reason = {reason, "; too few adjacent decisions to test the look-ahead"};
    report($sformatf("lost_updates_fractional_n%0d", n),
           reached && tracking_clean() && tracked_decisions >= 1200 && align_pulses == 1 && adjacent >= 50,
           reason);
  endtask

  // kp8 on both sides of every boundary of the coarse-code table. The first decision moves the
  // target by Kp + Ki = 129 kp8 / 1024 codes, and the reference filter follows 100 reference cycles.
  function automatic integer boundary_band(input integer k);
    case (k)
      0:       boundary_band = 31;
      1:       boundary_band = 32;
      2:       boundary_band = 55;
      3:       boundary_band = 56;
      4:       boundary_band = 89;
      5:       boundary_band = 90;
      6:       boundary_band = 119;
      7:       boundary_band = 120;
      8:       boundary_band = 169;
      default: boundary_band = 170;
    endcase
  endfunction

  task automatic case_kp_table();
    bit     reached;
    integer band;
    integer seen;
    integer errors;
    string  reason;
    errors = 0;
    reason = "";
    for (int k = 0; k < 10; k++) begin
      band = boundary_band(k);
      reset_dut();
      freq_scale = scale_for(16, band, 32.4);
      configure_fractional(16, band, 32);
      restart_reference(32);
      write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
      wait_state(TRACK, 200, reached);
      repeat (100) @(posedge ref_ck);
      reference_on = 1'b0;
      seen = first_step < 0.0 ? $rtoi(-first_step * 1024.0 / 129.0 + 0.5) : $rtoi(first_step * 1024.0 / 129.0 + 0.5);
      reason = {reason, $sformatf(" %0d:%0d", band, seen)};
      if (!reached || seen != expected_kp8(band) || !tracking_clean() || tracked_decisions < 50) begin
        errors++;
        reason = {reason, $sformatf(" (expected %0d; %s)", expected_kp8(band), tracking_summary())};
      end
    end
    report("kp_table", errors == 0, {"coarse:kp8", reason});
  endtask

  // With the detector held, no decision arrives: the target must stay put while the code dithers
  // between its neighbours, and the mean code over 64 filter cycles must equal the target to 1/64.
  task automatic case_sigma_delta_hold();
    bit     reached;
    real    held;
    real    rendered;          // held target cut to four fraction bits
    real    mean;
    real    error;
    real    worst;
    integer held_raw;
    integer sum;
    integer code;
    integer last;
    integer changes;
    integer moved;
    integer outside;
    integer dithered;
    string  values;
    reset_dut();
    freq_scale = scale_for(16, 128, 35.3);
    configure_fractional(16, 128, 32);
    restart_reference(32);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached);
    repeat (300) @(posedge ref_ck);
    worst = 0.0;
    moved = 0;
    outside = 0;
    dithered = 0;
    values = "";
    for (int k = 0; k < 8; k++) begin
      detector_hold = 1'b1;
      repeat (4) @(posedge dsp_ck);
      #0.1;
      held_raw = dut.target;
      held = held_raw / 1024.0;
      rendered = $floor(held * 16.0) / 16.0;
      sum = 0;
      changes = 0;
      last = fine_code();
      for (int cycle = 0; cycle < 64; cycle++) begin
        @(posedge dsp_ck);
        #0.1;
        code = fine_code();
        sum += code;
        if (code != last)
          changes++;
        last = code;
        if (dut.target !== held_raw)
          moved++;
        if (code < $floor(held) || code > $floor(held) + 1 || code != $floor(held) && rendered == $floor(held))
          outside++;
      end
      mean = sum / 64.0;
      error = mean > rendered ? mean - rendered : rendered - mean;
      if (error > worst)
        worst = error;
      if (rendered != $floor(held) && changes > 0)
        dithered++;
      values = {values, $sformatf(" %.4f/%.4f/%.4f", held, rendered, mean)};
      detector_hold = 1'b0;
      repeat (23) @(posedge ref_ck);
    end
    reference_on = 1'b0;
    report("sigma_delta_hold", reached && moved == 0 && outside == 0 && worst < 1.0 / 64.0 && dithered >= 6
                               && tracking_clean(),
           $sformatf("8 holds of 64 filter cycles, target/rendered/mean code%s, worst %.5f codes, %0d dithered, %0d target moves, %0d codes off the neighbours; %s",
                     values, worst, dithered, moved, outside, tracking_summary()));
  endtask

  // The fractional gear at both ends of the fine range: T clamps to 63 and 0 and the code never
  // leaves 0 to 63, against the reference filter.
  task automatic case_saturation_fractional();
    bit     reached_top;
    bit     reached_bottom;
    bit     top;
    bit     bottom;
    integer top_codes;
    integer bottom_codes;
    reset_dut();
    freq_scale = scale_for(16, 128, 66.0);
    configure_fractional(16, 128, 62);
    restart_reference(62);
    write_register(ADDR_CTRL, ctrl_word(MODE_PRESET, 1'b1, BIAS_CYCLES));
    wait_state(TRACK, 200, reached_top);
    repeat (500) @(posedge ref_ck);
    code_min = 63;
    repeat (100) @(posedge ref_ck);
    top = integrator_max == I_TOP && target_max == 63.0 && code_min == 63;
    top_codes = code_min;

    reference_on = 1'b0;
    freq_scale = scale_for(16, 128, -3.0);
    preset_set = 2;
    write_register(ADDR_PRESET, 2);
    restart_reference(2);
    wait_state(TRACK, 200, reached_bottom);
    repeat (500) @(posedge ref_ck);
    code_max = 0;
    repeat (100) @(posedge ref_ck);
    reference_on = 1'b0;
    bottom = integrator_min == 0.0 && target_min == 0.0 && code_max <= 1;
    bottom_codes = code_max;

    report("saturation_fractional", reached_top && reached_bottom && top && bottom && tracking_clean(),
           $sformatf("I %.4f to %.4f, target %.4f to %.4f, least code at the top %0d, greatest at the bottom %0d; %s",
                     integrator_min, integrator_max, target_min, target_max, top_codes, bottom_codes,
                     tracking_summary()));
  endtask

  // kp_auto = 0 in auto mode: the final gear is Kp and Ki of GAIN, the target holds whole codes
  // and the pins follow it without dither.
  task automatic case_lock_integer();
    bit     locked;
    real    lock_us;
    real    error_mhz;
    integer fractions;
    integer differences;
    reset_dut();
    write_register(ADDR_GAIN, GAIN_RESET & 16'hfff7);
    auto_lock(16, 2000, locked, lock_us, error_mhz);
    fractions = 0;
    differences = 0;
    repeat (2048) begin
      @(posedge dsp_ck);
      #0.1;
      if (dut.target[9:0] !== 10'd0)
        fractions++;
      if (fine_code() !== dut.target[15:10])
        differences++;
    end
    report("lock_integer_n16", locked && error_mhz < 0.4 && error_mhz > -0.4 && dut.fractional === 1'b0
                               && fractions == 0 && differences == 0,
           $sformatf("lock %0d after %.2f us, frequency error %.4f MHz, fractional gear %b, %0d filter cycles with a fractional target, %0d with the code off the target",
                     locked, lock_us, error_mhz, dut.fractional, fractions, differences));
  endtask

  // SEQUENCE
  // +only=NAME runs the cases whose names start with NAME, for debugging.
  bit    div_locked;
  string only = "";

  function automatic bit selected(input string name);
    selected = only == "" || name.substr(0, only.len() - 1) == only;
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    void'($value$plusargs("only=%s", only));

    if (selected("register_map")) case_register_map();
    if (selected("lost_updates_n12")) case_lost_updates(12, 0, 7);
    if (selected("lost_updates_n13")) case_lost_updates(13, 1, 5);
    if (selected("lost_updates_n14")) case_lost_updates(14, 0, 7);
    if (selected("lost_updates_n15")) case_lost_updates(15, 2, 3);
    if (selected("lost_updates_n16")) case_lost_updates(16, 0, 7);
    if (selected("div_range")) case_div_range();
    if (selected("preset_start")) case_preset_start(1'b1);
    if (selected("preset_start")) case_preset_start(1'b0);
    if (selected("dco_frozen")) case_dco_frozen();
    if (selected("saturation")) case_saturation();
    if (selected("lock_n12_latency")) case_lock("lock_n12_latency", 12, 24.0 - 0.35 - 8.0e3 / 600.0);
    if (selected("lock_n16")) case_lock("lock_n16", 16, 2.0);
    if (selected("lock_n18")) case_lock("lock_n18", 18, 2.0);
    if (selected("lock_n12_fast_2p5mhz")) case_lock_n12_fast("lock_n12_fast_2p5mhz", 2.5);
    if (selected("lock_n12_fast_5mhz")) case_lock_n12_fast("lock_n12_fast_5mhz", 5.0);
    if (selected("lock_n12_fast_10mhz")) case_lock_n12_fast("lock_n12_fast_10mhz", 10.0);
    if (selected("lock_n12_fast_15mhz")) case_lock_n12_fast("lock_n12_fast_15mhz", 15.0);
    if (selected("lock_ramp")) case_lock_ramp("lock_ramp", 0.03);
    if (selected("cal_fail")) case_cal_fail(1'b1);
    if (selected("cal_fail")) case_cal_fail(1'b0);
    if (selected("reach_above_fine32")) case_above_fine32();
    if (selected("offset_after_search")) case_offset_after_search();
    if (selected("slip_no_lock")) case_slip_no_lock();
    if (selected("div_")) case_div_reserved_locked(div_locked);
    if (selected("div_")) case_div_while_locked(div_locked);
    if (selected("oscillator_stopped")) case_oscillator_stopped();
    if (selected("reference_stopped")) case_reference_stopped();
    if (selected("supply_step")) case_supply_step();
    if (selected("slip_noise_90")) case_slip_noise("slip_noise_90", 900, 1'b1);
    if (selected("slip_noise_70")) case_slip_noise("slip_noise_70", 700, 1'b0);
    if (selected("drift_carry")) case_drift_carry();
    if (selected("reset_mid_search")) case_reset_mid_search();
    if (selected("enable_cycle")) case_enable_cycle();
    if (selected("bias_off_start")) case_bias_off_start();
    if (selected("window_restart")) case_window_restart();
    if (selected("lost_updates_fractional")) case_lost_updates_fractional(12, 40);
    if (selected("lost_updates_fractional")) case_lost_updates_fractional(14, 150);
    if (selected("kp_table")) case_kp_table();
    if (selected("sigma_delta_hold")) case_sigma_delta_hold();
    if (selected("saturation_fractional")) case_saturation_fractional();
    if (selected("lock_integer_n16")) case_lock_integer();
    if (selected("drift_kp_boundary")) case_drift_kp_boundary();
    if (selected("track_step_late_gears")) case_track_step_late_gears();
    if (selected("track_step_slipping")) case_track_step_slipping();
    if (only == "")
      report("search_counts", search_counts >= 20 && search_count_errors == 0,
             $sformatf("%0d band-search counts, %0d off by more than one count, worst %.2f at M = 128 scale",
                       search_counts, search_count_errors, search_count_worst));


    $display("END cases %0d failures %0d", cases, failures);
    $finish;
  end

  // Bounds the run if a wait never completes.
  initial begin
    #20_000_000;
    $display("ABORT simulation bound reached");
    $fatal(1);
  end

endmodule

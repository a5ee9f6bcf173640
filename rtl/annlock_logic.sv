`timescale 1ns/1ps

// Loop filter, sequencer and register block of the annlock PLL.

module annlock_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage      <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      stage      <= 1'b1;
      rst_sync_n <= stage;
    end
endmodule

module annlock_sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= 1'b0;
      q     <= 1'b0;
    end else begin
      stage <= d;
      q     <= stage;
    end
endmodule

module annlock_logic #(
  // Codes from reset until a band search or a register write: by default the middle band and
  // fine code; an integration may set the band nearest its own frequency.
  parameter logic [7:0]  BAND_RESET   = 8'd128,
  parameter logic [5:0]  PRESET_RESET = 6'd32,
  // R_c of every carry depth until it is learned, fine codes with 6 fraction bits. It is set from
  // the coarse step measured in fine steps on the oscillator bench.
  parameter logic [11:0] RATIO_RESET  = {6'd32, 6'd0}
) (
  input  logic        rst_n,
  input  logic        ref_ck,
  input  logic        dsp_ck,
  input  logic        bb_d,
  input  logic        bb_t,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [7:0]  coarse,
  output logic [14:0] fine_t,
  output logic [1:0]  fine_b,
  output logic [3:0]  div_p,
  output logic        div_ext,
  output logic        align,
  output logic        bias_en,
  output logic        lock
);

  // ADDRESSES, MODES AND STATES
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_DIV    = 3'd1;
  localparam logic [2:0] ADDR_GAIN   = 3'd2;
  localparam logic [2:0] ADDR_BAND   = 3'd3;
  localparam logic [2:0] ADDR_PRESET = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_CODES  = 3'd6;
  localparam logic [2:0] ADDR_RATIO  = 3'd7;

  localparam logic [1:0] MODE_AUTO   = 2'd0;
  localparam logic [1:0] MODE_DCO    = 2'd1;
  localparam logic [1:0] MODE_PRESET = 2'd2;

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_WAIT   = 3'd1;
  localparam logic [2:0] BAND_SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRACK       = 3'd4;
  localparam logic [2:0] LOCKED      = 3'd5;
  localparam logic [2:0] CAL_FAIL    = 3'd6;

  localparam logic [7:0] BIAS_WAIT_RESET = 8'd75;   // reference cycles, 1.5 us
  localparam logic [1:0] ALIGN_CYCLES    = 2'd2;
  localparam int         WINDOW_LOG2     = 5;       // 32 reference cycles a window

  // Gears. With the fractional final gear the two bridges run just before it, after GEAR_8 in
  // ACQUIRE and after GEAR_2 behind a drift step.
  localparam logic [2:0] GEAR_ACQ    = 3'd0;   // acquisition pair of GAIN
  localparam logic [2:0] GEAR_8      = 3'd1;   // Kp 8, Ki 2^-2
  localparam logic [2:0] GEAR_4      = 3'd2;   // Kp 4, Ki 2^-4
  localparam logic [2:0] GEAR_2      = 3'd3;   // Kp 2, Ki 2^-5
  localparam logic [2:0] GEAR_FINAL  = 3'd4;   // Kp and Ki of GAIN
  localparam logic [2:0] GEAR_BRIDGE = 3'd5;   // fractional, Ki 16 kp8 / 1024
  localparam logic [2:0] GEAR_LEVEL  = 3'd6;   // fractional, Ki 4 kp8 / 1024

  function automatic logic [14:0] thermometer(input logic [3:0] level);
    for (int k = 0; k < 15; k++)
      thermometer[k] = int'(level) > k;
  endfunction

  // RESET SYNCHRONISERS
  // The dsp_ck domain is also held in reset while the oscillator is disabled or found stopped, so
  // it never resumes from stale state. The ref_ck ends of its handshakes are cleared with it.
  logic ref_rst_n;
  logic dsp_rst_n;
  logic dsp_hold;
  logic dsp_link_n;

  assign dsp_link_n = rst_n && !dsp_hold;

  annlock_reset_sync ref_reset (.clk(ref_ck), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  annlock_reset_sync dsp_reset (.clk(dsp_ck), .rst_n(dsp_link_n), .rst_sync_n(dsp_rst_n));

  // REF_CK DOMAIN

  // REGISTER BLOCK
  logic       enable;
  logic [1:0] mode;
  logic [7:0] bias_wait;
  logic       kp_auto;
  logic [2:0] kp_log2;
  logic [2:0] ki_shift;
  logic [2:0] kp_acq_log2;
  logic [2:0] ki_acq_shift;
  logic [7:0] band;
  logic       band_override;
  logic [5:0] preset;
  logic [2:0] ratio_select;
  logic       error;
  logic [4:0] div_n;
  logic       div_valid;
  logic       ctrl_change;
  logic       restart_write;

  assign div_n     = div_ext ? {1'b0, div_p} + 5'd8 : {1'b0, div_p} + 5'd16;
  assign div_valid = wdata[15:5] == '0 && wdata[4:0] >= 5'd12 && wdata[4:0] <= 5'd18;

  // A mode or enable change restarts like a write to DIV, BAND or PRESET.
  assign ctrl_change   = wdata[3] || wdata[0] != enable || wdata[2:1] != mode;
  assign restart_write = we && (addr == ADDR_CTRL && ctrl_change || addr == ADDR_DIV && div_valid
                                || addr == ADDR_BAND || addr == ADDR_PRESET);

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      enable        <= 1'b0;
      mode          <= MODE_AUTO;
      bias_wait     <= BIAS_WAIT_RESET;
      div_ext       <= 1'b0;
      div_p         <= 4'd0;
      kp_auto       <= 1'b1;
      kp_log2       <= 3'd0;
      ki_shift      <= 3'd7;
      kp_acq_log2   <= 3'd5;
      ki_acq_shift  <= 3'd0;
      band          <= BAND_RESET;
      band_override <= 1'b0;
      preset        <= PRESET_RESET;
      ratio_select  <= 3'd0;
      error         <= 1'b0;
    end else if (we) begin
      case (addr)
        ADDR_CTRL: {bias_wait, mode, enable} <= {wdata[15:8], wdata[2:0]};
        ADDR_DIV: begin
          error <= !div_valid;
          if (div_valid) begin
            div_ext <= !wdata[4];
            div_p   <= wdata[4] ? wdata[3:0] : wdata[3:0] - 4'd8;
          end
        end
        ADDR_GAIN: begin
          kp_log2      <= wdata[2:0];
          kp_auto      <= wdata[3];
          ki_shift     <= wdata[6:4];
          kp_acq_log2  <= wdata[10:8];
          ki_acq_shift <= wdata[14:12];
        end
        ADDR_BAND:   {band_override, band} <= wdata[8:0];
        ADDR_PRESET: preset <= wdata[5:0];
        ADDR_RATIO:  ratio_select <= wdata[2:0];
        default: ;
      endcase
    end

  assign bias_en = enable;

  // BIAS TIMER
  logic [7:0] bias_count;
  logic       bias_ready;

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      bias_count <= '0;
      bias_ready <= 1'b0;
    end else if (!enable) begin
      bias_count <= '0;
      bias_ready <= 1'b0;
    end else begin
      if (!bias_ready)
        bias_count <= bias_count + 8'd1;
      bias_ready <= bias_ready || bias_count >= bias_wait;
    end

  // REFERENCE WINDOW
  // The band search restarts the window after a code change. The restart is acknowledged a
  // reference cycle before the window edge that it causes, and no other edge falls in that cycle,
  // so the dsp_ck domain can never take an older edge for it.
  logic [WINDOW_LOG2-1:0] window_count;
  logic                   window_toggle;
  logic                   window_restart;
  logic                   window_restart_ref;
  logic                   window_restart_seen;

  annlock_sync2 window_restart_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(window_restart), .q(window_restart_ref));

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      window_count        <= '0;
      window_toggle       <= 1'b0;
      window_restart_seen <= 1'b0;
    end else if (dsp_hold) begin
      window_count        <= window_count + 1'b1;
      window_restart_seen <= 1'b0;
      if (&window_count)
        window_toggle <= !window_toggle;
    end else if (window_restart_ref != window_restart_seen) begin
      window_restart_seen <= window_restart_ref;
      window_count        <= '1;
    end else begin
      window_count <= window_count + 1'b1;
      if (&window_count)
        window_toggle <= !window_toggle;
    end

  // FILTER CLOCK WATCHDOG
  // dsp_ck toggles alive every fourth cycle, so the synchroniser never sees it alias to a standstill
  // below a filter clock of 300 MHz.
  localparam logic [4:0] SILENT_LIMIT = 5'd16;

  logic       alive_toggle;
  logic       alive_ref;
  logic       alive_last;
  logic [4:0] silent_count;
  logic       no_clock;

  annlock_sync2 alive_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(alive_toggle), .q(alive_ref));

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      alive_last   <= 1'b0;
      silent_count <= '0;
      no_clock     <= 1'b0;
    end else begin
      alive_last <= alive_ref;
      if (!bias_ready || dsp_hold || alive_ref != alive_last)
        silent_count <= '0;
      else if (silent_count != SILENT_LIMIT)
        silent_count <= silent_count + 5'd1;
      if (restart_write || !enable)
        no_clock <= 1'b0;
      else if (silent_count == SILENT_LIMIT)
        no_clock <= 1'b1;
    end

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n)
      dsp_hold <= 1'b1;
    else
      dsp_hold <= !enable || no_clock && !restart_write;

  // CONFIGURATION TO DSP_CK
  // The word is held from its toggle until the acknowledge returns and is then sent again, so a
  // dsp_ck domain that leaves reset late still receives the current settings.
  localparam int CONFIG_BITS = 39;

  logic [CONFIG_BITS-1:0] config_hold;
  logic                   config_toggle;
  logic                   config_ack;
  logic                   config_seen;
  logic                   restart_pending;

  annlock_sync2 config_ack_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(config_seen), .q(config_ack));

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      config_hold     <= '0;
      config_toggle   <= 1'b0;
      restart_pending <= 1'b0;
    end else if (dsp_hold) begin
      // Nothing is sent while the dsp_ck side is held, so the first word it takes after release
      // holds the mode written with enable, not the one in force before.
      config_toggle   <= 1'b0;
      restart_pending <= 1'b0;
    end else begin
      if (config_ack == config_toggle) begin
        config_hold   <= {restart_pending, mode, kp_auto, kp_log2, ki_shift, kp_acq_log2, ki_acq_shift,
                          band_override, band, preset, ratio_select, div_n};
        config_toggle <= !config_toggle;
      end
      restart_pending <= restart_write || (restart_pending && config_ack != config_toggle);
    end

  // ALIGN PULSE
  // align falls on a ref_ck edge so that div_fb restarts a clock-to-q delay after a reference edge.
  logic       align_request;
  logic       align_request_ref;
  logic       align_target;
  logic       align_served;
  logic [1:0] align_count;

  annlock_sync2 align_request_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(align_request), .q(align_request_ref));

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      align        <= 1'b0;
      align_target <= 1'b0;
      align_served <= 1'b0;
      align_count  <= 2'd0;
    end else if (dsp_hold) begin
      align        <= 1'b0;
      align_target <= 1'b0;
      align_served <= 1'b0;
      align_count  <= 2'd0;
    end else if (align) begin
      align_count <= align_count - 2'd1;
      if (align_count == 2'd0) begin
        align        <= 1'b0;
        align_served <= align_target;
      end
    end else if (align_request_ref != align_served) begin
      align        <= 1'b1;
      align_target <= align_request_ref;
      align_count  <= ALIGN_CYCLES - 2'd1;
    end

  // STATUS FROM DSP_CK
  localparam int STATUS_BITS = 31;

  logic [STATUS_BITS-1:0] status_hold;
  logic                   status_toggle;
  logic                   status_request;
  logic                   status_seen;
  logic [2:0]             status_state;
  logic [7:0]             status_coarse;
  logic [5:0]             status_fine;
  logic                   status_fail_high;
  logic                   status_no_ref;
  logic [2:0]             status_depth;
  logic                   status_learned;
  logic [7:0]             status_ratio;

  annlock_sync2 status_request_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(status_toggle), .q(status_request));

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      status_seen      <= 1'b0;
      status_state     <= RESET;
      status_coarse    <= BAND_RESET;
      status_fine      <= PRESET_RESET;
      status_fail_high <= 1'b0;
      status_no_ref    <= 1'b0;
      status_depth     <= 3'd0;
      status_learned   <= 1'b0;
      status_ratio     <= RATIO_RESET[11:4];
    end else if (dsp_hold) begin
      status_seen      <= 1'b0;
      status_state     <= RESET;
      status_coarse    <= BAND_RESET;
      status_fine      <= PRESET_RESET;
      status_fail_high <= 1'b0;
      status_no_ref    <= 1'b0;
    end else if (status_request != status_seen) begin
      status_seen <= status_request;
      {status_state, status_coarse, status_fine, status_fail_high, status_no_ref, status_depth,
       status_learned, status_ratio} <= status_hold;
    end

  // LOCK PIN
  // ref_missing comes straight from the dsp_ck domain, so LOCK falls without a reference edge.
  // A restart write blocks LOCK at once, until the dsp_ck domain has answered it.
  logic locked_dsp;
  logic locked_ref;
  logic lock_block;
  logic ref_missing;

  annlock_sync2 lock_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(locked_dsp), .q(locked_ref));

  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n)
      lock_block <= 1'b0;
    else
      lock_block <= restart_write || lock_block && (locked_ref || restart_pending);

  assign lock = locked_ref && !lock_block && !dsp_hold && !ref_missing;

  // READ PORT
  always_ff @(posedge ref_ck or negedge ref_rst_n)
    if (!ref_rst_n)
      rdata <= '0;
    else
      case (addr)
        ADDR_CTRL:   rdata <= {bias_wait, 5'd0, mode, enable};
        ADDR_DIV:    rdata <= {11'd0, div_n};
        ADDR_GAIN:   rdata <= {1'b0, ki_acq_shift, 1'b0, kp_acq_log2, 1'b0, ki_shift, kp_auto, kp_log2};
        ADDR_BAND:   rdata <= {7'd0, band_override, band};
        ADDR_PRESET: rdata <= {10'd0, preset};
        ADDR_STATUS: rdata <= {7'd0, status_fail_high, status_no_ref, error, no_clock,
                               status_state == CAL_FAIL, locked_ref && !lock_block && !dsp_hold,
                               status_state};
        ADDR_CODES:  rdata <= {2'd0, status_fine, status_coarse};
        ADDR_RATIO:  rdata <= {status_learned, status_depth, status_ratio, 4'd0};
      endcase

  // DSP_CK DOMAIN

  // CONFIGURATION IN DSP_CK
  logic       config_request;
  logic       config_valid;
  logic       restart;
  logic [1:0] dsp_mode;
  logic       dsp_kp_auto;
  logic [2:0] dsp_kp_log2;
  logic [2:0] dsp_ki_shift;
  logic [2:0] dsp_kp_acq_log2;
  logic [2:0] dsp_ki_acq_shift;
  logic       dsp_override;
  logic [7:0] dsp_band;
  logic [5:0] dsp_preset;
  logic [2:0] dsp_ratio_select;
  logic [4:0] dsp_n;

  annlock_sync2 config_request_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(config_toggle), .q(config_request));

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      config_seen      <= 1'b0;
      config_valid     <= 1'b0;
      restart          <= 1'b0;
      dsp_mode         <= MODE_DCO;
      dsp_kp_auto      <= 1'b1;
      dsp_kp_log2      <= 3'd0;
      dsp_ki_shift     <= 3'd7;
      dsp_kp_acq_log2  <= 3'd5;
      dsp_ki_acq_shift <= 3'd0;
      dsp_override     <= 1'b0;
      dsp_band         <= BAND_RESET;
      dsp_preset       <= PRESET_RESET;
      dsp_ratio_select <= 3'd0;
      dsp_n            <= 5'd16;
    end else begin
      config_seen <= config_request;
      restart     <= config_request != config_seen && config_hold[CONFIG_BITS-1];
      if (config_request != config_seen) begin
        config_valid <= 1'b1;
        {dsp_mode, dsp_kp_auto, dsp_kp_log2, dsp_ki_shift, dsp_kp_acq_log2, dsp_ki_acq_shift, dsp_override,
         dsp_band, dsp_preset, dsp_ratio_select, dsp_n} <= config_hold[CONFIG_BITS-2:0];
      end
    end

  // CLOCK ALIVE, BIAS AND ALIGN
  logic [1:0] alive_count;
  logic       bias_settled;
  logic       align_high;
  logic       align_done;

  annlock_sync2 bias_ready_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(bias_ready), .q(bias_settled));
  annlock_sync2 align_pin_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(align), .q(align_high));
  annlock_sync2 align_done_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(align_served), .q(align_done));

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      alive_count  <= '0;
      alive_toggle <= 1'b0;
    end else begin
      alive_count <= alive_count + 2'd1;
      if (&alive_count)
        alive_toggle <= !alive_toggle;
    end

  // WINDOW COUNTER
  // Filter cycles between window edges, the last four windows kept. The counter runs in every
  // state and also watches the reference: four windows without an edge at the target count is
  // NO_REF.
  logic       window_ref;
  logic       window_restart_done;
  logic       window_last;
  logic       window_edge;
  logic       window_edge_late;
  logic [9:0] cycle_count;
  logic [7:0] window_cycles [4];
  logic [2:0] windows_valid;
  logic       windows_clear;
  logic       window_edge_sum;
  logic       window_edge_count;
  logic [9:0] count_64;
  logic [9:0] count_upper;
  logic [9:0] count_128;
  logic [9:0] target_128;
  logic [9:0] missing_limit;
  logic       no_ref;

  annlock_sync2 window_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(window_toggle), .q(window_ref));
  annlock_sync2 window_done_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(window_restart_seen), .q(window_restart_done));

  assign window_edge   = window_ref != window_last;
  assign target_128    = {1'b0, dsp_n, 4'd0};
  assign missing_limit = {1'b0, dsp_n, 4'd0};   // 4 windows at the target

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      window_last      <= 1'b0;
      window_edge_late <= 1'b0;
      window_edge_sum  <= 1'b0;
      window_edge_count <= 1'b0;
      count_64         <= '0;
      count_upper      <= '0;
      count_128        <= '0;
      cycle_count      <= '0;
      for (int k = 0; k < 4; k++)
        window_cycles[k] <= '0;
      windows_valid    <= '0;
      ref_missing      <= 1'b0;
    end else begin
      window_last      <= window_ref;
      window_edge_late <= window_edge;
      window_edge_sum  <= window_edge_late;
      window_edge_count <= window_edge_sum;
      count_64         <= {2'd0, window_cycles[0]} + {2'd0, window_cycles[1]};
      count_upper      <= {2'd0, window_cycles[2]} + {2'd0, window_cycles[3]};
      count_128        <= count_64 + count_upper;
      if (window_edge) begin
        cycle_count      <= 10'd1;
        window_cycles[0] <= cycle_count > 10'd255 ? 8'd255 : cycle_count[7:0];
        for (int k = 1; k < 4; k++)
          window_cycles[k] <= window_cycles[k-1];
      end else if (cycle_count != '1) begin
        cycle_count <= cycle_count + 10'd1;
      end
      if (windows_clear || window_restart != window_restart_done)
        windows_valid <= '0;
      else if (window_edge && windows_valid != 3'd7)
        windows_valid <= windows_valid + 3'd1;
      ref_missing <= !window_edge && (ref_missing || cycle_count > missing_limit);
    end

  // DECISIONS
  // The filter loads on the decision itself; everything else uses a registered copy, so the
  // sequencer adds no logic to the half-cycle path from bb_d and bb_t.
  logic        toggle_last;
  logic        fresh;
  logic        accept;
  logic        taken;
  logic        decision;
  logic        decision_up;

  assign fresh = bb_t != toggle_last;
  assign taken = fresh && accept;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      toggle_last <= 1'b0;
      decision    <= 1'b0;
      decision_up <= 1'b0;
    end else begin
      toggle_last <= bb_t;
      decision    <= taken;
      decision_up <= bb_d;
    end

  // SUM OF E OVER 64 DECISIONS
  logic [63:0]       e_history;
  logic [6:0]        e_count;
  logic signed [7:0] e_sum;
  logic              e_clear;
  logic [6:0]        gear_decisions;
  logic              gear_clear;
  logic [7:0]        e_magnitude;
  logic              window_full;
  logic              e_moderate;
  logic              e_unpinned;         // within 56, for the lock test
  logic              e_closing;          // within 48, for the lock test
  logic              gear_settled;
  logic [6:0]        steady_decisions;   // since the sum of e last left +-32 or the gear changed

  assign e_magnitude = e_sum < 0 ? 8'(-e_sum) : 8'(e_sum);
  assign window_full = e_count == 7'd64;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      e_history        <= '0;
      e_count          <= '0;
      e_sum            <= '0;
      gear_decisions   <= '0;
      steady_decisions <= '0;
      e_moderate       <= 1'b0;
      e_unpinned       <= 1'b0;
      e_closing        <= 1'b0;
      gear_settled     <= 1'b0;
    end else begin
      if (e_clear) begin
        e_count <= '0;
        e_sum   <= '0;
      end else if (decision) begin
        e_history <= {e_history[62:0], decision_up};
        if (!window_full)
          e_count <= e_count + 7'd1;
        e_sum <= e_sum + (decision_up ? 8'sd1 : -8'sd1)
                 - (window_full ? (e_history[63] ? 8'sd1 : -8'sd1) : 8'sd0);
      end
      if (gear_clear || e_clear)
        gear_decisions <= '0;
      else if (decision && gear_decisions != 7'd64)
        gear_decisions <= gear_decisions + 7'd1;
      if (gear_clear || e_clear || !e_moderate)
        steady_decisions <= '0;
      else if (decision && !steady_decisions[6])
        steady_decisions <= steady_decisions + 7'd1;
      e_moderate   <= window_full && e_magnitude <= 8'd32 && !e_clear;
      e_unpinned   <= window_full && e_magnitude <= 8'd56 && !e_clear;
      e_closing    <= window_full && e_magnitude <= 8'd48 && !e_clear;
      gear_settled <= window_full && e_magnitude <= 8'd16 && gear_decisions == 7'd64
                      && !gear_clear && !e_clear;
    end

  // SLIP TEST
  // Lock is lost when the sum of e over a block of 512 decisions exceeds 320 in magnitude (416 or
  // more of one sign). Blocks restart with the sum of e at every start of acquisition. A window of
  // 64 decisions fires in steady state with the fractional gains, so only the gear tests keep it.
  logic [8:0]         block_count;
  logic signed [10:0] block_sum;
  logic signed [10:0] block_total;
  logic               block_slip;

  assign block_total = block_sum + (decision_up ? 11'sd1 : -11'sd1);

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      block_count <= '0;
      block_sum   <= '0;
      block_slip  <= 1'b0;
    end else begin
      block_slip <= 1'b0;
      if (e_clear) begin
        block_count <= '0;
        block_sum   <= '0;
      end else if (decision) begin
        block_count <= block_count + 9'd1;
        if (&block_count) begin
          block_sum  <= '0;
          block_slip <= block_total > 11'sd320 || block_total < -11'sd320;
        end else begin
          block_sum <= block_total;
        end
      end
    end

  // SEQUENCER STATE
  logic [2:0]  state;
  logic [2:0]  gear;
  logic        aligned;
  logic        tracking;
  logic        auto_mode;
  logic [7:0]  set_coarse;
  logic [5:0]  set_fine;
  logic        fail_high;
  logic [10:0] decision_count;     // in ACQUIRE or TRACK, or since a drift step
  logic [9:0]  track_count;        // in TRACK since the last gear change or drift step
  logic        acquire_returned;

  assign auto_mode = dsp_mode == MODE_AUTO;
  assign tracking  = state == ACQUIRE || state == TRACK || state == LOCKED;

  // FILTER REGISTERS
  logic [15:0] integrator;          // 6 integer, 10 fraction bits
  logic [15:0] target;              // I + e Kp held between decisions, 6.10
  logic [3:0]  sd_acc;              // sigma-delta accumulator, 4 fraction bits
  logic [5:0]  fine;

  // DRIFT TRACKING
  logic [7:0]  ratio_table [8];     // R_c by carry depth, 2 fraction bits
  logic [7:0]  ratio_learned;
  logic [4:0]  low_count;
  logic [4:0]  high_count;
  logic        step_armed;
  logic        step_applied;
  logic        stepped;
  logic        step_was_up;
  logic [2:0]  step_depth;
  logic [5:0]  step_whole;         // R_c applied, whole codes
  logic [15:0] step_integrator;
  logic        step_settling;     // waiting to learn R_c
  logic        loss_held;         // first step at an unlearned depth
  logic        learn;
  logic        learn_write;
  logic signed [13:0] learn_sum;    // 6.6 fine codes
  logic [6:0]  learn_low;          // bits 5..0 of the difference and their borrow
  logic signed [7:0]  learn_high;  // whole codes of the difference, before the borrow
  logic        drift_allowed;
  logic [2:0]  depth_up;
  logic [2:0]  depth_down;
  logic [5:0]  whole_ratio_up;    // R_c in whole codes for a step from the present coarse code
  logic [5:0]  whole_ratio_down;
  logic        at_low;
  logic        at_high;

  function automatic logic [2:0] trailing_ones(input logic [7:0] value);
    trailing_ones = 3'd7;
    for (int k = 6; k >= 0; k--)
      if (!value[k])
        trailing_ones = 3'(k);
  endfunction

  assign depth_up   = trailing_ones(coarse);
  assign depth_down = trailing_ones(~coarse);
  assign drift_allowed = auto_mode && tracking && aligned && !ref_missing && !step_settling
                         && !step_armed && !stepped && !learn && !learn_write;

  // GAINS
  // Decoded a cycle ahead from the gear and the coarse code, so the candidates start from registers.
  // The fractional gains reset to zero, not to their decoded values, because flops with an
  // asynchronous set are over a nanosecond slower at the slow corner; the filter takes no decision
  // for many cycles after reset.
  // The bridges move the target by the final gear's Kp + Ki and put 16 Ki or 4 Ki of it into I, so
  // their proportional steps are Kp - 15 Ki and Kp - 3 Ki. The held fraction sums then serve every
  // fractional gear unchanged.
  logic [6:0]  kp_step;
  logic [5:0]  kp_plus;        // Kp + 1
  logic [5:0]  kp_low;         // Kp - 1, the bits below Kp
  logic [5:0]  kp_top;         // 64 - Kp
  logic [5:0]  kp_top_less;    // 63 - Kp
  logic [10:0] ki_step;        // 10 fraction bits
  logic [6:0]  kp_decoded;
  logic [2:0]  gear_kp_log2;
  logic [2:0]  gear_ki_shift;
  logic [2:0]  kp8;            // fractional gear: Kp = kp8 / 8, Ki = kp8 / 1024
  logic [2:0]  kp8_decoded;
  logic [2:0]  kp8_bridge;     // kp8 of the bridges' Ki, at least 4
  logic        fractional;
  logic        fractional_decoded;

  // kp8 by coarse code. Kp times the relative fine step stays near 75 ppm at every corner and N.
  function automatic logic [2:0] kp_eighths(input logic [7:0] band);
    if (band <= 8'd31)       kp_eighths = 3'd2;
    else if (band <= 8'd55)  kp_eighths = 3'd3;
    else if (band <= 8'd89)  kp_eighths = 3'd4;
    else if (band <= 8'd119) kp_eighths = 3'd5;
    else if (band <= 8'd169) kp_eighths = 3'd6;
    else                     kp_eighths = 3'd7;
  endfunction

  always_comb
    case (gear)
      GEAR_ACQ: {gear_kp_log2, gear_ki_shift} = {dsp_kp_acq_log2, dsp_ki_acq_shift};
      GEAR_8:   {gear_kp_log2, gear_ki_shift} = {3'd3, 3'd2};
      GEAR_4:   {gear_kp_log2, gear_ki_shift} = {3'd2, 3'd4};
      GEAR_2:   {gear_kp_log2, gear_ki_shift} = {3'd1, 3'd5};
      default:  {gear_kp_log2, gear_ki_shift} = {dsp_kp_log2, dsp_ki_shift};
    endcase

  assign kp_decoded         = gear_kp_log2 > 3'd6 ? 7'd64 : 7'd1 << gear_kp_log2;
  assign kp8_decoded        = kp_eighths(coarse);
  assign kp8_bridge         = kp8_decoded < 3'd4 ? 3'd4 : kp8_decoded;
  assign fractional_decoded = (gear == GEAR_FINAL || gear == GEAR_BRIDGE || gear == GEAR_LEVEL) && dsp_kp_auto;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      kp_step     <= 7'd1;
      kp_plus     <= 6'd2;
      kp_low      <= 6'd0;
      kp_top      <= 6'd63;
      kp_top_less <= 6'd62;
      ki_step     <= 11'd8;
      kp8         <= '0;
      fractional  <= 1'b0;
    end else begin
      kp_step     <= kp_decoded;
      kp_plus     <= 6'(kp_decoded + 7'd1);
      kp_low      <= 6'(kp_decoded - 7'd1);
      kp_top      <= 6'(7'd64 - kp_decoded);
      kp_top_less <= 6'(7'd63 - kp_decoded);
      ki_step     <= !fractional_decoded ? 11'd1024 >> gear_ki_shift
                   : gear == GEAR_BRIDGE ? {4'd0, kp8_bridge, 4'd0}
                   : gear == GEAR_LEVEL ? {6'd0, kp8_bridge, 2'd0} : {8'd0, kp8_decoded};
      kp8         <= kp8_decoded;
      fractional  <= fractional_decoded;
    end

  // INTEGRATOR
  // With Ki of one code or less, floor(I_e) is floor(I) or its neighbour, so the codes of both
  // neighbours are formed from the I register beside the fraction adder, which only selects.
  logic [5:0]  whole;
  logic [5:0]  whole_next;
  logic [5:0]  whole_previous;
  logic [10:0] fraction_up;
  logic [10:0] fraction_down;
  logic [15:0] integrator_up;
  logic [15:0] integrator_down;

  assign whole          = integrator[15:10];
  assign whole_next     = &whole ? whole : whole + 6'd1;
  assign whole_previous = whole == '0 ? whole : whole - 6'd1;
  assign fraction_up    = {1'b0, integrator[9:0]} + ki_step;
  assign fraction_down  = {1'b0, integrator[9:0]} - ki_step;

  // candidates for e = +1 and e = -1
  assign integrator_up   = !fraction_up[10] ? {whole, fraction_up[9:0]}
                         : &whole ? 16'hffff : {whole_next, fraction_up[9:0]};
  assign integrator_down = !fraction_down[10] ? {whole, fraction_down[9:0]}
                         : whole == '0 ? 16'd0 : {whole_previous, fraction_down[9:0]};

  // INTEGER GEARS
  // code_e = floor(I_e) + e min(Kp, floor(I_e), 63 - floor(I_e)). The proportional step is limited
  // to the distance to the nearer end of the fine range, so the mean code stays at I; a clipped
  // step of 32 would pull I toward the ends. Kp is a power of two, so floor(I) is tested against Kp
  // and 64 - Kp with masks and equalities rather than comparators, and the neighbours' tests and
  // sums use floor(I) itself, so no carry chain sits in series with another on this path.
  logic [5:0] code_up_same;
  logic [5:0] code_up_next;
  logic [5:0] code_down_same;
  logic [5:0] code_down_prev;
  logic [5:0] stepped_up;
  logic [5:0] stepped_down;
  logic below_kp;         // floor(I) < Kp
  logic at_top;           // floor(I) >= 64 - Kp
  logic is_kp_low;        // floor(I) = Kp - 1
  logic is_kp;
  logic is_top;           // floor(I) = 64 - Kp
  logic is_top_less;      // floor(I) = 63 - Kp

  assign below_kp    = (whole & ~kp_low) == '0;
  assign at_top      = &(whole | kp_low);
  assign is_kp_low   = whole == kp_low;
  assign is_kp       = {1'b0, whole} == kp_step;
  assign is_top      = whole == kp_top && !kp_step[6];
  assign is_top_less = whole == kp_top_less && !kp_step[6];

  assign code_up_same   = whole[5] && at_top ? 6'd63
                        : !whole[5] && below_kp ? {whole[4:0], 1'b0}
                        : whole + kp_step[5:0];
  assign code_down_same = !whole[5] && below_kp ? 6'd0
                        : whole[5] && at_top ? {whole[4:0], 1'b1}
                        : whole - kp_step[5:0];
  assign code_up_next   = (whole[5] || whole == 6'd31) && (at_top || is_top_less) ? 6'd63
                        : !whole[5] && whole != 6'd31 && below_kp && !is_kp_low ? {whole_next[4:0], 1'b0}
                        : whole + kp_plus;
  assign code_down_prev = (!whole[5] || whole == 6'd32) && (below_kp || is_kp) ? 6'd0
                        : whole[5] && whole != 6'd32 && at_top && !is_top ? {whole_previous[4:0], 1'b1}
                        : whole - kp_plus;
  assign stepped_up     = fraction_up[10] ? code_up_next : code_up_same;
  assign stepped_down   = fraction_down[10] ? code_down_prev : code_down_same;

  // FRACTIONAL GEAR
  // T_e = I_e + e Kp, clamped to 0 to 63, and the code is floor(T_e + acc) with T_e cut to four
  // fraction bits. I + e (Kp + Ki) equals T_e wherever I_e saturates, since T_e is then clamped.
  // Kp + Ki is below one code, so only frac(I) + Kp + Ki and frac(I) + 1 - Kp - Ki are needed,
  // and both are held in registers (fraction_sum_up and fraction_sum_down), formed a cycle ahead
  // for every outcome of the decision being loaded. Only the 4-bit sum with acc and selects remain
  // between registers and the code flops. The down sums add 1024 - Kp - Ki, which keeps them
  // positive with the borrow in their upper bits.
  logic [9:0]  gain_now;             // Kp + Ki of the coarse code now in force, 10 fraction bits
  logic [9:0]  gain_now_less;        // 1 - Kp - Ki
  logic [9:0]  gain_above;           // the same for coarse + 1 and coarse - 1
  logic [9:0]  gain_above_less;
  logic [9:0]  gain_below;
  logic [9:0]  gain_below_less;
  logic [9:0]  gain_set;
  logic [9:0]  gain_set_less;
  logic [9:0]  gain_step;
  logic [9:0]  gain_step_less;
  logic [9:0]  gain_hold;
  logic [9:0]  gain_hold_less;
  logic [10:0] fraction_sum_up;      // frac(I) + Kp + Ki of the next decision
  logic [10:0] fraction_sum_down;
  logic [10:0] fraction_next_up;     // frac(I) + gain_now, for the decision after it
  logic [10:0] fraction_next_down;

  function automatic logic [9:0] gain_of(input logic [2:0] eighths);
    gain_of = {eighths, 4'd0, eighths};
  endfunction

  function automatic logic [9:0] gain_less_of(input logic [2:0] eighths);
    gain_less_of = 10'(11'd1024 - {eighths, 7'd0} - {8'd0, eighths});
  endfunction

  // gain_now follows the coarse code being loaded, one cycle ahead of kp8. A drift step is
  // applied only after the coarse code has been steady for many cycles, so the neighbours' gains
  // registered from it are in place.
  assign gain_set       = gain_of(kp_eighths(set_coarse));
  assign gain_set_less  = gain_less_of(kp_eighths(set_coarse));
  assign gain_step      = step_was_up ? gain_above : gain_below;
  assign gain_step_less = step_was_up ? gain_above_less : gain_below_less;
  assign gain_hold      = !tracking ? gain_set : step_armed ? gain_step : gain_now;
  assign gain_hold_less = !tracking ? gain_set_less : step_armed ? gain_step_less : gain_now_less;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      gain_now        <= '0;
      gain_now_less   <= '0;
      gain_above      <= '0;
      gain_above_less <= '0;
      gain_below      <= '0;
      gain_below_less <= '0;
    end else begin
      gain_above      <= gain_of(kp_eighths(coarse + 8'd1));
      gain_above_less <= gain_less_of(kp_eighths(coarse + 8'd1));
      gain_below      <= gain_of(kp_eighths(coarse - 8'd1));
      gain_below_less <= gain_less_of(kp_eighths(coarse - 8'd1));
      if (fresh && accept) begin
        gain_now      <= gain_now;
        gain_now_less <= gain_now_less;
      end else begin
        gain_now      <= gain_hold;
        gain_now_less <= gain_hold_less;
      end
    end

  // sums after a decision, from the sums with gain_now
  // Adding Ki to frac(I) + G and taking out the carry that floor(I) absorbs leaves
  // frac(I_e) + G, whose bit 10 is the sum's bit 10 flipped by that carry.
  logic [11:0] raised_up;
  logic [11:0] raised_down;
  logic [11:0] lowered_up;
  logic [11:0] lowered_down;
  logic [10:0] fraction_after_up_up;     // after an up decision, for an up decision
  logic [10:0] fraction_after_up_down;
  logic [10:0] fraction_after_down_up;
  logic [10:0] fraction_after_down_down;
  logic [10:0] fraction_step_up;
  logic [10:0] fraction_step_down;
  logic        saturated_up;
  logic        saturated_down;

  assign saturated_up   = fraction_up[10] && &whole;
  assign saturated_down = fraction_down[10] && whole == '0;
  assign raised_up      = {1'b0, fraction_next_up} + {1'b0, ki_step};
  assign raised_down    = {1'b0, fraction_next_down} + {1'b0, ki_step};
  assign lowered_up     = {1'b0, fraction_next_up} - {1'b0, ki_step};
  assign lowered_down   = {1'b0, fraction_next_down} - {1'b0, ki_step};

  assign fraction_after_up_up     = saturated_up ? {1'b0, 10'h3ff} + {1'b0, gain_now}
                                  : {raised_up[10] ^ fraction_up[10], raised_up[9:0]};
  assign fraction_after_up_down   = saturated_up ? {1'b0, 10'h3ff} + {1'b0, gain_now_less}
                                  : {raised_down[10] ^ fraction_up[10], raised_down[9:0]};
  assign fraction_after_down_up   = saturated_down ? {1'b0, gain_now}
                                  : {lowered_up[10] ^ fraction_down[10], lowered_up[9:0]};
  assign fraction_after_down_down = saturated_down ? {1'b0, gain_now_less}
                                  : {lowered_down[10] ^ fraction_down[10], lowered_down[9:0]};
  assign fraction_step_up         = {1'b0, integrator[9:0]} + {1'b0, gain_step};
  assign fraction_step_down       = {1'b0, integrator[9:0]} + {1'b0, gain_step_less};

  // render of the held sums
  logic [5:0]  whole_up;
  logic [5:0]  whole_up_two;
  logic [5:0]  whole_down;
  logic [4:0]  render_up;          // T_e + acc in sixteenths below the carry of fraction_sum
  logic [4:0]  render_down;
  logic        clamp_up;
  logic        clamp_down_top;
  logic        clamp_down_low;
  logic [5:0]  rendered_up;
  logic [5:0]  rendered_down;
  logic [15:0] rendered_target_up;
  logic [15:0] rendered_target_down;
  logic [3:0]  sd_acc_up;
  logic [3:0]  sd_acc_down;

  assign whole_up     = whole + 6'd1;
  assign whole_up_two = whole + 6'd2;
  assign whole_down   = whole - 6'd1;
  assign render_up    = {1'b0, fraction_sum_up[9:6]} + {1'b0, sd_acc};
  assign render_down  = {1'b0, fraction_sum_down[9:6]} + {1'b0, sd_acc};

  // A target of exactly 63 renders as the clamp does, so the clamps need only the carry.
  assign clamp_up       = &whole || whole == 6'd62 && fraction_sum_up[10];
  assign clamp_down_low = whole == '0 && !fraction_sum_down[10];
  assign clamp_down_top = &whole && fraction_sum_down[10];

  // A clamped target is a whole code, so the accumulator keeps its value.
  assign rendered_up   = clamp_up ? 6'd63
                       : render_up[4] ? (fraction_sum_up[10] ? whole_up_two : whole_up)
                       : fraction_sum_up[10] ? whole_up : whole;
  assign rendered_down = clamp_down_low ? 6'd0 : clamp_down_top ? 6'd63
                       : render_down[4] ? (fraction_sum_down[10] ? whole_up : whole)
                       : fraction_sum_down[10] ? whole : whole_down;
  assign rendered_target_up   = clamp_up ? {6'd63, 10'd0}
                              : {fraction_sum_up[10] ? whole_up : whole, fraction_sum_up[9:0]};
  assign rendered_target_down = clamp_down_low ? 16'd0 : clamp_down_top ? {6'd63, 10'd0}
                              : {fraction_sum_down[10] ? whole : whole_down, fraction_sum_down[9:0]};
  assign sd_acc_up     = fractional && !clamp_up ? render_up[3:0] : sd_acc;
  assign sd_acc_down   = fractional && !clamp_down_low && !clamp_down_top ? render_down[3:0] : sd_acc;

  // In the integer gears the target is the code itself, so the sigma-delta passes it unchanged.
  logic [5:0]  fine_up;
  logic [5:0]  fine_down;
  logic [15:0] target_up;
  logic [15:0] target_down;
  logic [14:0] thermometer_up;
  logic [14:0] thermometer_down;

  assign fine_up          = fractional ? rendered_up : stepped_up;
  assign fine_down        = fractional ? rendered_down : stepped_down;
  assign target_up        = fractional ? rendered_target_up : {stepped_up, 10'd0};
  assign target_down      = fractional ? rendered_target_down : {stepped_down, 10'd0};

  // Every thermometer the carries can select is decoded from registers beside the adders, so the
  // carries only select.
  logic [14:0] thermometer_below;
  logic [14:0] thermometer_whole;
  logic [14:0] thermometer_above;
  logic [14:0] thermometer_above_two;
  logic [14:0] stepped_thermometer_up;
  logic [14:0] stepped_thermometer_down;
  logic [14:0] carried_thermometer_up;     // chosen by the carry of fraction_sum, before acc
  logic [14:0] plain_thermometer_up;
  logic [14:0] carried_thermometer_down;
  logic [14:0] plain_thermometer_down;
  logic [14:0] rendered_thermometer_up;
  logic [14:0] rendered_thermometer_down;

  // The neighbours' thermometers are that of floor(I) shifted by one place where bits 1..0 carry,
  // so no incrementer sits in front of them. They differ from the thermometer of the wrapped code
  // only at floor(I) = 0 below and 62 or 63 above, where the clamps take over.
  assign thermometer_whole         = thermometer(whole[5:2]);
  assign thermometer_below         = whole[1:0] == 2'd0 ? {1'b0, thermometer_whole[14:1]} : thermometer_whole;
  assign thermometer_above         = &whole[1:0] ? {thermometer_whole[13:0], 1'b1} : thermometer_whole;
  assign thermometer_above_two     = whole[1] ? {thermometer_whole[13:0], 1'b1} : thermometer_whole;
  assign stepped_thermometer_up    = fraction_up[10] ? thermometer(code_up_next[5:2]) : thermometer(code_up_same[5:2]);
  assign stepped_thermometer_down  = fraction_down[10] ? thermometer(code_down_prev[5:2])
                                   : thermometer(code_down_same[5:2]);
  assign carried_thermometer_up    = fraction_sum_up[10] ? thermometer_above_two : thermometer_above;
  assign plain_thermometer_up      = fraction_sum_up[10] ? thermometer_above : thermometer_whole;
  assign carried_thermometer_down  = fraction_sum_down[10] ? thermometer_above : thermometer_whole;
  assign plain_thermometer_down    = fraction_sum_down[10] ? thermometer_whole : thermometer_below;
  assign rendered_thermometer_up   = clamp_up ? 15'h7fff
                                   : render_up[4] ? carried_thermometer_up : plain_thermometer_up;
  assign rendered_thermometer_down = clamp_down_low ? 15'd0 : clamp_down_top ? 15'h7fff
                                   : render_down[4] ? carried_thermometer_down : plain_thermometer_down;
  assign thermometer_up            = fractional ? rendered_thermometer_up : stepped_thermometer_up;
  assign thermometer_down          = fractional ? rendered_thermometer_down : stepped_thermometer_down;

  // HOLD
  // Without a decision the sigma-delta renders the held target. A drift step moves I by R_c,
  // rounded to whole codes, against the coarse step, in a cycle without a decision. The fraction is
  // kept, so only a 6-bit adder sits on this path, and the target restarts at floor(I).
  logic [6:0]  drift_sum;
  logic [15:0] integrator_drift;
  logic [5:0]  whole_drift;
  logic [4:0]  render_low_hold;
  logic [3:0]  render_fraction;
  logic [5:0]  render_whole;
  logic [5:0]  target_next;
  logic [14:0] thermometer_target;
  logic [14:0] thermometer_target_next;
  logic [14:0] thermometer_rendered;
  logic [14:0] thermometer_set;
  logic [14:0] thermometer_drift;
  logic [15:0] integrator_hold;
  logic [15:0] target_hold;
  logic [3:0]  sd_acc_hold;
  logic [5:0]  fine_hold;
  logic [7:0]  coarse_hold;
  logic [14:0] thermometer_hold;

  assign drift_sum        = step_was_up ? {1'b0, whole} - {1'b0, step_whole} : {1'b0, whole} + {1'b0, step_whole};
  assign integrator_drift = drift_sum[6] ? (step_was_up ? 16'd0 : 16'hffff) : {drift_sum[5:0], integrator[9:0]};
  assign whole_drift      = integrator_drift[15:10];
  assign render_low_hold         = {1'b0, target[9:6]} + {1'b0, sd_acc};
  assign render_fraction         = render_low_hold[3:0];
  assign target_next             = target[15:10] + 6'd1;
  assign render_whole            = render_low_hold[4] ? target_next : target[15:10];
  assign thermometer_target      = thermometer(target[15:12]);
  assign thermometer_target_next = thermometer(target_next[5:2]);
  assign thermometer_rendered    = render_low_hold[4] ? thermometer_target_next : thermometer_target;
  assign thermometer_set         = thermometer(set_fine[5:2]);
  assign thermometer_drift       = thermometer(whole_drift[5:2]);

  // Outside tracking the codes follow the sequencer and the accumulator is cleared, so every run
  // starts from the same state.
  always_comb begin
    integrator_hold  = integrator;
    target_hold      = target;
    sd_acc_hold      = render_fraction;
    fine_hold        = render_whole;
    thermometer_hold = thermometer_rendered;
    coarse_hold      = coarse;
    if (!tracking) begin
      integrator_hold  = {set_fine, 10'd0};
      target_hold      = {set_fine, 10'd0};
      sd_acc_hold      = '0;
      fine_hold        = set_fine;
      thermometer_hold = thermometer_set;
      coarse_hold      = set_coarse;
    end else if (step_armed) begin
      integrator_hold  = integrator_drift;
      target_hold      = {whole_drift, 10'd0};
      sd_acc_hold      = sd_acc;
      fine_hold        = whole_drift;
      thermometer_hold = thermometer_drift;
      coarse_hold      = step_was_up ? coarse + 8'd1 : coarse - 8'd1;
    end
  end

  assign step_applied     = tracking && step_armed && !taken;

  // fraction sums, held and taken
  // Without a decision the coarse code stays, so the sum for the next decision is the one formed
  // with gain_now. A drift step keeps frac(I) and outside tracking frac(I) is zero.
  logic [10:0] fraction_sum_hold_up;
  logic [10:0] fraction_sum_hold_down;
  logic [10:0] fraction_next_hold_up;
  logic [10:0] fraction_next_hold_down;
  logic [10:0] fraction_sum_take_up;
  logic [10:0] fraction_sum_take_down;
  logic [10:0] fraction_sum_take_up_less;
  logic [10:0] fraction_sum_take_down_less;
  logic [10:0] fraction_next_take_up;
  logic [10:0] fraction_next_take_down;
  logic [10:0] fraction_next_take_up_less;
  logic [10:0] fraction_next_take_down_less;

  assign fraction_sum_hold_up    = tracking ? fraction_next_up : {1'b0, gain_now};
  assign fraction_sum_hold_down  = tracking ? fraction_next_down : {1'b0, gain_now_less};
  assign fraction_next_hold_up   = !tracking ? {1'b0, gain_set} : step_armed ? fraction_step_up : fraction_next_up;
  assign fraction_next_hold_down = !tracking ? {1'b0, gain_set_less}
                                 : step_armed ? fraction_step_down : fraction_next_down;

  // A decision leaves the coarse code as it is, so both sums take the same value.
  assign fraction_sum_take_up         = accept ? fraction_after_up_up : fraction_sum_hold_up;
  assign fraction_sum_take_down       = accept ? fraction_after_down_up : fraction_sum_hold_up;
  assign fraction_sum_take_up_less    = accept ? fraction_after_up_down : fraction_sum_hold_down;
  assign fraction_sum_take_down_less  = accept ? fraction_after_down_down : fraction_sum_hold_down;
  assign fraction_next_take_up        = accept ? fraction_after_up_up : fraction_next_hold_up;
  assign fraction_next_take_down      = accept ? fraction_after_down_up : fraction_next_hold_up;
  assign fraction_next_take_up_less   = accept ? fraction_after_up_down : fraction_next_hold_down;
  assign fraction_next_take_down_less = accept ? fraction_after_down_down : fraction_next_hold_down;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      fraction_sum_up    <= '0;
      fraction_sum_down  <= '0;
      fraction_next_up   <= '0;
      fraction_next_down <= '0;
    end else if (fresh) begin
      fraction_sum_up    <= bb_d ? fraction_sum_take_up : fraction_sum_take_down;
      fraction_sum_down  <= bb_d ? fraction_sum_take_up_less : fraction_sum_take_down_less;
      fraction_next_up   <= bb_d ? fraction_next_take_up : fraction_next_take_down;
      fraction_next_down <= bb_d ? fraction_next_take_up_less : fraction_next_take_down_less;
    end else begin
      fraction_sum_up    <= fraction_sum_hold_up;
      fraction_sum_down  <= fraction_sum_hold_down;
      fraction_next_up   <= fraction_next_hold_up;
      fraction_next_down <= fraction_next_hold_down;
    end

  // accept is folded into the candidates, so only bb_t's toggle test and bb_d remain as selects.
  logic [15:0] integrator_take_up;
  logic [15:0] integrator_take_down;
  logic [15:0] target_take_up;
  logic [15:0] target_take_down;
  logic [3:0]  sd_acc_take_up;
  logic [3:0]  sd_acc_take_down;
  logic [5:0]  fine_take_up;
  logic [5:0]  fine_take_down;
  logic [14:0] thermometer_take_up;
  logic [14:0] thermometer_take_down;
  logic [7:0]  coarse_take;

  assign integrator_take_up    = accept ? integrator_up : integrator_hold;
  assign integrator_take_down  = accept ? integrator_down : integrator_hold;
  assign target_take_up        = accept ? target_up : target_hold;
  assign target_take_down      = accept ? target_down : target_hold;
  assign sd_acc_take_up        = accept ? sd_acc_up : sd_acc_hold;
  assign sd_acc_take_down      = accept ? sd_acc_down : sd_acc_hold;
  assign fine_take_up          = accept ? fine_up : fine_hold;
  assign fine_take_down        = accept ? fine_down : fine_hold;
  assign thermometer_take_up   = accept ? thermometer_up : thermometer_hold;
  assign thermometer_take_down = accept ? thermometer_down : thermometer_hold;
  assign coarse_take           = accept ? coarse : coarse_hold;

  // bb_d and bb_t are launched on the falling edge of dsp_ck, so from them to these flops is a
  // half-cycle path: two selects, after every candidate is formed.
  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      integrator <= {PRESET_RESET, 10'd0};
      target     <= {PRESET_RESET, 10'd0};
      sd_acc     <= '0;
      fine       <= PRESET_RESET;
      fine_t     <= thermometer(PRESET_RESET[5:2]);
      coarse     <= BAND_RESET;
      stepped    <= 1'b0;
    end else begin
      if (fresh) begin
        integrator <= bb_d ? integrator_take_up : integrator_take_down;
        target     <= bb_d ? target_take_up : target_take_down;
        sd_acc     <= bb_d ? sd_acc_take_up : sd_acc_take_down;
        fine       <= bb_d ? fine_take_up : fine_take_down;
        fine_t     <= bb_d ? thermometer_take_up : thermometer_take_down;
        coarse     <= coarse_take;
      end else begin
        integrator <= integrator_hold;
        target     <= target_hold;
        sd_acc     <= sd_acc_hold;
        fine       <= fine_hold;
        fine_t     <= thermometer_hold;
        coarse     <= coarse_hold;
      end
      stepped <= step_applied;
    end

  assign fine_b = fine[1:0];

  // REGISTERED TESTS
  // Lock, loss and gear tests change slowly, so they are registered before the sequencer uses
  // them; evaluation at a window edge waits for window_edge_judge.
  logic        window_edge_delta;
  logic        window_edge_judge;
  logic signed [10:0] count_delta;  // count at M = 128 less its target
  logic        count_valid;
  logic        count_good;
  logic        count_bad;
  logic        span_good;
  logic        at_rail;
  logic [5:0]  whole_min;
  logic [5:0]  whole_max;
  logic [5:0]  span;

  assign span        = whole_max - whole_min;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      window_edge_delta <= 1'b0;
      window_edge_judge <= 1'b0;
      count_delta       <= '0;
      count_valid       <= 1'b0;
      count_good        <= 1'b0;
      count_bad         <= 1'b0;
      span_good         <= 1'b0;
      at_rail           <= 1'b0;
      at_low            <= 1'b0;
      at_high           <= 1'b0;
    end else begin
      window_edge_delta <= window_edge_count;
      window_edge_judge <= window_edge_delta;
      count_delta       <= $signed({1'b0, count_128}) - $signed({1'b0, target_128});
      count_valid       <= windows_valid >= 3'd5;
      count_good        <= count_delta >= -11'sd1 && count_delta <= 11'sd1;
      count_bad         <= count_delta <= -11'sd3 || count_delta >= 11'sd3;
      span_good         <= span <= 6'd8;
      at_rail           <= integrator == 16'd0 && coarse == 8'd0 || integrator == 16'hffff && coarse == 8'd255;
      at_low            <= integrator[15:10] < 6'd8;
      at_high           <= integrator[15:10] > 6'd55;
    end

  // SLIPS WHILE LOCKED
  // The count error of every window is summed from the entry to LOCKED. A locked loop has whole
  // windows of exactly 4 N filter cycles, so the sum stays within one, while every slipped reference
  // cycle adds N / 8. This catches slips too slow for the M = 128 count and too fast for the slip
  // test, whose blocks then hold runs of both signs.
  logic signed [9:0] slip_count;
  logic              slip_counted;

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      slip_count   <= '0;
      slip_counted <= 1'b0;
    end else begin
      if (state != LOCKED || loss_held)
        slip_count <= '0;
      else if (window_edge_late)
        slip_count <= slip_count + $signed({2'b0, window_cycles[0]}) - $signed({3'b0, dsp_n, 2'd0});
      slip_counted <= state == LOCKED && (slip_count >= 10'sd3 || slip_count <= -10'sd3);
    end

  // BAND SEARCH
  // Positions are coarse codes at fine 32, so the end (0, 0) sits at -1 and (255, 63) at 256.
  // Counts are scaled to M = 128.
  localparam logic [3:0] SEARCH_LOW      = 4'd0;
  localparam logic [3:0] SEARCH_HIGH     = 4'd1;
  localparam logic [3:0] SEARCH_CHECK    = 4'd2;
  localparam logic [3:0] SEARCH_SPANS    = 4'd3;
  localparam logic [3:0] SEARCH_OPERANDS = 4'd4;
  localparam logic [3:0] SEARCH_MULTIPLY = 4'd5;
  localparam logic [3:0] SEARCH_DIVIDE   = 4'd6;
  localparam logic [3:0] SEARCH_ROUND    = 4'd7;
  localparam logic [3:0] SEARCH_APPLY    = 4'd8;
  localparam logic [3:0] SEARCH_MEASURE  = 4'd9;
  localparam logic [3:0] SEARCH_DONE     = 4'd10;

  logic [3:0]         search_step;
  logic [1:0]         search_pass;     // 0 interpolation, 1 and 2 the corrections
  logic signed [9:0]  point_low;
  logic signed [9:0]  point_high;
  logic [8:0]         count_low;
  logic [8:0]         count_high;
  logic [8:0]         end_low;
  logic [8:0]         end_high;
  logic               end_low_above;   // end_low more than four counts above the target
  logic               end_high_below;  // end_high more than four counts below it
  logic signed [9:0]  measured_point;
  logic [8:0]         measured_count;
  logic [1:0]         window_log2;     // 0, 1 or 2 for M = 32, 64, 128
  logic               measure_ready;
  logic [9:0]         measure_wide;
  logic [8:0]         measure_scaled;  // saturates at 511, beyond f(255, 63) of every corner
  logic [8:0]         measure_held;
  logic signed [9:0]  count_offset;
  logic               counts_negative;
  logic               ends_negative;
  logic               use_ends;
  logic [8:0]         multiplicand;
  logic               offset_negative;
  logic [8:0]         denominator;
  logic [18:0]        numerator;       // multiplier, product, then quotient
  logic [8:0]         remainder;
  logic [5:0]         span_points_low;  // bits 4..0 of each span and its borrow
  logic [5:0]         span_counts_low;
  logic [5:0]         span_ends_low;
  logic [5:0]         offset_low;
  logic               spans_low_ready;
  logic [10:0]        trial_held;
  logic [1:0]         divide_phase;
  logic               next_carry;
  logic               round_up;
  logic [4:0]         search_count;
  logic signed [11:0] next_point;

  assign measure_ready  = windows_valid > {1'b0, window_log2 == 2'd2 ? 2'd3 : window_log2} + 3'd1
                          || windows_valid == 3'd7;
  assign measure_wide   = window_log2 == 2'd0 ? {window_cycles[0], 2'd0}
                        : window_log2 == 2'd1 ? {count_64[8:0], 1'b0} : count_128;
  assign measure_scaled = measure_wide[9] ? 9'd511 : measure_wide[8:0];

  // SEQUENCER
  logic restart_sequence;
  logic lock_ready;
  logic lock_lost;
  logic loss_slip;
  logic loss_rail;
  logic loss_count;
  logic loss_cycles;
  logic track_expired;
  logic gear_done;
  logic [4:0] span_windows;
  logic       span_spoiled;      // the sum of e left +-56 during the run

  assign lock_ready  = window_edge_judge && span_windows >= 5'd2 && span_good && e_closing
                       && !span_spoiled && count_valid && count_good
                       && gear == GEAR_FINAL && !step_settling;
  assign loss_slip   = !loss_held && block_slip;
  assign loss_rail   = !loss_held && at_rail;
  assign loss_count  = !loss_held && window_edge_judge && count_valid && count_bad;
  assign loss_cycles = !loss_held && slip_counted;
  assign lock_lost   = loss_slip || loss_rail || loss_count || loss_cycles;
  assign restart_sequence = restart || !config_valid;
  assign track_expired    = track_count[9];
  // The bridges also need the sum of e within 32 for their last 64 decisions, so that they never
  // end on a window that straddles one reversal of a long swing of I.
  assign gear_done        = gear_settled && (gear != GEAR_BRIDGE && gear != GEAR_LEVEL || steady_decisions[6]);

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      state            <= RESET;
      gear             <= GEAR_FINAL;
      align_request    <= 1'b0;
      aligned          <= 1'b0;
      accept           <= 1'b0;
      set_coarse       <= BAND_RESET;
      set_fine         <= PRESET_RESET;
      fail_high        <= 1'b0;
      no_ref           <= 1'b0;
      decision_count   <= '0;
      track_count      <= '0;
      acquire_returned <= 1'b0;
      e_clear          <= 1'b1;
      gear_clear       <= 1'b0;
      windows_clear    <= 1'b1;
      window_restart   <= 1'b0;
      span_windows     <= '0;
      span_spoiled     <= 1'b1;
      whole_min        <= '0;
      whole_max        <= '0;
      locked_dsp       <= 1'b0;
      search_step      <= SEARCH_LOW;
      search_pass      <= '0;
      window_log2      <= '0;
      point_low        <= '0;
      point_high       <= '0;
      count_low        <= '0;
      count_high       <= '0;
      end_low          <= '0;
      end_high         <= '0;
      end_low_above    <= 1'b0;
      end_high_below   <= 1'b0;
      measured_point   <= '0;
      measured_count   <= '0;
      measure_held     <= '0;
      count_offset     <= '0;
      counts_negative  <= 1'b0;
      ends_negative    <= 1'b0;
      use_ends         <= 1'b0;
      next_carry       <= 1'b0;
      multiplicand     <= '0;
      offset_negative  <= 1'b0;
      denominator      <= '0;
      numerator        <= '0;
      remainder        <= '0;
      span_points_low  <= '0;
      span_counts_low  <= '0;
      span_ends_low    <= '0;
      offset_low       <= '0;
      spans_low_ready  <= 1'b0;
      trial_held       <= '0;
      divide_phase     <= '0;
      round_up         <= 1'b0;
      search_count     <= '0;
      next_point       <= '0;
      low_count        <= '0;
      high_count       <= '0;
      step_armed       <= 1'b0;
      step_was_up      <= 1'b0;
      step_depth       <= '0;
      step_whole       <= '0;
      whole_ratio_up   <= '0;
      whole_ratio_down <= '0;
      step_integrator  <= '0;
      step_settling    <= 1'b0;
      loss_held        <= 1'b0;
      learn            <= 1'b0;
      learn_write      <= 1'b0;
      learn_sum        <= '0;
      learn_low        <= '0;
      learn_high       <= '0;
      ratio_learned    <= '0;
      for (int k = 0; k < 8; k++)
        ratio_table[k] <= RATIO_RESET[11:4];
    end else begin
      e_clear       <= 1'b0;
      gear_clear    <= 1'b0;
      windows_clear <= 1'b0;
      learn         <= 1'b0;
      learn_write   <= learn;
      measure_held  <= measure_scaled;
      whole_ratio_up   <= rounded_ratio(ratio_table[depth_up]);
      whole_ratio_down <= rounded_ratio(ratio_table[depth_down]);
      locked_dsp    <= state == LOCKED && !ref_missing;
      if (ref_missing)
        no_ref <= 1'b1;
      accept <= tracking && !ref_missing && (aligned || align_high);
      if (decision && decision_count != 11'd1024 && (aligned || state != ACQUIRE))
        decision_count <= decision_count + 11'd1;
      // TRACK's own time-out, so that drift gears neither expire it nor keep it alive
      if (state != TRACK || gear_clear || stepped)
        track_count <= '0;
      else if (decision && !track_count[9])
        track_count <= track_count + 10'd1;

      // qualification span of I
      if (decision) begin
        if (whole < whole_min)
          whole_min <= whole;
        if (whole > whole_max)
          whole_max <= whole;
      end
      // A slipping loop pins the sum at 64 for most of each half slip, so the run restarts when the
      // sum leaves +-56. The limit is not tighter because a locked final gear under the detector
      // and oscillator noise holds the sum near +-50 for several windows while I follows the drift.
      if (!e_unpinned)
        span_spoiled <= 1'b1;
      if (window_edge_judge) begin
        if (state != TRACK || gear != GEAR_FINAL || step_settling) begin
          span_windows <= '0;
        end else if (span_windows == '0 || !span_good || span_spoiled) begin
          span_windows   <= 5'd1;
          span_spoiled   <= !e_unpinned;
          whole_min      <= whole;
          whole_max      <= whole;
        end else if (span_windows != 5'd31) begin
          span_windows <= span_windows + 5'd1;
        end
      end

      // drift tracking on I
      if (!drift_allowed) begin
        low_count  <= '0;
        high_count <= '0;
      end else if (decision) begin
        low_count  <= at_low ? low_count + 5'd1 : '0;
        high_count <= at_high ? high_count + 5'd1 : '0;
        if (at_high && high_count == 5'd15 && coarse != 8'd255) begin
          step_armed  <= 1'b1;
          step_was_up <= 1'b1;
          step_depth  <= depth_up;
          step_whole  <= whole_ratio_up;
        end
        if (at_low && low_count == 5'd15 && coarse != 8'd0) begin
          step_armed  <= 1'b1;
          step_was_up <= 1'b0;
          step_depth  <= depth_down;
          step_whole  <= whole_ratio_down;
        end
      end
      if (step_applied)
        step_armed <= 1'b0;
      if (stepped) begin
        if (state != ACQUIRE)
          decision_count <= '0;
        low_count       <= '0;
        high_count      <= '0;
        step_integrator <= integrator;
        gear_clear      <= 1'b1;
        if (state != ACQUIRE) begin
          step_settling <= 1'b1;
          if (!ratio_learned[step_depth]) begin
            loss_held <= 1'b1;
            gear      <= GEAR_8;
          end
        end
      end

      // drift gears and R_c learning
      // A step that never settles releases the loss test after 1024 decisions and learns nothing.
      if (step_settling && decision_count == 11'd1024) begin
        step_settling <= 1'b0;
        loss_held     <= 1'b0;
        gear          <= GEAR_FINAL;
      end else if (step_settling && gear_done && !gear_clear && !e_clear) begin
        gear_clear <= 1'b1;
        if (gear == GEAR_2 && dsp_kp_auto) begin
          gear <= GEAR_BRIDGE;
        end else if (gear == GEAR_BRIDGE) begin
          gear <= GEAR_LEVEL;
        end else if (gear == GEAR_2 || gear == GEAR_LEVEL) begin
          gear <= GEAR_FINAL;
        end else if (gear != GEAR_FINAL) begin
          gear <= gear + 3'd1;
        end else begin
          step_settling <= 1'b0;
          learn         <= 1'b1;
          learn_low     <= step_was_up ? {1'b0, step_integrator[9:4]} - {1'b0, integrator[9:4]}
                                       : {1'b0, integrator[9:4]} - {1'b0, step_integrator[9:4]};
          learn_high    <= step_was_up ? $signed({2'b0, step_integrator[15:10]}) - $signed({2'b0, integrator[15:10]})
                                       : $signed({2'b0, integrator[15:10]}) - $signed({2'b0, step_integrator[15:10]});
        end
      end
      if (learn)
        learn_sum <= {learn_high + $signed({2'b0, step_whole}) - $signed({7'd0, learn_low[6]}), learn_low[5:0]};
      if (learn_write) begin
        loss_held                 <= 1'b0;
        ratio_learned[step_depth] <= 1'b1;
        ratio_table[step_depth]   <= learn_sum < 0 ? 8'd0 : learn_sum > 14'sd4095 ? 8'hff : learn_sum[11:4];
      end

      // states
      if (restart_sequence) begin
        state            <= RESET;
        no_ref           <= 1'b0;
        acquire_returned <= 1'b0;
        step_armed       <= 1'b0;
        step_settling    <= 1'b0;
        loss_held        <= 1'b0;
        gear             <= GEAR_FINAL;
        e_clear          <= 1'b1;
      end else if (ref_missing) begin
        // Take the codes only while the filter still drives them. The fine code dithers, and taken
        // again after the state change it would swap with set_fine at every filter cycle.
        state      <= state == RESET ? RESET : BIAS_WAIT;
        if (tracking) begin
          set_coarse <= coarse;
          set_fine   <= fine;
        end
        aligned    <= 1'b0;
        step_armed <= 1'b0;
      end else begin
        if (state == ACQUIRE && align_high)
          aligned <= 1'b1;
        case (state)
          RESET: begin
            set_coarse <= dsp_band;
            set_fine   <= dsp_preset;
            fail_high  <= 1'b0;
            if (dsp_mode == MODE_AUTO || dsp_mode == MODE_PRESET)
              state <= BIAS_WAIT;
          end

          BIAS_WAIT: begin
            set_coarse <= dsp_band;
            set_fine   <= dsp_preset;
            if (bias_settled && set_coarse == dsp_band && set_fine == dsp_preset) begin
              windows_clear <= 1'b1;
              if (dsp_mode == MODE_PRESET || dsp_override) begin
                state <= ACQUIRE;
                gear  <= auto_mode ? GEAR_ACQ : GEAR_FINAL;
                start_acquire();
              end else begin
                state <= BAND_SEARCH;
                start_search();
              end
            end
          end

          BAND_SEARCH:
            search();

          ACQUIRE:
            if (!auto_mode) begin
              if (aligned && align_done == align_request) begin
                state          <= TRACK;
                decision_count <= '0;
              end
            end else if (decision_count == 11'd1024 && gear != GEAR_FINAL) begin
              acquisition_failed();
            end else if (gear_done && !gear_clear && !e_clear && !stepped) begin
              gear_clear <= 1'b1;
              if (gear == GEAR_ACQ) begin
                gear <= GEAR_8;
              end else if (gear == GEAR_8 && dsp_kp_auto) begin
                gear <= GEAR_BRIDGE;
              end else if (gear == GEAR_BRIDGE) begin
                gear <= GEAR_LEVEL;
              end else begin
                gear           <= GEAR_FINAL;
                state          <= TRACK;
                decision_count <= '0;
              end
            end

          // A count error before lock means that the band is wrong, so auto mode searches again.
          // So does a loop that slips without a count error and has not locked, or not ended a
          // drift gear, in 512 decisions.
          TRACK:
            if ((loss_count || loss_rail || track_expired) && auto_mode) begin
              acquisition_failed();
            end else if (loss_count || loss_rail) begin
              lose_lock();
            end else if (lock_ready) begin
              state            <= LOCKED;
              acquire_returned <= 1'b0;
            end

          LOCKED:
            if (lock_lost)
              lose_lock();

          CAL_FAIL: ;

          default:
            state <= RESET;
        endcase
      end
    end

  function automatic logic [5:0] rounded_ratio(input logic [7:0] ratio);
    rounded_ratio = ratio[1] && ratio[7:2] != 6'd63 ? ratio[7:2] + 6'd1 : ratio[7:2];
  endfunction

  task automatic start_acquire();
    align_request  <= !align_request;
    aligned        <= 1'b0;
    decision_count <= '0;
    e_clear        <= 1'b1;
    span_windows   <= '0;
  endtask

  task automatic lose_lock();
    state         <= ACQUIRE;
    gear          <= auto_mode ? GEAR_ACQ : GEAR_FINAL;
    step_settling <= 1'b0;
    start_acquire();
  endtask

  // The first failure searches again, the second is CAL_FAIL.
  task automatic acquisition_failed();
    if (acquire_returned) begin
      state     <= CAL_FAIL;
      fail_high <= count_128 < target_128;
    end else begin
      acquire_returned <= 1'b1;
      state            <= BAND_SEARCH;
      start_search();
    end
  endtask

  task automatic start_search();
    search_step    <= SEARCH_LOW;
    search_pass    <= '0;
    set_coarse     <= 8'd0;
    set_fine       <= 6'd0;
    window_log2    <= 2'd0;
    windows_clear  <= 1'b1;
    window_restart <= !window_restart;
    step_armed     <= 1'b0;
    step_settling  <= 1'b0;
    loss_held      <= 1'b0;
  endtask

  task automatic restart_window();
    windows_clear  <= 1'b1;
    window_restart <= !window_restart;
  endtask

  // One step of the band search a filter cycle. The arithmetic is spread over several cycles to
  // keep it off the filter's timing.
  task automatic search();
    logic [9:0]         sum;
    logic signed [10:0] span_points;
    logic signed [9:0]  span_counts;
    logic signed [9:0]  span_ends;
    spans_low_ready <= 1'b0;
    case (search_step)
      SEARCH_LOW:
        if (measure_ready && window_edge_judge && !windows_clear) begin
          end_low     <= measure_held;
          end_low_above <= {1'b0, target_128[8:0]} + 10'd4 < {1'b0, measure_held};
          count_low   <= measure_held;
          point_low   <= -10'sd1;
          set_coarse  <= 8'd255;
          set_fine    <= 6'd63;
          restart_window();
          search_step <= SEARCH_HIGH;
        end

      SEARCH_HIGH:
        if (measure_ready && window_edge_judge && !windows_clear) begin
          end_high    <= measure_held;
          end_high_below <= {1'b0, measure_held} + 10'd4 < {1'b0, target_128[8:0]};
          count_high  <= measure_held;
          point_high  <= 10'sd256;
          search_step <= SEARCH_CHECK;
        end

      // The one-count guard is at M = 32, four counts at this scale.
      SEARCH_CHECK:
        if (end_high_below) begin
          state     <= CAL_FAIL;
          fail_high <= 1'b1;
        end else if (end_low_above) begin
          state     <= CAL_FAIL;
          fail_high <= 1'b0;
        end else begin
          measured_point <= -10'sd1;
          measured_count <= end_low;
          search_step    <= SEARCH_SPANS;
        end

      // Moves by the count error over the slope of the bracket around the target, or of the two
      // ends where the bracket is narrower than 16 codes or 8 counts.
      // Each difference takes two cycles, bits 4..0 with their borrow first, because a 10-bit
      // subtraction in one filter cycle misses the slow corner.
      SEARCH_SPANS:
        if (!spans_low_ready) begin
          span_points_low <= {1'b0, point_high[4:0]} - {1'b0, point_low[4:0]};
          span_counts_low <= {1'b0, count_high[4:0]} - {1'b0, count_low[4:0]};
          span_ends_low   <= {1'b0, end_high[4:0]} - {1'b0, end_low[4:0]};
          offset_low      <= {1'b0, target_128[4:0]} - {1'b0, measured_count[4:0]};
          spans_low_ready <= 1'b1;
        end else begin
          span_points[10:5] = {point_high[9], point_high[9:5]} - {point_low[9], point_low[9:5]}
                              - {5'd0, span_points_low[5]};
          span_points[4:0]  = span_points_low[4:0];
          span_counts[9:5]  = {1'b0, count_high[8:5]} - {1'b0, count_low[8:5]} - {4'd0, span_counts_low[5]};
          span_counts[4:0]  = span_counts_low[4:0];
          span_ends[9:5]    = {1'b0, end_high[8:5]} - {1'b0, end_low[8:5]} - {4'd0, span_ends_low[5]};
          span_ends[4:0]    = span_ends_low[4:0];
          numerator       <= 19'(span_points);
          denominator     <= span_counts[8:0];
          counts_negative <= span_counts[9];
          remainder       <= span_ends[8:0];
          ends_negative   <= span_ends[9];
          count_offset    <= {{1'b0, target_128[8:5]} - {1'b0, measured_count[8:5]} - {4'd0, offset_low[5]},
                              offset_low[4:0]};
          search_count    <= 5'd1;
          search_step     <= SEARCH_OPERANDS;
        end

      SEARCH_OPERANDS: begin
        if (search_count == 5'd1) begin
          use_ends <= numerator[10] || numerator[9:4] == '0 || counts_negative
                      || denominator[8:4] == '0 && !(denominator[3] && denominator[2:0] != '0);
          ends_negative <= ends_negative || remainder == '0;
          search_count  <= '0;
        end else begin
          if (use_ends) begin
            numerator   <= 19'd257;
            denominator <= ends_negative ? 9'd1 : remainder;
          end else begin
            numerator   <= {10'd0, numerator[8:0]};
          end
          multiplicand    <= count_offset < 0 ? 9'(-count_offset) : 9'(count_offset);
          offset_negative <= count_offset < 0;
          search_count    <= 5'd9;
          search_step     <= SEARCH_MULTIPLY;
        end
      end

      // shift and add, 9 cycles, the product building up in numerator
      SEARCH_MULTIPLY:
        if (search_count == '0) begin
          remainder    <= '0;
          divide_phase <= '0;
          search_count <= 5'd18;
          search_step  <= SEARCH_DIVIDE;
        end else begin
          sum = numerator[18:9] + (numerator[0] ? {1'b0, multiplicand} : 10'd0);
          numerator    <= {sum, numerator[8:1]};
          search_count <= search_count - 5'd1;
        end

      // restoring division, 18 steps of three cycles, the quotient shifting into numerator; the
      // trial subtraction is split in two halves of five bits
      SEARCH_DIVIDE:
        if (search_count == '0) begin
          round_up    <= {remainder, 1'b0} >= {1'b0, denominator};
          search_step <= SEARCH_ROUND;
        end else if (divide_phase == 2'd0) begin
          trial_held[5:0] <= {1'b0, remainder[3:0], numerator[17]} - {1'b0, denominator[4:0]};
          divide_phase    <= 2'd1;
        end else if (divide_phase == 2'd1) begin
          trial_held[10:5] <= {1'b0, remainder[8:4]} - {2'd0, denominator[8:5]} - {5'd0, trial_held[5]};
          divide_phase     <= 2'd2;
        end else begin
          if (!trial_held[10]) begin
            remainder <= trial_held[8:0];
            numerator <= {numerator[17:0], 1'b1};
          end else begin
            remainder <= {remainder[7:0], numerator[17]};
            numerator <= {numerator[17:0], 1'b0};
          end
          divide_phase <= '0;
          search_count <= search_count - 5'd1;
        end

      // Rounded to the nearest code and limited to 511, beyond both ends, then given its sign in
      // the first cycle of SEARCH_APPLY.
      SEARCH_ROUND: begin
        if (numerator[17:9] != '0)
          numerator <= 19'd511;
        else if (round_up)
          numerator <= {9'd0, numerator[9:0] + 10'd1};
        search_count <= 5'd2;
        search_step  <= SEARCH_APPLY;
      end

      SEARCH_APPLY:
        if (search_count == 5'd2) begin
          if (offset_negative)
            numerator <= 19'(-$signed({9'd0, numerator[9:0]}));
          search_count <= 5'd1;
        end else if (search_count == 5'd1) begin
          {next_carry, next_point[5:0]} <= {1'b0, measured_point[5:0]} + {1'b0, numerator[5:0]};
          search_count <= 5'd3;
        end else if (search_count == 5'd3) begin
          next_point[11:6] <= {{2{measured_point[9]}}, measured_point[9:6]} + numerator[11:6] + {5'd0, next_carry};
          search_count     <= '0;
        end else begin
          set_coarse   <= next_point < 0 ? 8'd0 : next_point > 12'sd255 ? 8'd255 : next_point[7:0];
          set_fine     <= 6'd32;
          if (search_pass == 2'd2) begin
            search_step <= SEARCH_DONE;
          end else begin
            search_pass <= search_pass + 2'd1;
            window_log2 <= search_pass == 2'd0 ? 2'd1 : 2'd2;
            restart_window();
            search_step <= SEARCH_MEASURE;
          end
        end

      SEARCH_MEASURE:
        if (measure_ready && window_edge_judge && !windows_clear) begin
          measured_point <= $signed({2'b0, set_coarse});
          measured_count <= measure_held;
          if ({1'b0, measure_held} < target_128) begin
            point_low <= $signed({2'b0, set_coarse});
            count_low <= measure_held;
          end else begin
            point_high <= $signed({2'b0, set_coarse});
            count_high <= measure_held;
          end
          search_step <= SEARCH_SPANS;
        end

      SEARCH_DONE: begin
        state <= ACQUIRE;
        gear  <= GEAR_ACQ;
        start_acquire();
      end

      default:
        search_step <= SEARCH_LOW;
    endcase
  endtask

  // STATUS TO REF_CK
  logic status_ack;

  annlock_sync2 status_ack_sync (.clk(dsp_ck), .rst_n(dsp_rst_n), .d(status_seen), .q(status_ack));

  always_ff @(posedge dsp_ck or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      status_hold   <= {RESET, BAND_RESET, PRESET_RESET, 1'b0, 1'b0, 3'd0, 1'b0, RATIO_RESET[11:4]};
      status_toggle <= 1'b0;
    end else if (status_ack == status_toggle) begin
      status_hold   <= {state, coarse, fine, fail_high, no_ref, dsp_ratio_select,
                        ratio_learned[dsp_ratio_select], ratio_table[dsp_ratio_select]};
      status_toggle <= !status_toggle;
    end

endmodule

// Co-simulation shell that resets the loop logic and writes its registers from parameters.
`timescale 1ns/1ps

module annlock_cosim #(
  parameter int DIVIDE = 16,
  parameter int COARSE = 128,
  parameter int FINE = 32,
  parameter int KP_LOG2 = 0,
  parameter int KI_SHIFT = 7,
  parameter int KP_ACQ_LOG2 = 0,
  parameter int KI_ACQ_SHIFT = 7,
  parameter int MODE = 2,           // mode written after the frozen cycles
  parameter int RESET_CYCLES = 1,
  parameter int FROZEN_CYCLES = 4,  // reference cycles in DCO mode before MODE is written, 0 for none
  parameter bit BIAS_PRESET = 1'b1, // bias on from power-up, else held off until enable
  parameter int BIAS_WAIT = 0,      // reference cycles of BIAS_WAIT, 75 from power-up
  parameter bit BAND_OVERRIDE = 1'b1,
  parameter bit KP_AUTO = 1'b1       // GAIN kp_auto, the final gear's Kp from the coarse code
) (
  input  logic        ref_ck,
  input  logic        dsp_ck,
  input  logic        bb_d,
  input  logic        bb_t,
  output logic [7:0]  coarse,
  output logic [14:0] fine_t,
  output logic [1:0]  fine_b,
  output logic [3:0]  div_p,
  output logic        div_ext,
  output logic        align,
  output logic        bias_off,
  output logic        lock,
  output logic [15:0] target_probe  // held fine target, 6.10 fixed point
);

  localparam int FIRST_WRITE = RESET_CYCLES + 3;
  localparam int MODE_WRITE = FIRST_WRITE + 4 + FROZEN_CYCLES;

  logic        rst_n;
  logic [2:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        bias_en;
  int          edges = 0;

  // The loop starts from preset codes: the logic comes out of reset holding them, so the
  // oscillator is not stepped from the middle band to the preset while the run starts.
  annlock_logic #(.BAND_RESET(8'(COARSE)), .PRESET_RESET(6'(FINE))) logic_core (
    .rst_n, .ref_ck, .dsp_ck, .bb_d, .bb_t,
    .addr, .wdata, .we, .rdata,
    .coarse, .fine_t, .fine_b, .div_p, .div_ext, .align, .bias_en, .lock
  );

  // PROBES
  // The fine pins dither at every dsp_ck edge, so the benches judge the filter by its held target.
  assign target_probe = 16'(logic_core.target);

  // BIAS
  // The pin is active low so that the bridges' initial zero means on.
  assign bias_off = !(bias_en || BIAS_PRESET);

  // RESET AND REGISTER WRITES
  // The port samples on the rising edge of ref_ck, so every write is set up on the falling edge.
  initial rst_n = 1'b0;

  always @(negedge ref_ck) begin
    if (edges < MODE_WRITE + 8)
      edges <= edges + 1;
    we <= 1'b0;
    if (edges == RESET_CYCLES)
      rst_n <= 1'b1;
    if (edges == FIRST_WRITE) begin
      addr <= 3'd1; wdata <= 16'(DIVIDE); we <= 1'b1;
    end
    if (edges == FIRST_WRITE + 1) begin
      addr <= 3'd3; wdata <= (BAND_OVERRIDE ? 16'h0100 : 16'h0000) | 16'(COARSE); we <= 1'b1;
    end
    if (edges == FIRST_WRITE + 2) begin
      addr <= 3'd4; wdata <= 16'(FINE); we <= 1'b1;
    end
    if (edges == FIRST_WRITE + 3) begin
      addr <= 3'd2;
      wdata <= 16'(KP_LOG2) | (16'(KP_AUTO) << 3) | (16'(KI_SHIFT) << 4) | (16'(KP_ACQ_LOG2) << 8)
               | (16'(KI_ACQ_SHIFT) << 12);
      we <= 1'b1;
    end
    if (edges == FIRST_WRITE + 4 && FROZEN_CYCLES > 0) begin
      addr <= 3'd0; wdata <= 16'(BIAS_WAIT << 8) | 16'h0003; we <= 1'b1;
    end
    if (edges == MODE_WRITE && (MODE != 1 || FROZEN_CYCLES == 0)) begin
      addr <= 3'd0; wdata <= 16'(BIAS_WAIT << 8) | 16'h0001 | 16'(MODE << 1); we <= 1'b1;
    end
  end

endmodule

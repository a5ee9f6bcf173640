`include "disciplines.vams"
`include "constants.vams"

module osc(coarse7, coarse6, coarse5, coarse4, coarse3, coarse2, coarse1, coarse0,
           fine_t14, fine_t13, fine_t12, fine_t11, fine_t10, fine_t9, fine_t8, fine_t7,
           fine_t6, fine_t5, fine_t4, fine_t3, fine_t2, fine_t1, fine_t0, fine_b1, fine_b0,
           ck_dco);
  input coarse7, coarse6, coarse5, coarse4, coarse3, coarse2, coarse1, coarse0;
  input fine_t14, fine_t13, fine_t12, fine_t11, fine_t10, fine_t9, fine_t8, fine_t7;
  input fine_t6, fine_t5, fine_t4, fine_t3, fine_t2, fine_t1, fine_t0, fine_b1, fine_b0;
  output ck_dco;
  electrical coarse7, coarse6, coarse5, coarse4, coarse3, coarse2, coarse1, coarse0;
  electrical fine_t14, fine_t13, fine_t12, fine_t11, fine_t10, fine_t9, fine_t8, fine_t7;
  electrical fine_t6, fine_t5, fine_t4, fine_t3, fine_t2, fine_t1, fine_t0, fine_b1, fine_b0;
  electrical ck_dco, phase, lag;

  // FITTED FREQUENCY, POLYNOMIAL ABOUT (coarse_mid, fine_mid)
  parameter real f_mid = 800e6;
  parameter real coarse_mid = 128;
  parameter real fine_mid = 32;
  parameter real k_c = 3.5e6 from [0:inf);
  parameter real k_cc = 0;
  parameter real k_f = 0.12e6 from [0:inf);
  parameter real k_ff = 0;
  parameter real k_cf = 0;
  parameter real f_min = 100e6 from (0:inf);

  // CODE-STEP RESPONSE
  // A fine-code step moves the frequency by (1 - lag_share) of the step at once and by the rest
  // with time constant lag_tau, as vbp recovers. A negative share is an overshoot. Coarse steps
  // take effect at once: the lag is fitted on a fine step and the loop moves only the fine code.
  parameter real lag_share = 0 from (-1:1);
  parameter real lag_tau = 0 from [0:inf);

  parameter real vdd = 1.8 from (0:inf);
  parameter real sharpness = 8 from (0:inf);
  parameter real edge_step = 0.1e-12 from (0:inf);

  real c, f, f_code, f_fine, df, dc, cycles, half, to_edge;

  analog begin
    // CODES FROM THE DRIVER LEVELS
    c = (128*V(coarse7) + 64*V(coarse6) + 32*V(coarse5) + 16*V(coarse4)
         + 8*V(coarse3) + 4*V(coarse2) + 2*V(coarse1) + V(coarse0)) / vdd;
    df = (4*(V(fine_t14) + V(fine_t13) + V(fine_t12) + V(fine_t11) + V(fine_t10)
             + V(fine_t9) + V(fine_t8) + V(fine_t7) + V(fine_t6) + V(fine_t5)
             + V(fine_t4) + V(fine_t3) + V(fine_t2) + V(fine_t1) + V(fine_t0))
          + 2*V(fine_b1) + V(fine_b0)) / vdd - fine_mid;
    dc = c - coarse_mid;
    f_fine = k_f*df + k_ff*df*df + k_cf*dc*df;
    f_code = f_mid + k_c*dc + k_cc*dc*dc + f_fine;

    // LAGGED SHARE
    // The node holds the fine part in MHz and follows it through lag_tau.
    I(lag) <+ V(lag) - 1e-6*f_fine;
    I(lag) <+ ddt(lag_tau*V(lag));
    f = max(f_min, f_code + lag_share*(1e6*V(lag) - f_fine));

    // PHASE IN KILOCYCLES
    // Scaled so that a few thousand cycles stay well inside the node tolerances.
    V(phase) <+ idt(1e-3*f, 0);
    cycles = 1e3*V(phase);

    // Steps shrink towards each edge so that the bridge behind sees it within edge_step.
    half = 2*cycles - floor(2*cycles);
    to_edge = (1 - half) / (2*f);
    $bound_step(max(edge_step, min(0.02/f, 0.7*to_edge)));

    V(ck_dco) <+ 0.5*vdd*(1 + tanh(sharpness*sin(`M_TWO_PI*cycles)));
  end
endmodule

// Reports the loop logic's entry to CAL_FAIL in the log of a behavioural cold start.
`timescale 1ns/1ps

module cold_watch;

  always @(annlock_cosim.logic_core.state)
    if (annlock_cosim.logic_core.state == annlock_cosim.logic_core.CAL_FAIL)
      $display("CAL_FAIL at %0t ps", $time);

endmodule

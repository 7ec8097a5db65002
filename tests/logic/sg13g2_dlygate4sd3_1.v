`timescale 1ns/1ps

// Delay model of the kit cell for RTL simulation. The kit's own model has zero
// specify delays, so the typical liberty delay at 0.1 ns input slew and one
// cell input of load is used instead.
/* verilator lint_off RISEFALLDLY */
module sg13g2_dlygate4sd3_1 (X, A);

  output X;
  input A;

  assign #(0.39, 0.41) X = A;

endmodule

`timescale 1ns/1ps

// delay model of the kit cell for RTL simulation
// the kit's own model has zero specify delays, so this one takes the typical
// liberty delay at 0.1 ns input slew with one cell input as load
/* verilator lint_off RISEFALLDLY */
module sg13g2_dlygate4sd3_1 (X, A);

  output X;
  input A;

  assign #(0.39, 0.41) X = A;

endmodule

module table_case;
  localparam logic [119:0] PumpTable = {
    24'o33333333,  // N = 11
    24'o22222222   // N = 7
  };
endmodule

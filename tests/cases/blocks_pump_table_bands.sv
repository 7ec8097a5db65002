module table_case;
  localparam logic [119:0] PumpTable = {
    24'o01234567,  // N = 11
    24'o22222222,  // N = 10
    24'o22222222,  // N = 9
    24'o22222222,  // N = 8
    24'o76543210   // N = 7
  };
endmodule

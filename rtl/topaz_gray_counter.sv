module topaz_gray_counter (
  input  logic       div_out,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] binary_q;
  logic [7:0] binary_next;
  logic [7:0] gray_q;

  assign binary_next = binary_q + 8'd1;

  // the gray code is registered, so only one bit moves per div_out edge
  always_ff @(posedge div_out or negedge rst_n) begin
    if (!rst_n) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  assign gray = gray_q;

endmodule

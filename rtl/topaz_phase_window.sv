module topaz_phase_window #(
  parameter int DelayCells = 5
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic div_out,
  output logic in_window
);

  logic [DelayCells:0] ref_chain;
  logic [DelayCells:0] div_chain;

  assign ref_chain[0] = ref_clk;
  assign div_chain[0] = div_out;

  // matched delay lines of kit cells, kept by synthesis and the flow
  for (genvar i = 0; i < DelayCells; i++) begin : gen_delay
    (* keep, dont_touch = "true" *)
    sg13g2_dlygate4sd3_1 u_ref_delay (
      .A (ref_chain[i]),
      .X (ref_chain[i + 1])
    );
    (* keep, dont_touch = "true" *)
    sg13g2_dlygate4sd3_1 u_div_delay (
      .A (div_chain[i]),
      .X (div_chain[i + 1])
    );
  end

  logic late_q;
  logic late_sync_q;
  logic early_q;
  logic early_sync_q;

  // div_out must be high by the delayed reference edge
  always_ff @(posedge ref_chain[DelayCells] or negedge rst_n) begin
    if (!rst_n) begin
      late_q <= 1'b0;
    end else begin
      late_q <= div_out;
    end
  end

  // delayed div_out must still be low at the reference edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      early_q      <= 1'b0;
      early_sync_q <= 1'b0;
      late_sync_q  <= 1'b0;
    end else begin
      early_q      <= div_chain[DelayCells];
      early_sync_q <= early_q;
      late_sync_q  <= late_q;
    end
  end

  // both flags describe the reference edge one cycle back
  assign in_window = late_sync_q & ~early_sync_q;

endmodule

`timescale 1ns/1ps

module tb;

  localparam real RefPeriodNs = 20.0;
  localparam real DivPeriodNs = 19.3;
  localparam real DivHighNs   = 8.0;
  localparam int  RunCycles   = 2000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       div_out = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] ratio;
  logic [2:0] band;
  logic [2:0] icp;
  logic       preset;
  logic       div_reset;
  logic       locked;

  topaz_ctrl dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .div_out   (div_out),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .ratio     (ratio),
    .band      (band),
    .icp       (icp),
    .preset    (preset),
    .div_reset (div_reset),
    .locked    (locked)
  );

  always #(RefPeriodNs / 2) ref_clk = ~ref_clk;

  // div_out runs from time 0, unrelated to ref
  initial begin
    forever begin
      #(DivPeriodNs - DivHighNs) div_out = 1'b1;
      #(DivHighNs) div_out = 1'b0;
    end
  end

  // every address in turn, so every register reaches reg_rdata
  always @(negedge ref_clk) reg_addr <= reg_addr + 3'd1;

  // output check from the first reference edge after reset is asserted
  localparam int OutputBits = 8 + 4 + 3 + 3 + 1 + 1 + 1;

  bit checking = 1'b0;
  bit unknown_seen [OutputBits];
  int unknown_outputs = 0;
  int cycle = 0;

  function automatic string bit_name(int index);
    if (index < 8) return $sformatf("reg_rdata[%0d]", index);
    if (index < 12) return $sformatf("ratio[%0d]", index - 8);
    if (index < 15) return $sformatf("band[%0d]", index - 12);
    if (index < 18) return $sformatf("icp[%0d]", index - 15);
    if (index == 18) return "preset";
    if (index == 19) return "div_reset";
    return "locked";
  endfunction

  task automatic check_outputs();
    logic [OutputBits-1:0] outputs;
    outputs = {locked, div_reset, preset, icp, band, ratio, reg_rdata};
    for (int i = 0; i < OutputBits; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        unknown_outputs++;
        $display("%0t: %s is %b with reg_addr %0d", $time, bit_name(i), outputs[i], reg_addr);
      end
    end
  endtask

  always @(posedge ref_clk) begin
    cycle++;
    if (!rst_n) begin
      checking <= 1'b1;
    end
  end

  always @(reg_rdata or ratio or band or icp or preset or div_reset or locked or reg_addr or
           checking) begin
    if (checking) begin
      #0 check_outputs();
    end
  end

  always @(negedge ref_clk) begin
    if (checking) begin
      check_outputs();
    end
  end

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset, asserted between reference edges
    #3 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #1 rst_n = 1'b1;

    repeat (400) @(posedge ref_clk);

    // again, asynchronously in the search
    #7.3 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1 rst_n = 1'b1;

    repeat (RunCycles) @(posedge ref_clk);
    $display("%0t: outputs checked for %0d reference cycles", $time, cycle);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

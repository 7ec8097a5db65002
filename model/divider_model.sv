`timescale 1ns / 1fs

module divider_model (
  input  logic       clk,
  input  logic [3:0] ratio,
  input  logic       reset,
  output logic       out
);

  `include "read_real.svh"

  real delay_ns;
  int  count;
  int  modulus;
  bit  running;

  initial begin
    real values [7];
    string tables;
    int fd;
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "divider_model: no +tables");
    fd = $fopen({tables, "/loop.txt"}, "r");
    if (fd == 0) $fatal(1, "divider_model: cannot open %s/loop.txt", tables);
    for (int i = 0; i < 7; i++)
      values[i] = read_real(fd, "loop.txt");
    $fclose(fd);
    delay_ns = values[5] * 1e9;
    out = 1'b0;
    running = 1'b0;
    count = 0;
  end

  // reset is sampled on the rising edge; the first edge that finds it low
  // raises out, which then stays high for floor(N / 2) of every N cycles
  always @(posedge clk) begin
    modulus = (ratio < 2) ? 2 : ratio;
    if (reset) begin
      running = 1'b0;
      count = 0;
      out <= #(delay_ns) 1'b0;
    end else begin
      if (!running) begin
        running = 1'b1;
        count = 0;
      end else begin
        count = (count + 1 >= modulus) ? 0 : count + 1;
      end
      out <= #(delay_ns) (count < modulus / 2);
    end
  end

endmodule

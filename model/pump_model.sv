`timescale 1ns / 1fs

module pump_model (
  input  logic       up,
  input  logic       dn,
  input  real        vctrl,
  input  logic [2:0] icp,
  input  logic       preset,
  output real        i_out_a,
  output real        i_up_a,
  output real        i_dn_a
);

  `include "read_real.svh"

  real vctrl_table [3];
  real up_table [3][8];
  real dn_table [3][8];
  real vdd;
  bit  loaded;

  initial begin
    real values [7];
    string tables;
    int fd;
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "pump_model: no +tables");
    fd = $fopen({tables, "/pump.txt"}, "r");
    if (fd == 0) $fatal(1, "pump_model: cannot open %s/pump.txt", tables);
    for (int i = 0; i < 3; i++)
      vctrl_table[i] = read_real(fd, "vctrl row");
    for (int i = 0; i < 3; i++)
      for (int code = 0; code < 8; code++)
        up_table[i][code] = read_real(fd, "up rows");
    for (int i = 0; i < 3; i++)
      for (int code = 0; code < 8; code++)
        dn_table[i][code] = read_real(fd, "dn rows");
    $fclose(fd);
    fd = $fopen({tables, "/loop.txt"}, "r");
    if (fd == 0) $fatal(1, "pump_model: cannot open %s/loop.txt", tables);
    for (int i = 0; i < 7; i++)
      values[i] = read_real(fd, "loop.txt");
    $fclose(fd);
    vdd = values[0];
    loaded = 1'b1;
  end

  function real table_at(input real v, input real y0, input real y1, input real y2);
    if (v <= vctrl_table[1])
      return y0 + (y1 - y0) * (v - vctrl_table[0]) / (vctrl_table[1] - vctrl_table[0]);
    return y1 + (y2 - y1) * (v - vctrl_table[1]) / (vctrl_table[2] - vctrl_table[1]);
  endfunction

  // measured within the window; beyond it the source loses its headroom
  // and the current falls linearly to zero at its rail
  function real up_current(input real v, input int code);
    if (v >= vdd) return 0.0;
    if (v > vctrl_table[2]) return up_table[2][code] * (vdd - v) / (vdd - vctrl_table[2]);
    if (v < vctrl_table[0]) return up_table[0][code];
    return table_at(v, up_table[0][code], up_table[1][code], up_table[2][code]);
  endfunction

  function real dn_current(input real v, input int code);
    if (v <= 0.0) return 0.0;
    if (v < vctrl_table[0]) return dn_table[0][code] * v / vctrl_table[0];
    if (v > vctrl_table[2]) return dn_table[2][code];
    return table_at(v, dn_table[0][code], dn_table[1][code], dn_table[2][code]);
  endfunction

  // preset steers both sources to the dump node
  always @(up or dn or vctrl or icp or preset or loaded) begin
    if (loaded) begin
      i_up_a = up_current(vctrl, icp);
      i_dn_a = dn_current(vctrl, icp);
      if (preset) i_out_a = 0.0;
      else i_out_a = (up ? i_up_a : 0.0) - (dn ? i_dn_a : 0.0);
    end
  end

endmodule

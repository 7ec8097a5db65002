`timescale 1ns / 1fs

module detector_model (
  input  logic       ref_clk,
  input  logic       div,
  input  logic [2:0] icp,
  input  real        i_up_a,
  input  real        i_dn_a,
  output logic       up,
  output logic       dn,
  output real        pair_ref_s,
  output real        pair_offset_s,
  output int         pairs
);

  `include "read_real.svh"

  localparam int MaxPoints = 4000;

  typedef enum {Idle, RefFirst, DivFirst} pending_e;

  int  points [8];
  real offset_table [8][MaxPoints];
  real charge_table [8][MaxPoints];
  real up_reference [8];
  real dn_reference [8];
  pending_e pending;
  real first_s;
  bit  overrun;
  int  pulse;
  int  pulse_end;

  initial begin
    string tables;
    real measured_vctrl;
    int fd;
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "detector_model: no +tables");
    fd = $fopen({tables, "/detector.txt"}, "r");
    if (fd == 0) $fatal(1, "detector_model: cannot open %s/detector.txt", tables);
    for (int code = 0; code < 8; code++) begin
      points[code] = int'(read_real(fd, "point count"));
      if (points[code] < 2 || points[code] > MaxPoints) $fatal(1, "detector_model: bad point count of code %0d", code);
      measured_vctrl = read_real(fd, "vctrl of a transfer");
      up_reference[code] = read_real(fd, "up current of a transfer");
      dn_reference[code] = read_real(fd, "dn current of a transfer");
      for (int i = 0; i < points[code]; i++)
        offset_table[code][i] = read_real(fd, "offsets");
      for (int i = 0; i < points[code]; i++)
        charge_table[code][i] = read_real(fd, "charges");
    end
    $fclose(fd);
    pending = Idle;
    up = 1'b0;
    dn = 1'b0;
    pairs = 0;
    pulse = 0;
    pulse_end = 0;
  end

  function real charge_at(input int code, input real offset);
    int low;
    int high;
    int middle;
    real weight;
    low = 0;
    high = points[code] - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (offset_table[code][middle] <= offset) low = middle;
      else high = middle;
    end
    weight = (offset - offset_table[code][low]) / (offset_table[code][high] - offset_table[code][low]);
    return charge_table[code][low] + weight * (charge_table[code][high] - charge_table[code][low]);
  endfunction

  always @(pulse_end) begin
    if (pulse_end == pulse) begin
      up = 1'b0;
      dn = 1'b0;
    end
  end

  // The current starts at the first edge of a pair in its direction. At the
  // second edge the rest of the measured net charge is delivered at the pump
  // current, so every cycle carries exactly the charge of the table.
  real now_s;
  real offset;
  real delivered;
  real target;
  real rest;
  real seconds;
  int  code;

  task edge_seen(input bit is_ref);
    now_s = $realtime * 1e-9;
    code = icp;

    if (pending == Idle) begin
      pulse++;
      pending = is_ref ? RefFirst : DivFirst;
      first_s = now_s;
      overrun = 1'b0;
      up = is_ref;
      dn = !is_ref;
    end else if ((pending == RefFirst) == is_ref) begin
      // tri-state: a second edge of the same input is lost
      overrun = 1'b1;
    end else begin
      offset = is_ref ? first_s - now_s : now_s - first_s;
      pair_ref_s = is_ref ? now_s : first_s;
      pair_offset_s = offset;
      pending = Idle;
      pulse++;
      seconds = 0.0;
      if (!overrun && offset >= offset_table[code][0] && offset <= offset_table[code][points[code] - 1]) begin
        delivered = (offset >= 0.0) ? i_up_a * offset : i_dn_a * offset;
        target = charge_at(code, offset);
        target = target * ((target >= 0.0) ? i_up_a / up_reference[code] : i_dn_a / dn_reference[code]);
        rest = target - delivered;
        if (rest > 0.0 && i_up_a > 0.0) begin
          up = 1'b1;
          dn = 1'b0;
          seconds = rest / i_up_a;
        end else if (rest < 0.0 && i_dn_a > 0.0) begin
          up = 1'b0;
          dn = 1'b1;
          seconds = -rest / i_dn_a;
        end
      end
      if (seconds < 1e-15) begin
        up = 1'b0;
        dn = 1'b0;
      end else begin
        pulse_end <= #(seconds * 1e9) pulse;
      end
      pairs++;
    end
  endtask

  always @(posedge ref_clk) edge_seen(1'b1);
  always @(posedge div) edge_seen(1'b0);

endmodule

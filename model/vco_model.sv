`timescale 1ns / 1fs

module vco_model (
  input  real        vctrl,
  input  logic [2:0] band,
  input  logic       preset,
  output logic       out_div,
  output real        frequency_hz
);

  `include "read_real.svh"

  localparam int MaxPoints = 64;

  real vctrl_table [MaxPoints];
  real frequency_table [8 * MaxPoints];
  int  points;
  real scale;
  real phase;
  real last_s;
  real boundary;
  real now_s;
  string tables;

  // the segment of the last call is kept, since vctrl moves little between calls
  int segment;

  function real frequency_at(input real v, input int b);
    if (v <= vctrl_table[0]) return scale * frequency_table[b * MaxPoints];
    if (v >= vctrl_table[points - 1]) return scale * frequency_table[b * MaxPoints + points - 1];
    while (segment > 0 && v < vctrl_table[segment]) segment--;
    while (segment < points - 2 && v > vctrl_table[segment + 1]) segment++;
    return scale * (frequency_table[b * MaxPoints + segment]
                    + (v - vctrl_table[segment]) * (frequency_table[b * MaxPoints + segment + 1] - frequency_table[b * MaxPoints + segment])
                      / (vctrl_table[segment + 1] - vctrl_table[segment]));
  endfunction

  task automatic load_table;
    int fd;
    int got;
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "vco_model: no +tables");
    if (!$value$plusargs("frequency_scale=%f", scale)) scale = 1.0;
    fd = $fopen({tables, "/vco.txt"}, "r");
    if (fd == 0) $fatal(1, "vco_model: cannot open %s/vco.txt", tables);
    got = $fscanf(fd, "%d", points);
    if (got != 1 || points < 2 || points > MaxPoints) $fatal(1, "vco_model: bad point count");
    for (int i = 0; i < points; i++) begin
      vctrl_table[i] = read_real(fd, "vctrl row");
    end
    for (int b = 0; b < 8; b++) begin
      for (int i = 0; i < points; i++) begin
        frequency_table[b * MaxPoints + i] = read_real(fd, "band rows");
      end
    end
    $fclose(fd);
  endtask

  // Phase in cycles since the last rising edge. The frequency is held between
  // input changes, and every change reschedules the next edge. A scheduled
  // wake carries its number, so a wake that a later change superseded is ignored.
  int schedule;
  real held_vctrl;
  logic [2:0] held_band;
  int wake;
  bit loaded;

  task update;
    if (!loaded) return;
    boundary = (phase < 0.5) ? 0.5 : 1.0;
    now_s = $realtime * 1e-9;
    phase = phase + frequency_hz * (now_s - last_s);
    last_s = now_s;

    // the wait is rounded to 1 fs, so an edge is taken within 1e-5 cycles
    if (phase >= boundary - 1e-5) begin
      if (boundary == 1.0) begin
        phase = 0.0;
        out_div = 1'b1;
      end else begin
        phase = 0.5;
        out_div = 1'b0;
      end
    end
    if (vctrl != held_vctrl || band !== held_band) begin
      held_vctrl = vctrl;
      held_band = band;
      frequency_hz = frequency_at(vctrl, band);
    end
    boundary = (phase < 0.5) ? 0.5 : 1.0;
    schedule++;
    wake <= #((boundary - phase) / frequency_hz * 1e9) schedule;
  endtask

  initial begin
    load_table();
    segment = 0;
    phase = 0.0;
    last_s = 0.0;
    out_div = 1'b0;
    wake = 0;
    schedule = 0;
    held_vctrl = vctrl;
    held_band = band;
    frequency_hz = frequency_at(vctrl, band);
    loaded = 1'b1;
    update();
  end

  always @(vctrl or band) update();
  always @(wake) if (wake == schedule) update();

endmodule

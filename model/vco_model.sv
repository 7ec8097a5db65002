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

  // The ring answers a move of vctrl partly at once and partly through the pole
  // of its tuning mirror, as measured by the response deck: it runs on its
  // table at vctrl + share * (lag - vctrl), with lag following vctrl.
  real share;
  real pole_s;
  real lag;
  real decay;
  real wait_s;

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
    share = read_real(fd, "response share");
    pole_s = read_real(fd, "response pole");
    if (share < 0.0 || share > 2.0 || pole_s <= 0.0) $fatal(1, "vco_model: bad response");
    $fclose(fd);
  endtask

  // Phase in cycles since the last rising edge. Every input change and every
  // wake advances it and reschedules the next edge. A scheduled wake carries
  // its number, so a wake that a later change superseded is ignored.
  int schedule;
  real held_vctrl;
  logic [2:0] held_band;
  int wake;
  bit loaded;

  // control voltage that the ring runs at, now and as a mean over the coming
  // seconds with vctrl held
  function real effective(input real seconds);
    if (seconds <= 0.0) return held_vctrl + share * (lag - held_vctrl);
    return held_vctrl + share * (lag - held_vctrl) * pole_s / seconds * (1.0 - $exp(-seconds / pole_s));
  endfunction

  task update;
    if (!loaded) return;
    boundary = (phase < 0.5) ? 0.5 : 1.0;
    now_s = $realtime * 1e-9;
    // the table is linear within a segment, so the mean control voltage gives
    // the phase exactly there
    if (now_s > last_s) begin
      phase = phase + frequency_at(effective(now_s - last_s), held_band) * (now_s - last_s);
      decay = $exp(-(now_s - last_s) / pole_s);
      lag = held_vctrl + (lag - held_vctrl) * decay;
    end
    last_s = now_s;

    // The wait is rounded to 1 fs, so an edge is taken within 1e-5 cycles. A
    // wake past the boundary keeps its excess, since the frequency can move
    // between wakes.
    if (phase >= boundary - 1e-5) begin
      if (boundary == 1.0) begin
        phase = (phase > 1.0) ? phase - 1.0 : 0.0;
        out_div = 1'b1;
      end else begin
        phase = (phase > 0.5) ? phase : 0.5;
        out_div = 1'b0;
      end
    end
    held_vctrl = vctrl;
    held_band = band;
    // vctrl's first value can arrive after this model's initial block
    if (now_s == 0.0) lag = vctrl;
    frequency_hz = frequency_at(effective(0.0), band);
    boundary = (phase < 0.5) ? 0.5 : 1.0;

    // next edge from the mean frequency over the wait, twice refined
    wait_s = (boundary - phase) / frequency_hz;
    repeat (2) wait_s = (boundary - phase) / frequency_at(effective(wait_s), band);
    schedule++;
    wake <= #(wait_s * 1e9) schedule;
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
    lag = vctrl;
    frequency_hz = frequency_at(vctrl, band);
    loaded = 1'b1;
    update();
  end

  always @(vctrl or band) update();
  always @(wake) if (wake == schedule) update();

endmodule

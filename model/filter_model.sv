`timescale 1ns / 1fs

module filter_model (
  input  real  i_a,
  input  logic preset,
  output real  vctrl,
  output real  vctrl_mean
);

  `include "read_real.svh"

  // preset switch taken at its largest allowed resistance
  localparam real PresetOhm = 2.5e3;
  localparam real StepVolt = 2e-3;
  localparam real MinStepSecond = 20e-12;
  localparam real MaxStepSecond = 10e-9;
  localparam real IdleVoltPerSecond = 1e3;

  real r_ohm;
  real c1_f;
  real c2_f;
  real vdd;
  real preset_v;
  real v1;
  real v2;
  real last_s;
  real held_a;
  bit  held_preset;
  bit  set_request;
  real set_v;
  real step_s;
  real now_s;
  event kick;
  real total;
  real tau;
  real mean;
  real settled;
  real difference;
  real a;
  real b;
  real g;
  real trace;
  real l1;
  real l2;
  real e1;
  real e2;
  real x1;
  real x2;
  int  schedule;
  int  wake;
  bit  loaded;

  initial begin
    real values [7];
    string tables;
    int fd;
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "filter_model: no +tables");
    fd = $fopen({tables, "/loop.txt"}, "r");
    if (fd == 0) $fatal(1, "filter_model: cannot open %s/loop.txt", tables);
    for (int i = 0; i < 7; i++)
      values[i] = read_real(fd, "loop.txt");
    $fclose(fd);
    vdd = values[0];
    r_ohm = values[2];
    c1_f = values[3];
    c2_f = values[4];
    preset_v = values[6];
    total = c1_f + c2_f;
    tau = r_ohm * c1_f * c2_f / total;
    a = 1.0 / (r_ohm * c1_f);
    b = 1.0 / (r_ohm * c2_f);
    g = 1.0 / (PresetOhm * c2_f);
    trace = -(a + b + g);
    l1 = trace / 2.0 + $sqrt(trace * trace / 4.0 - a * g);
    l2 = trace / 2.0 - $sqrt(trace * trace / 4.0 - a * g);
    if (!$value$plusargs("vctrl_start=%f", v2)) v2 = preset_v;
    v1 = v2;
    vctrl = v2;
    vctrl_mean = v2;
    last_s = 0.0;
    held_a = 0.0;
    held_preset = 1'b1;
    set_request = 1'b0;
    schedule = 0;
    wake = 0;
    loaded = 1'b1;
    update();
  end

  // Every input change advances the state and publishes vctrl. While vctrl
  // moves, a wake is scheduled; a wake that a later change superseded is ignored.
  task update;
    if (!loaded) return;
    now_s = $realtime * 1e-9;
    advance(now_s - last_s);
    last_s = now_s;
    if (set_request) begin
      v1 = set_v;
      v2 = set_v;
      set_request = 1'b0;
    end
    vctrl = v2;
    held_a = i_a;
    held_preset = (preset !== 1'b0);
    step_s = next_step();
    vctrl_mean = (step_s > 0.0) ? mean_ahead(step_s) : v2;
    schedule++;
    if (step_s > 0.0) wake <= #(step_s * 1e9) schedule;
  endtask

  always @(i_a or preset or kick) update();
  always @(wake) if (wake == schedule) update();

  // exact update for a constant current, or for the preset switch alone
  task advance(input real seconds);
    if (seconds <= 0.0) return;
    if (!held_preset) begin
      // charge-weighted mean ramps, the difference across r relaxes with tau
      mean = (c1_f * v1 + c2_f * v2) / total + held_a * seconds / total;
      settled = held_a * tau / c2_f;
      difference = settled + (v2 - v1 - settled) * $exp(-seconds / tau);
      v2 = mean + c1_f * difference / total;
      v1 = mean - c2_f * difference / total;
    end else begin
      // dx/dt = A x with x the offsets from the preset voltage,
      // exp(A t) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
      e1 = $exp(l1 * seconds);
      e2 = $exp(l2 * seconds);
      x1 = v1 - preset_v;
      x2 = v2 - preset_v;
      v1 = preset_v + ((e1 * (-a - l2) - e2 * (-a - l1)) * x1 + (e1 - e2) * a * x2) / (l1 - l2);
      v2 = preset_v + ((e1 - e2) * b * x1 + (e1 * (-b - g - l2) - e2 * (-b - g - l1)) * x2) / (l1 - l2);
    end
    if (v1 < 0.0) v1 = 0.0;
    if (v1 > vdd) v1 = vdd;
    if (v2 < 0.0) v2 = 0.0;
    if (v2 > vdd) v2 = vdd;
  endtask

  // Mean of vctrl over the coming step with the inputs held. The oscillator
  // takes it, so its phase integral is exact within a segment of its table.
  function real mean_ahead(input real seconds);
    if (!held_preset) begin
      mean = (c1_f * v1 + c2_f * v2) / total + held_a * seconds / (2.0 * total);
      settled = held_a * tau / c2_f;
      difference = settled + (v2 - v1 - settled) * tau / seconds * (1.0 - $exp(-seconds / tau));
      return mean + c1_f * difference / total;
    end
    e1 = ($exp(l1 * seconds) - 1.0) / (l1 * seconds);
    e2 = ($exp(l2 * seconds) - 1.0) / (l2 * seconds);
    return preset_v + ((e1 - e2) * b * (v1 - preset_v)
                       + (e1 * (-b - g - l2) - e2 * (-b - g - l1)) * (v2 - preset_v)) / (l1 - l2);
  endfunction

  // a new step starts before vctrl has moved by StepVolt
  function real next_step();
    real rate;
    if (held_preset)
      rate = (v1 - v2) / (r_ohm * c2_f) - (v2 - preset_v) / (PresetOhm * c2_f);
    else
      rate = held_a / c2_f - (v2 - v1) / (r_ohm * c2_f);
    if (rate < 0.0) rate = -rate;
    if (rate < IdleVoltPerSecond) return 0.0;
    if (StepVolt / rate < MinStepSecond) return MinStepSecond;
    if (StepVolt / rate > MaxStepSecond) return MaxStepSecond;
    return StepVolt / rate;
  endfunction

  task set_voltage(input real volt);
    set_v = volt;
    set_request = 1'b1;
    -> kick;
  endtask

endmodule

`timescale 1ns/1ps

module tb;

  localparam real RefPeriodNs  = 20.0;
  localparam real VddHalf      = 0.6;
  localparam real CellRiseNs   = 0.39;
  localparam real WindowNs     = 5 * CellRiseNs;
  localparam real WindowStepNs = 0.1;
  localparam real TuningPerV   = 0.4;
  localparam real ProportionalV = 0.75;
  localparam real IntegralV    = 0.075;
  localparam real LockOffsetNs = 0.1;
  localparam int  BenchCycles  = 60000;
  localparam int  PresetCycles = 32;
  localparam int  StepCycles   = 36;
  localparam int  CompareCycles = 68;
  localparam int  CalibrationCycles = PresetCycles + 3 * StepCycles + 2 * CompareCycles;
  localparam int  QualifyCycles = 192;
  localparam int  LockCycles   = 512;
  localparam int  TimeoutCycles = 512;

  localparam logic [2:0] AddrRatio   = 3'd0;
  localparam logic [2:0] AddrControl = 3'd1;
  localparam logic [2:0] AddrBand    = 3'd2;
  localparam logic [2:0] AddrPump    = 3'd3;
  localparam logic [2:0] AddrStatus  = 3'd4;

  logic       ref_clk = 1'b0;
  logic       rst_n;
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

  int failures = 0;
  int cycle = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("%0t: FAIL %s", $time, message);
    end
  endtask

  // loop model
  // Every div_out edge leaves half a reference period after the crossing of
  // the model's phase, so that a negative offset never asks for a negative
  // delay. In lock the crossing sits mid-cycle and the edge on ref.
  real band_hz [8];
  real phase_offset_ns = LockOffsetNs;
  real vctrl = VddHalf;
  real vctrl_integral = VddHalf;
  real vctrl_forced = -1.0;
  bit  div_stopped = 1'b0;
  real theta = 0.0;
  real ref_phase = 0.0;
  real phase_error = 0.0;

  function automatic real clamp(real value, real low, real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real vco_hz(int b, real v);
    real f;
    f = band_hz[b] * (1.0 + TuningPerV * (v - VddHalf));
    return f < 1.0e6 ? 1.0e6 : f;
  endfunction

  always @(posedge ref_clk) begin
    real f_vco;
    real f_div;
    real theta_next;
    real offset_ns;
    real high_ns;
    int  n;
    int  m;

    n = int'(ratio);
    if (div_reset !== 1'b0 || ^{ratio, band, preset} === 1'bx) begin
      theta = 0.0;
      ref_phase = 0.0;
    end else begin
      ref_phase = ref_phase + 1.0;
      phase_error = ref_phase - theta + 0.5;
      while (phase_error > 1.0) begin
        ref_phase = ref_phase - 1.0;
        phase_error = phase_error - 1.0;
      end
      while (phase_error < -1.0) begin
        ref_phase = ref_phase + 1.0;
        phase_error = phase_error + 1.0;
      end

      if (vctrl_forced >= 0.0) begin
        vctrl_integral = vctrl_forced;
        vctrl = vctrl_forced;
      end else if (preset) begin
        vctrl_integral = VddHalf;
        vctrl = VddHalf;
      end else begin
        vctrl_integral = clamp(vctrl_integral + IntegralV * phase_error, 0.0, 1.2);
        vctrl = clamp(vctrl_integral + ProportionalV * phase_error, 0.0, 1.2);
      end

      f_vco = vco_hz(int'(band), vctrl);
      f_div = f_vco / n;
      high_ns = 1.0e9 * (n / 2) / f_vco;
      theta_next = theta + f_div * RefPeriodNs * 1.0e-9;
      m = int'($floor(theta)) + 1;
      while (m <= theta_next) begin
        offset_ns = 1.0e9 * (m - theta) / f_div + RefPeriodNs / 2 + phase_offset_ns;
        if (!div_stopped) begin
          div_out <= #(offset_ns) 1'b1;
          div_out <= #(offset_ns + high_ns) 1'b0;
        end
        m++;
      end
      theta = theta_next;

      if (ref_phase > 1000.0) begin
        ref_phase = ref_phase - 1000.0;
        theta = theta - 1000.0;
      end
    end
  end

  function automatic void set_bands(real lowest_hz, real step);
    for (int b = 0; b < 8; b++) begin
      band_hz[b] = lowest_hz * step ** b;
    end
  endfunction

  function automatic void standard_bands();
    set_bands(320.0e6, 1.09);
  endfunction

  function automatic int nearest_band(int n);
    real target_hz;
    real best;
    real distance;
    int  best_band;
    target_hz = n * 50.0e6;
    best = 1.0e30;
    best_band = 0;
    for (int b = 0; b < 8; b++) begin
      distance = band_hz[b] > target_hz ? band_hz[b] - target_hz : target_hz - band_hz[b];
      if (distance < best) begin
        best = distance;
        best_band = b;
      end
    end
    return best_band;
  endfunction

  function automatic logic [2:0] table_code(int n, int b);
    return dut.PumpTable[(n - 7) * 24 + b * 3 +: 3];
  endfunction

  // true div_out count against the sampled one
  int edges_now = 0;
  int edge_history [128];
  int count_checks = 0;

  always @(posedge div_out) edges_now++;

  always @(posedge ref_clk) begin
    edge_history[cycle % 128] = edges_now;
    edges_now = 0;
    cycle++;
  end

  always @(negedge ref_clk) begin
    int window;
    int expected;
    if (rst_n && (dut.step_done || dut.compare_done)) begin
      window = dut.step_done ? 32 : 64;
      expected = 0;
      for (int i = 1; i <= window; i++) begin
        expected += edge_history[(cycle - 1 - i + 128) % 128];
      end
      if (expected > 255) begin
        expected = 255;
      end
      count_checks++;
      check(int'(dut.count_d) >= expected - 1 && int'(dut.count_d) <= expected + 1,
            $sformatf("window count %0d, div_out edges %0d", dut.count_d, expected));
    end
  end

  // phase monitors
  bit allow_lost = 1'b0;
  bit allow_cal_fail = 1'b0;
  bit allow_band_move = 1'b0;
  bit lost_seen = 1'b0;
  int calibrations = 0;
  int preset_rise_cycle = 0;
  int preset_fall_cycle = 0;
  int locked_rise_cycle = 0;
  int locked_fall_cycle = 0;
  int lost_rise_cycle = 0;
  int search_bands [8];
  int search_counts [8];
  int search_steps = 0;
  logic       preset_last = 1'b1;
  logic       locked_last = 1'b0;
  logic       lost_last = 1'b0;
  logic       cal_fail_last = 1'b0;
  logic [2:0] band_last = '0;

  always @(negedge ref_clk) begin
    if (rst_n) begin
      check(!(locked && preset), "locked with preset high");
      check(!(locked && dut.cal_fail_q), "locked and cal_fail together");
      check(!(locked && lost_seen), "locked after lost without a new calibration");
      check(ratio >= 4'd7 && ratio <= 4'd11, $sformatf("ratio %0d", ratio));

      if (dut.lost_q && !lost_last) begin
        lost_rise_cycle = cycle;
        lost_seen = 1'b1;
        check(allow_lost, "lost set");
      end
      if (preset && !preset_last) begin
        calibrations++;
        preset_rise_cycle = cycle;
        search_steps = 0;
        lost_seen = 1'b0;
      end
      if (!preset && preset_last) begin
        preset_fall_cycle = cycle;
      end
      if (dut.step_done || dut.compare_done) begin
        if (search_steps < 8) begin
          search_bands[search_steps] = band;
          search_counts[search_steps] = dut.count_d;
        end
        search_steps++;
      end
      if (!preset && !preset_last && band != band_last && !allow_band_move) begin
        check(1'b0, $sformatf("band moved from %0d to %0d with preset low", band_last, band));
      end
      if (locked && !locked_last) begin
        locked_rise_cycle = cycle;
      end
      if (!locked && locked_last) begin
        locked_fall_cycle = cycle;
      end
      if (dut.cal_fail_q && !cal_fail_last) begin
        check(allow_cal_fail, "cal_fail set");
      end
    end
    preset_last   = preset;
    locked_last   = locked;
    lost_last     = dut.lost_q;
    cal_fail_last = dut.cal_fail_q;
    band_last     = band;
  end

  // bench watchdog
  always @(posedge ref_clk) begin
    if (cycle > BenchCycles) begin
      $display("%0t: watchdog, bench still running after %0d reference cycles", $time,
               BenchCycles);
      $fatal(1);
    end
  end

  // register port
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = '0;
    #1;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = '0;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  // waits, each with its own limit in reference cycles
  task automatic wait_preset_fall(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge ref_clk);
      seen = !preset;
    end
    #1;
  endtask

  task automatic wait_locked(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge ref_clk);
      seen = locked;
    end
    #1;
  endtask

  task automatic wait_lost(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge ref_clk);
      seen = dut.lost_q;
    end
    #1;
  endtask

  task automatic wait_cal_fail(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge ref_clk);
      seen = dut.cal_fail_q;
    end
    #1;
  endtask

  task automatic hold_locked(input int count, input string name);
    int dropped;
    dropped = 0;
    repeat (count) begin
      @(negedge ref_clk);
      if (!locked) begin
        dropped++;
      end
    end
    check(dropped == 0, $sformatf("%s: locked low in %0d of %0d cycles", name, dropped, count));
  endtask

  // one calibration from its start, checked phase by phase
  task automatic expect_calibration(input int n, input string name, input bit report);
    bit seen;
    int expected_band;
    int high_cycles;
    int start_cycle;
    logic [7:0] status;

    start_cycle = preset_rise_cycle;
    expected_band = nearest_band(n);

    check(preset, $sformatf("%s: preset low at calibration start", name));
    check(!locked, $sformatf("%s: locked high at calibration start", name));
    wait_cycles(2);
    check(dut.calibrated_q == 1'b0, $sformatf("%s: calibrated high during search", name));
    check(ratio == 4'(n), $sformatf("%s: ratio %0d, written %0d", name, ratio, n));

    wait_preset_fall(CalibrationCycles + 8, seen);
    check(seen, $sformatf("%s: preset still high after %0d cycles", name, CalibrationCycles + 8));
    high_cycles = preset_fall_cycle - start_cycle;
    check(search_steps >= 3 && search_bands[0] == 4,
          $sformatf("%s: search did not start at band 4", name));
    check(band == 3'(expected_band),
          $sformatf("%s: band %0d, nearest %0d", name, band, expected_band));
    check(icp == table_code(n, expected_band),
          $sformatf("%s: icp %0d, table %0d", name, icp, table_code(n, expected_band)));
    check(high_cycles == CalibrationCycles || high_cycles == CalibrationCycles - CompareCycles,
          $sformatf("%s: preset high for %0d cycles", name, high_cycles));
    read_register(AddrStatus, status);
    check(status[1], $sformatf("%s: calibrated low after the search", name));

    wait_locked(LockCycles, seen);
    check(seen, $sformatf("%s: no lock within %0d cycles of preset falling", name, LockCycles));
    check(locked_rise_cycle - preset_fall_cycle >= QualifyCycles,
          $sformatf("%s: locked %0d cycles after preset fell", name,
                    locked_rise_cycle - preset_fall_cycle));
    read_register(AddrStatus, status);
    check(status[0] && !status[2] && (allow_lost || !status[3]),
          $sformatf("%s: status %b after lock", name, status[4:0]));
    if (report) begin
      $display("%0t: ratio %0d: band %0d icp %0d, preset high %0d cycles, lock %0d cycles after preset fell, %0d cycles (%0.2f us) from calibration start",
               $time, n, band, icp, high_cycles, locked_rise_cycle - preset_fall_cycle,
               locked_rise_cycle - start_cycle,
               (locked_rise_cycle - start_cycle) * RefPeriodNs / 1000.0);
    end
  endtask

  task automatic reset_dut(input int cycles);
    @(negedge ref_clk);
    rst_n = 1'b0;
    wait_cycles(cycles);
    @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
  endtask

  // cases

  task automatic case_every_ratio();
    calibrations = 0;
    standard_bands();
    reset_dut(4);
    @(negedge ref_clk);
    check(div_reset, "every N: div_reset low at reset release");
    @(negedge ref_clk);
    check(div_reset, "every N: div_reset low one cycle after reset release");
    @(negedge ref_clk);
    check(!div_reset, "every N: div_reset high two cycles after reset release");
    preset_rise_cycle = cycle - 2;
    expect_calibration(11, "N = 11 from reset", 1'b1);
    for (int n = 7; n <= 11; n++) begin
      write_register(AddrRatio, 8'(n));
      expect_calibration(n, $sformatf("N = %0d", n), 1'b1);
      hold_locked(200, $sformatf("N = %0d", n));
    end
    check(calibrations == 5, $sformatf("every N: %0d calibrations for 5 writes", calibrations));
  endtask

  task automatic case_no_band();
    bit seen;
    int fail_cycle;
    logic [7:0] status;

    set_bands(480.0e6, 1.09);
    allow_cal_fail = 1'b1;
    write_register(AddrRatio, 8'd7);
    wait_preset_fall(CalibrationCycles + 8, seen);
    check(seen, "no band: preset still high");
    check(band == 3'd0, $sformatf("no band: band %0d, expected 0", band));
    wait_cal_fail(TimeoutCycles + 4, seen);
    fail_cycle = cycle;
    check(seen, "no band: cal_fail low");
    check(fail_cycle - preset_fall_cycle >= TimeoutCycles - 1 &&
          fail_cycle - preset_fall_cycle <= TimeoutCycles + 2,
          $sformatf("no band: cal_fail %0d cycles after preset fell", fail_cycle - preset_fall_cycle));
    check(locked_rise_cycle < preset_fall_cycle, "no band: locked rose");
    wait_cycles(300);
    read_register(AddrStatus, status);
    check(status[2] && !status[0] && !status[3],
          $sformatf("no band: status %b", status[4:0]));
    allow_cal_fail = 1'b0;
  endtask

  task automatic case_band_short();
    bit seen;
    logic [7:0] status;

    // band 7 tops out 0.3 % below 550 MHz at vctrl = vdd
    set_bands(550.0e6 * 0.997 / (1.0 + TuningPerV * VddHalf) / 1.09 ** 7, 1.09);
    allow_cal_fail = 1'b1;
    allow_lost = 1'b1;
    write_register(AddrRatio, 8'd11);
    wait_preset_fall(CalibrationCycles + 8, seen);
    check(seen, "band short: preset still high");
    check(band == 3'd7, $sformatf("band short: band %0d, expected 7", band));
    wait_cal_fail(TimeoutCycles + 4, seen);
    check(seen, "band short: cal_fail low");
    check(locked_rise_cycle < preset_fall_cycle, "band short: locked rose");
    wait_cycles(1000);
    check(locked_rise_cycle < preset_fall_cycle, "band short: locked rose after cal_fail");
    read_register(AddrStatus, status);
    check(status[2] && !status[0], $sformatf("band short: status %b", status[4:0]));
    allow_cal_fail = 1'b0;
    allow_lost = 1'b0;
  endtask

  task automatic case_div_stopped();
    bit seen;
    int stop_cycle;
    logic [7:0] status;

    standard_bands();
    write_register(AddrRatio, 8'd9);
    expect_calibration(9, "div_out stopped", 1'b0);
    hold_locked(50, "div_out stopped");
    allow_lost = 1'b1;
    div_stopped = 1'b1;
    stop_cycle = cycle;
    wait_lost(64, seen);
    check(seen, "div_out stopped: lost low two windows after the stop");
    check(!locked, "div_out stopped: locked high after lost");
    $display("%0t: div_out stopped, lost %0d cycles after the stop", $time,
             lost_rise_cycle - stop_cycle);
    wait_cycles(100);
    read_register(AddrStatus, status);
    check(status[3] && !status[0] && !status[2], $sformatf("div_out stopped: status %b", status[4:0]));
    check(preset == 1'b0, "div_out stopped: calibration restarted with relock_on_loss low");

    // resumed, locked stays low until a calibration
    div_stopped = 1'b0;
    wait_cycles(600);
    check(!locked, "div_out stopped: locked again without a calibration");
    write_register(AddrStatus, 8'h08);
    read_register(AddrStatus, status);
    check(!status[3], "div_out stopped: lost not cleared by a write of 1");

    // stopped with relock_on_loss, one calibration follows
    write_register(AddrRatio, 8'd9);
    expect_calibration(9, "relock", 1'b0);
    write_register(AddrControl, 8'h04);
    calibrations = 0;
    div_stopped = 1'b1;
    wait_lost(64, seen);
    check(seen, "relock: lost low after the stop");
    wait_cycles(2);
    check(preset, "relock: no calibration after lost");
    div_stopped = 1'b0;
    expect_calibration(9, "relock", 1'b0);
    check(calibrations == 1, $sformatf("relock: %0d calibrations", calibrations));
    write_register(AddrControl, 8'h00);
    write_register(AddrStatus, 8'h08);
    allow_lost = 1'b0;
  endtask

  task automatic case_saturation();
    bit seen;

    // band 1 near 350 MHz, band 2 near 3.9 times and bands 3 to 7 past 8 times
    band_hz[0] = 0.60 * 350.0e6;
    band_hz[1] = 0.98 * 350.0e6;
    band_hz[2] = 3.90 * 350.0e6;
    for (int b = 3; b < 8; b++) begin
      band_hz[b] = (8.5 + b) * 350.0e6;
    end
    write_register(AddrRatio, 8'd7);
    wait_preset_fall(CalibrationCycles + 8, seen);
    check(seen, "saturation: preset still high");
    check(search_steps == 5 && search_bands[0] == 4 && search_bands[1] == 2 &&
          search_bands[2] == 1 && search_bands[3] == 1 && search_bands[4] == 2,
          $sformatf("saturation: bands %0d, %0d, %0d, %0d, %0d counted", search_bands[0],
                    search_bands[1], search_bands[2], search_bands[3], search_bands[4]));
    check(search_counts[0] == 255, $sformatf("saturation: band 4 counted %0d, not 255",
                                             search_counts[0]));
    check(search_counts[1] >= 123 && search_counts[1] <= 126,
          $sformatf("saturation: band 2 counted %0d in 32 cycles", search_counts[1]));
    check(search_counts[4] >= 248 && search_counts[4] <= 251,
          $sformatf("saturation: band 2 counted %0d in 64 cycles", search_counts[4]));
    check(band == 3'd1, $sformatf("saturation: band %0d, expected 1", band));
    check(search_counts[3] >= 61 && search_counts[3] <= 64,
          $sformatf("saturation: band 1 counted %0d", search_counts[3]));
    wait_locked(LockCycles, seen);
    check(seen, "saturation: no lock at band 1");
  endtask

  task automatic case_refused_ratio();
    logic [7:0] status;
    logic [7:0] value;
    int calibrations_before;

    standard_bands();
    write_register(AddrRatio, 8'd10);
    expect_calibration(10, "refused ratio", 1'b0);
    calibrations_before = calibrations;
    for (int i = 0; i < 6; i++) begin
      logic [7:0] refused;
      refused = i == 0 ? 8'd6 : i == 1 ? 8'd12 : i == 2 ? 8'd0 :
                i == 3 ? 8'd15 : i == 4 ? 8'h17 : 8'h89;
      write_register(AddrRatio, refused);
      read_register(AddrStatus, status);
      check(status[4], $sformatf("refused ratio: bad_ratio low after a write of %0d", refused));
      check(status[0], $sformatf("refused ratio: locked low after a write of %0d", refused));
      read_register(AddrRatio, value);
      check(value == 8'd10, $sformatf("refused ratio: ratio reads %0d after a write of %0d",
                                      value, refused));
      check(!preset, "refused ratio: preset rose");
      write_register(AddrStatus, 8'h10);
      read_register(AddrStatus, status);
      check(!status[4], "refused ratio: bad_ratio not cleared by a write of 1");
    end
    hold_locked(100, "refused ratio");
    check(calibrations == calibrations_before, "refused ratio: a calibration started");
  endtask

  task automatic case_reset_during_calibration();
    logic [7:0] status;

    standard_bands();
    write_register(AddrRatio, 8'd8);
    wait_cycles(PresetCycles + StepCycles + 10);
    check(preset && !locked, "reset during calibration: not in the search");
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1;
    check(preset && div_reset && !locked && ratio == 4'd11,
          "reset during calibration: outputs not at reset values");
    read_register(AddrStatus, status);
    check(status == 8'd0, $sformatf("reset during calibration: status %b in reset", status));
    wait_cycles(3);
    @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
    preset_rise_cycle = cycle;
    search_steps = 0;
    wait_cycles(2);
    check(div_reset, "reset during calibration: div_reset low too early");
    wait_cycles(1);
    check(!div_reset, "reset during calibration: div_reset still high");
    expect_calibration(11, "reset during calibration", 1'b0);
  endtask

  task automatic case_ratio_write_in_lock();
    int calibrations_before;

    standard_bands();
    write_register(AddrControl, 8'h04);
    hold_locked(50, "ratio write in lock");
    calibrations_before = calibrations;
    write_register(AddrRatio, 8'd7);
    check(!locked, "ratio write in lock: locked high after the write");
    expect_calibration(7, "ratio write in lock", 1'b0);
    hold_locked(300, "ratio write in lock");
    check(calibrations == calibrations_before + 1,
          $sformatf("ratio write in lock: %0d calibrations", calibrations - calibrations_before));

    // the same N again
    write_register(AddrRatio, 8'd7);
    expect_calibration(7, "same ratio in lock", 1'b0);
    hold_locked(300, "same ratio in lock");
    check(calibrations == calibrations_before + 2,
          $sformatf("same ratio in lock: %0d calibrations", calibrations - calibrations_before));
    check(!dut.lost_q, "ratio write in lock: lost set");
    write_register(AddrControl, 8'h00);
  endtask

  task automatic case_phase_window();
    bit seen;

    standard_bands();
    write_register(AddrRatio, 8'd11);
    expect_calibration(11, "phase window", 1'b0);

    phase_offset_ns = WindowNs - WindowStepNs;
    hold_locked(100, "phase window, late edge just inside");
    phase_offset_ns = -(WindowNs - WindowStepNs);
    hold_locked(100, "phase window, early edge just inside");

    allow_lost = 1'b1;
    phase_offset_ns = WindowNs + WindowStepNs;
    wait_lost(8, seen);
    check(seen, "phase window: late edge just outside not caught");
    phase_offset_ns = LockOffsetNs;
    write_register(AddrStatus, 8'h08);
    allow_lost = 1'b0;

    write_register(AddrRatio, 8'd11);
    expect_calibration(11, "phase window", 1'b0);
    allow_lost = 1'b1;
    phase_offset_ns = -(WindowNs + WindowStepNs);
    wait_lost(8, seen);
    check(seen, "phase window: early edge just outside not caught");
    phase_offset_ns = LockOffsetNs;
    write_register(AddrStatus, 8'h08);
    allow_lost = 1'b0;

    // an edge outside during qualification only restarts it
    write_register(AddrRatio, 8'd11);
    wait_preset_fall(CalibrationCycles + 8, seen);
    wait_cycles(QualifyCycles - 20);
    phase_offset_ns = WindowNs + WindowStepNs;
    wait_cycles(3);
    phase_offset_ns = LockOffsetNs;
    wait_cycles(40);
    check(!locked, "phase window: locked despite an edge outside during qualification");
    wait_locked(LockCycles, seen);
    check(seen, "phase window: no lock after the qualification restarted");
    check(!dut.lost_q, "phase window: lost set during qualification");
  endtask

  task automatic case_slow_div_out();
    bit seen;

    // div_out near 20 MHz in every band at vdd/2
    set_bands(20.0e6 * 7 / 1.05 ** 7, 1.05);
    allow_cal_fail = 1'b1;
    write_register(AddrRatio, 8'd7);
    wait_preset_fall(CalibrationCycles + 8, seen);
    check(seen, "20 MHz div_out: preset still high");
    check(band == 3'd7, $sformatf("20 MHz div_out: band %0d, expected 7", band));
    check(search_steps == 4 && search_counts[3] >= 24 && search_counts[3] <= 27,
          $sformatf("20 MHz div_out: band 7 counted %0d in 64 cycles", search_counts[3]));
    wait_cal_fail(TimeoutCycles + 4, seen);
    check(seen, "20 MHz div_out: cal_fail low");
    check(!locked, "20 MHz div_out: locked");
    allow_cal_fail = 1'b0;
  endtask

  task automatic case_overrides();
    bit seen;
    logic [7:0] value;

    standard_bands();
    write_register(AddrRatio, 8'd9);
    expect_calibration(9, "overrides", 1'b0);
    write_register(AddrPump, 8'd5);
    write_register(AddrControl, 8'h02);
    @(negedge ref_clk);
    check(icp == 3'd5, $sformatf("overrides: icp %0d, written 5", icp));
    write_register(AddrControl, 8'h00);
    @(negedge ref_clk);
    check(icp == table_code(9, nearest_band(9)), "overrides: icp not back to the table");

    allow_band_move = 1'b1;
    allow_lost = 1'b1;
    write_register(AddrBand, 8'd3);
    check(band == 3'(nearest_band(9)), "overrides: band followed a write without band_override");
    write_register(AddrControl, 8'h01);
    @(negedge ref_clk);
    check(band == 3'd3, $sformatf("overrides: band %0d at once, written 3", band));
    write_register(AddrRatio, 8'd9);
    wait_preset_fall(PresetCycles + 4, seen);
    check(seen, "overrides: search ran with band_override");
    check(band == 3'd3, $sformatf("overrides: band %0d, written 3", band));
    read_register(AddrBand, value);
    check(value == 8'd3, $sformatf("overrides: band reads %0d", value));
    write_register(AddrControl, 8'h00);
    write_register(AddrRatio, 8'd9);
    expect_calibration(9, "overrides", 1'b0);
    write_register(AddrStatus, 8'h08);
    allow_band_move = 1'b0;
    allow_lost = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    rst_n = 1'b0;
    $display("%0t: phase window %0.2f ns, edges checked %0.2f ns inside and outside", $time,
             WindowNs, WindowStepNs);
    standard_bands();

    case_every_ratio();
    case_no_band();
    case_band_short();
    case_div_stopped();
    case_saturation();
    case_refused_ratio();
    case_reset_during_calibration();
    case_ratio_write_in_lock();
    case_phase_window();
    case_slow_div_out();
    case_overrides();

    check(count_checks > 100, $sformatf("only %0d window counts compared", count_checks));
    $display("%0t: %0d window counts compared with div_out edges", $time, count_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

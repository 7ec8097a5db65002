`timescale 1ns / 1fs

module tb;

  localparam real ReferenceNs = 20.0;
  localparam real SettledErrorSecond = 200e-12;
  localparam logic [2:0] AddrRatio = 3'd0;
  localparam logic [2:0] AddrControl = 3'd1;
  localparam logic [2:0] AddrBand = 3'd2;
  localparam logic [2:0] AddrPump = 3'd3;
  localparam logic [2:0] AddrStatus = 3'd4;
  localparam int StatusLocked = 0;
  localparam int StatusCalibrated = 1;
  localparam int StatusCalFail = 2;
  localparam int StatusLost = 3;
  localparam int StatusBadRatio = 4;
  // preset cycles and settling cycles of the first search step, with one
  // cycle of margin at each end of the count
  localparam int FirstCountStart = 37;
  localparam int FirstCountCycles = 30;
  localparam int SearchCycles = 32;

  logic       ref_clk;
  logic       rst_n;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
  logic [7:0] reg_rdata;
  logic       locked;
  logic       clk_out;

  topaz_model dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .locked    (locked),
    .clk_out   (clk_out)
  );

  string case_name;
  int    ratio;
  int    failures;
  int    cycles;
  bit    reference_on;
  real   release_s;
  real   lock_rise_s;
  real   last_error_s;
  real   closed_s;
  real   last_vco_s;
  real   clk_out_max_hz;
  int    calibrations;
  int    slips;
  bit    locked_after_slip;
  bit    check_first_count;
  bit    record_pairs;

  // reference, started at once or a set delay after the first div_out edge
  initial begin
    real step_ns;
    ref_clk = 1'b0;
    cycles = 0;
    reference_on = 1'b0;
    if ($value$plusargs("step_ns=%f", step_ns)) begin
      @(posedge dut.div_out);
      #(step_ns);
    end
    reference_on = 1'b1;
    forever begin
      ref_clk = 1'b1;
      cycles++;
      #(ReferenceNs / 2);
      ref_clk = 1'b0;
      #(ReferenceNs / 2);
    end
  end

  // monitors
  initial begin
    lock_rise_s = -1.0;
    last_error_s = 0.0;
    closed_s = -1.0;
    last_vco_s = -1.0;
    clk_out_max_hz = 0.0;
    calibrations = 0;
    slips = 0;
    locked_after_slip = 1'b0;
  end

  always @(posedge locked) begin
    lock_rise_s = $realtime * 1e-9;
    if (slips > 0) locked_after_slip = 1'b1;
  end

  always @(negedge dut.preset) closed_s = $realtime * 1e-9;

  always @(posedge dut.preset) if (rst_n === 1'b1) begin
    calibrations++;
    if (check_first_count) fork first_count(); join_none
  end

  always @(posedge rst_n) if (check_first_count && $realtime > 0) fork first_count(); join_none

  always @(dut.pairs) begin
    if (record_pairs)
      $display("pair %.6e %.6e", dut.pair_ref_s, dut.pair_offset_s);
    if (dut.preset === 1'b0 && (dut.pair_offset_s > SettledErrorSecond || dut.pair_offset_s < -SettledErrorSecond))
      last_error_s = $realtime * 1e-9;
  end

  // a lost edge of the detector after the loop closed is a cycle slip
  always @(posedge dut.detector.overrun) if (dut.preset === 1'b0 && closed_s >= 0) slips++;

  // highest oscillator frequency while calibrating, from whole periods
  real vco_edge_s;
  always @(posedge clk_out) begin
    vco_edge_s = $realtime * 1e-9;
    if (last_vco_s > 0 && dut.preset === 1'b1 && rst_n === 1'b1 && vco_edge_s > last_vco_s)
      if (1.0 / (vco_edge_s - last_vco_s) > clk_out_max_hz) clk_out_max_hz = 1.0 / (vco_edge_s - last_vco_s);
    last_vco_s = vco_edge_s;
  end

  task automatic fail(input string message);
    failures++;
    $display("%0.3f ns: FAIL %s: %s", $realtime, case_name, message);
  endtask

  task automatic note(input string message);
    $display("%0.3f ns: %s", $realtime, message);
  endtask

  // register port, driven on the falling edge
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  function automatic bit status_bit(input logic [7:0] status, input int index);
    return status[index] === 1'b1;
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // watchdog in reference cycles
  task automatic wait_locked(input int limit, output bit seen);
    int start = cycles;
    seen = 1'b0;
    while (cycles - start < limit && !seen) begin
      @(posedge ref_clk);
      #1;
      seen = (locked === 1'b1);
    end
  endtask

  task automatic reset_and_start(input int n, input logic [7:0] control);
    rst_n = 1'b0;
    wait_cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_s = $realtime * 1e-9;
    if (control != 8'd0) write_register(AddrControl, control);
    write_register(AddrRatio, 8'(n));
  endtask

  // The first search count must see the oscillator settled at the preset
  // voltage. The divided phase over that window is compared with the
  // count of a settled oscillator in the same band.
  task automatic first_count;
    real start_s;
    real settled;
    real measured;
    int  vco_edges;
    int  start_cycle;
    logic [2:0] window_band;
    wait_cycles(FirstCountStart);
    window_band = dut.band;
    start_s = $realtime * 1e-9;
    vco_edges = 0;
    start_cycle = cycles;
    fork
      begin : counting
        forever begin
          @(posedge clk_out);
          vco_edges++;
        end
      end
      wait_cycles(FirstCountCycles);
    join_any
    disable fork;
    measured = real'(vco_edges) / ratio * SearchCycles / FirstCountCycles;
    settled = dut.vco.frequency_at(dut.loop_filter.preset_v, window_band) * SearchCycles * ReferenceNs * 1e-9 / ratio;
    note($sformatf("first count: band %0d, %0.2f counts against %0.2f settled", window_band, measured, settled));
    if (dut.band !== window_band) fail("first count: band changed inside the window");
    if (measured - settled > 0.5 || settled - measured > 0.5) fail("first count differs from the settled count");
  endtask

  task automatic finish_case;
    $display("failures = %0d", failures + dut.lock_errors);
    $finish;
  endtask

  // cases
  task automatic run_lock(input int tail_cycles, input bit figures);
    bit seen;
    logic [7:0] status;
    reset_and_start(ratio, 8'd0);
    wait_locked(1200, seen);
    if (!seen) begin
      fail("no lock within 1200 cycles");
      return;
    end
    note($sformatf("locked: band %0d, icp %0d", dut.band, dut.icp));
    fork
      begin : watch
        @(negedge locked);
        fail("locked fell");
      end
      wait_cycles(tail_cycles);
    join_any
    disable fork;
    read_register(AddrStatus, status);
    if (!status_bit(status, StatusCalibrated) || status_bit(status, StatusCalFail) || status_bit(status, StatusLost))
      fail($sformatf("status %b after lock", status));
    if (figures) begin
      $display("band = %0d", dut.band);
      $display("icp = %0d", dut.icp);
      $display("lock_rise_s = %.6e", lock_rise_s - release_s);
      $display("settled_s = %.6e", last_error_s - release_s);
      $display("clk_out_max_hz = %.6e", clk_out_max_hz);
    end
  endtask

  task automatic run_no_band;
    logic [7:0] status;
    int start = cycles;
    bit flagged = 1'b0;
    reset_and_start(ratio, 8'd0);
    while (cycles - start < 1500 && !flagged) begin
      wait_cycles(8);
      read_register(AddrStatus, status);
      flagged = status_bit(status, StatusCalFail);
    end
    if (!flagged) fail("cal_fail not set within 1500 cycles");
    if (lock_rise_s >= 0) fail("locked rose");
  endtask

  task automatic run_short;
    logic [7:0] status;
    reset_and_start(ratio, 8'd0);
    wait_cycles(1500);
    read_register(AddrStatus, status);
    note($sformatf("slips %0d, status %b", slips, status));
    if (slips == 0) fail("no cycle slip, so the band is not short");
    if (locked_after_slip || locked === 1'b1) fail("locked high after a slip");
    if (!status_bit(status, StatusCalFail) && !status_bit(status, StatusLost)) fail("neither cal_fail nor lost set");
  endtask

  task automatic lock_first(input logic [7:0] control, output bit seen);
    reset_and_start(ratio, control);
    wait_locked(1200, seen);
    if (!seen) fail("no first lock within 1200 cycles");
    else wait_cycles(20);
  endtask

  task automatic run_div_stop;
    bit seen;
    int start;
    logic [7:0] status;
    lock_first(8'd0, seen);
    if (!seen) return;
    force dut.div_out = 1'b0;
    start = cycles;
    while (locked === 1'b1 && cycles - start < 64) @(posedge ref_clk);
    #1;
    if (locked !== 1'b0) fail("locked still high two windows after div_out stopped");
    read_register(AddrStatus, status);
    if (!status_bit(status, StatusLost)) fail("lost not set");
    note($sformatf("div_out stopped: locked fell after %0d cycles", cycles - start));
    release dut.div_out;
  endtask

  task automatic run_reset_during_calibration;
    bit seen;
    reset_and_start(ratio, 8'd0);
    wait_cycles(60);
    check_first_count = 1'b1;
    @(negedge ref_clk);
    rst_n = 1'b0;
    wait_cycles(2);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_s = $realtime * 1e-9;
    wait_locked(1200, seen);
    if (!seen) fail("no lock after reset during calibration");
    wait_cycles(FirstCountStart + FirstCountCycles);
  endtask

  task automatic run_ratio_write;
    bit seen;
    int calibrations_before;
    logic [7:0] status;
    lock_first(8'h04, seen);
    if (!seen) return;
    calibrations_before = calibrations;
    ratio = ratio == 11 ? 9 : 11;
    write_register(AddrRatio, 8'(ratio));
    wait_locked(1200, seen);
    if (!seen) fail("no lock after the ratio write");
    wait_cycles(100);
    read_register(AddrStatus, status);
    if (status_bit(status, StatusLost)) fail("lost set by an accepted ratio write");
    if (calibrations - calibrations_before != 1) fail($sformatf("%0d calibrations after the write", calibrations - calibrations_before));
    if (dut.ratio !== 4'(ratio)) fail("ratio not taken");
  endtask

  task automatic run_refused_ratio;
    bit seen;
    int calibrations_before;
    logic [7:0] status;
    logic [2:0] band_before;
    logic [2:0] icp_before;
    lock_first(8'd0, seen);
    if (!seen) return;
    calibrations_before = calibrations;
    band_before = dut.band;
    icp_before = dut.icp;
    write_register(AddrRatio, 8'd12);
    wait_cycles(10);
    write_register(AddrRatio, 8'd6);
    wait_cycles(40);
    read_register(AddrStatus, status);
    if (!status_bit(status, StatusBadRatio)) fail("bad_ratio not set");
    if (dut.ratio !== 4'(ratio) || dut.band !== band_before || dut.icp !== icp_before) fail("state changed");
    if (calibrations != calibrations_before) fail("calibration started");
    if (locked !== 1'b1 || status_bit(status, StatusLost)) fail("lock disturbed");
    write_register(AddrStatus, 8'h10);
    read_register(AddrStatus, status);
    if (status_bit(status, StatusBadRatio)) fail("bad_ratio not cleared by writing 1");
  endtask

  task automatic run_vctrl_vdd;
    bit seen;
    lock_first(8'h04, seen);
    if (!seen) return;
    dut.loop_filter.set_voltage(dut.pump.vdd);
    wait_cycles(4);
    wait_locked(2000, seen);
    if (!seen) fail("no lock after vctrl was forced to vdd");
    else note("relocked after vctrl was forced to vdd");
    wait_cycles(50);
    if (locked !== 1'b1) fail("lock not held after recovery");
  endtask

  task automatic run_reset_during_lock;
    bit seen;
    lock_first(8'd0, seen);
    if (!seen) return;
    check_first_count = 1'b1;
    @(negedge ref_clk);
    rst_n = 1'b0;
    wait_cycles(2);
    @(negedge ref_clk);
    rst_n = 1'b1;
    // ratio resets to 11
    ratio = 11;
    wait_locked(1200, seen);
    if (!seen) fail("no lock after reset during lock");
  endtask

  task automatic run_write_from_top;
    bit seen;
    lock_first(8'd0, seen);
    if (!seen) return;
    check_first_count = 1'b1;
    @(negedge ref_clk);
    dut.loop_filter.set_voltage(dut.pump.vdd - 0.30);
    write_register(AddrRatio, 8'(ratio));
    wait_locked(1200, seen);
    if (!seen) fail("no lock after the ratio write from the window top");
  endtask

  // open loop phase step: outputs of the logic held, as the transistor loop bench starts
  int band_value;
  int icp_value;

  task automatic run_step;
    int record_cycles;
    if (!$value$plusargs("band=%d", band_value)) $fatal(1, "tb: step needs +band");
    if (!$value$plusargs("icp=%d", icp_value)) $fatal(1, "tb: step needs +icp");
    if (!$value$plusargs("record_cycles=%d", record_cycles)) $fatal(1, "tb: step needs +record_cycles");
    rst_n = 1'b0;
    force dut.ratio = 4'(ratio);
    force dut.band = 3'(band_value);
    force dut.icp = 3'(icp_value);
    force dut.preset = 1'b0;
    force dut.div_reset = 1'b1;
    #5;
    force dut.div_reset = 1'b0;
    record_pairs = 1'b1;
    wait (reference_on);
    wait_cycles(record_cycles);
  endtask

  initial begin
    failures = 0;
    rst_n = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    reg_write = 1'b0;
    check_first_count = 1'b0;
    record_pairs = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb: no +case");
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 11;
    $display("case = %s", case_name);
    if (case_name == "lock") run_lock(150, 1'b1);
    else if (case_name == "sweep") run_lock(40, 1'b0);
    else if (case_name == "no_band") run_no_band();
    else if (case_name == "short") run_short();
    else if (case_name == "div_stop") run_div_stop();
    else if (case_name == "reset_calibration") run_reset_during_calibration();
    else if (case_name == "ratio_write") run_ratio_write();
    else if (case_name == "refused_ratio") run_refused_ratio();
    else if (case_name == "vctrl_vdd") run_vctrl_vdd();
    else if (case_name == "reset_lock") run_reset_during_lock();
    else if (case_name == "write_top") run_write_from_top();
    else if (case_name == "step") run_step();
    else $fatal(1, "tb: unknown case %s", case_name);
    finish_case();
  end

  // watchdog of the whole case, in reference cycles
  initial begin
    int limit;
    if (!$value$plusargs("watchdog_cycles=%d", limit)) limit = 5000;
    wait (cycles >= limit);
    $display("watchdog: %0d reference cycles", limit);
    $fatal(1, "tb: watchdog");
  end

endmodule

module topaz_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_out,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic [3:0] ratio,
  output logic [2:0] band,
  output logic [2:0] icp,
  output logic       preset,
  output logic       div_reset,
  output logic       locked
);

  localparam int ResetHoldCycles = 2;
  localparam int PresetCycles    = 32;
  localparam int SettleCycles    = 4;
  localparam int SearchCycles    = 32;
  localparam int CompareCycles   = 64;
  localparam int WindowCycles    = 32;
  localparam int LockWindows     = 6;
  localparam int QualifyCycles   = LockWindows * WindowCycles;
  localparam int TimeoutCycles   = 512;

  localparam logic [3:0] RatioMin   = 4'd7;
  localparam logic [3:0] RatioMax   = 4'd11;
  localparam logic [3:0] RatioReset = 4'd11;

  localparam logic [2:0] AddrRatio   = 3'd0;
  localparam logic [2:0] AddrControl = 3'd1;
  localparam logic [2:0] AddrBand    = 3'd2;
  localparam logic [2:0] AddrPump    = 3'd3;
  localparam logic [2:0] AddrStatus  = 3'd4;

  // Pump code by N and band, one octal digit a band with band 7 on the left.
  // A flat vector rather than an array because Icarus takes no array
  // parameters.
  localparam logic [119:0] PumpTable = {
    24'o22222222,  // N = 11
    24'o22222222,  // N = 10
    24'o22222222,  // N = 9
    24'o22222222,  // N = 8
    24'o22222222   // N = 7
  };

  function automatic logic [2:0] pump_code(logic [3:0] n, logic [2:0] b);
    logic [6:0] row;
    row = 7'(n - RatioMin) * 7'd24;
    return PumpTable[row + 7'(b) * 7'd3 +: 3];
  endfunction

  typedef enum logic [2:0] {
    StPreset,
    StSearch,
    StCompareLow,
    StCompareHigh,
    StTrack,
    StIdle
  } state_e;

  // register port
  logic [3:0] ratio_d, ratio_q;
  logic       band_override_d, band_override_q;
  logic       pump_override_d, pump_override_q;
  logic       relock_on_loss_d, relock_on_loss_q;
  logic [2:0] band_write_d, band_write_q;
  logic [2:0] pump_write_d, pump_write_q;
  logic       lost_d, lost_q;
  logic       bad_ratio_d, bad_ratio_q;
  logic       ratio_accepted;
  logic       clear_lost;
  logic       clear_bad_ratio;

  assign ratio_accepted  = reg_write && reg_addr == AddrRatio &&
                           reg_wdata >= 8'(RatioMin) && reg_wdata <= 8'(RatioMax);
  assign clear_lost      = reg_write && reg_addr == AddrStatus && reg_wdata[3];
  assign clear_bad_ratio = reg_write && reg_addr == AddrStatus && reg_wdata[4];

  always_comb begin
    ratio_d          = ratio_q;
    band_override_d  = band_override_q;
    pump_override_d  = pump_override_q;
    relock_on_loss_d = relock_on_loss_q;
    band_write_d     = band_write_q;
    pump_write_d     = pump_write_q;
    bad_ratio_d      = bad_ratio_q && !clear_bad_ratio;

    if (reg_write) begin
      unique case (reg_addr)
        AddrRatio: begin
          if (ratio_accepted) begin
            ratio_d = reg_wdata[3:0];
          end else begin
            bad_ratio_d = 1'b1;
          end
        end
        AddrControl: begin
          band_override_d  = reg_wdata[0];
          pump_override_d  = reg_wdata[1];
          relock_on_loss_d = reg_wdata[2];
        end
        AddrBand: band_write_d = reg_wdata[2:0];
        AddrPump: pump_write_d = reg_wdata[2:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_q          <= RatioReset;
      band_override_q  <= 1'b0;
      pump_override_q  <= 1'b0;
      relock_on_loss_q <= 1'b0;
      band_write_q     <= '0;
      pump_write_q     <= '0;
      bad_ratio_q      <= 1'b0;
    end else begin
      ratio_q          <= ratio_d;
      band_override_q  <= band_override_d;
      pump_override_q  <= pump_override_d;
      relock_on_loss_q <= relock_on_loss_d;
      band_write_q     <= band_write_d;
      pump_write_q     <= pump_write_d;
      bad_ratio_q      <= bad_ratio_d;
    end
  end

`ifndef SYNTHESIS
  always @(posedge ref_clk or negedge rst_n) begin
    if (rst_n) begin
      assert (ratio_q >= RatioMin && ratio_q <= RatioMax)
        else $error("%0t: ratio %0d outside 7 to 11", $time, ratio_q);
    end
  end
`endif

  // divider reset
  logic [ResetHoldCycles-1:0] reset_hold_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_hold_q <= '1;
    end else begin
      reset_hold_q <= reset_hold_q << 1;
    end
  end

  assign div_reset = reset_hold_q[ResetHoldCycles-1];

  // div_out count across the crossing
  logic [7:0] gray;
  logic [7:0] gray_meta_q;
  logic [7:0] gray_sync_q;
  logic [7:0] sample_binary;
  logic [7:0] sample_q;
  logic [7:0] delta;

  topaz_gray_counter u_gray_counter (
    .div_out (div_out),
    .rst_n   (rst_n),
    .gray    (gray)
  );

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      sample_binary[i] = ^(gray_sync_q >> i);
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta_q <= '0;
      gray_sync_q <= '0;
      sample_q    <= '0;
    end else begin
      gray_meta_q <= gray;
      gray_sync_q <= gray_meta_q;
      sample_q    <= sample_binary;
    end
  end

  // div_out edges in the last reference cycle, exact while below 256
  assign delta = sample_binary - sample_q;

  // window count
  logic       count_start;
  logic [7:0] count_d, count_q;
  logic [8:0] count_sum;

  assign count_sum = {1'b0, count_q} + {1'b0, delta};

  always_comb begin
    if (count_start) begin
      count_d = delta;
    end else if (count_sum[8]) begin
      count_d = 8'd255;
    end else begin
      count_d = count_sum[7:0];
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= '0;
    end else begin
      count_q <= count_d;
    end
  end

  // running difference of div_out and reference cycles
  logic [7:0] difference_q;
  logic [7:0] difference_ref_d, difference_ref_q;
  logic [7:0] drift;
  logic       drift_small;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      difference_q <= '0;
    end else begin
      difference_q <= difference_q + delta - 8'd1;
    end
  end

  assign drift       = difference_q - difference_ref_q;
  assign drift_small = drift == 8'd0 || drift == 8'd1 || drift == 8'd255;

  // phase window
  logic in_window;

  topaz_phase_window u_phase_window (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .div_out (div_out),
    .in_window  (in_window)
  );

  // sequencer and lock detector
  state_e      state_d, state_q;
  logic [9:0]  timer_d, timer_q;
  logic [2:0]  band_search_d, band_search_q;
  logic [1:0]  search_bit_d, search_bit_q;
  logic [7:0]  count_low_d, count_low_q;
  logic [2:0]  band_d, band_q;
  logic [2:0]  icp_d, icp_q;
  logic        preset_d, preset_q;
  logic        locked_d, locked_q;
  logic        locked_seen_d, locked_seen_q;
  logic        calibrated_d, calibrated_q;
  logic        cal_fail_d, cal_fail_q;
  logic [9:0]  timeout_d, timeout_q;
  logic        cal_start;
  logic        relock;
  logic        in_step;
  logic        step_done;
  logic        compare_done;
  logic        qualify_bad;
  logic [7:0]  distance_low;
  logic [7:0]  distance_high;

  assign in_step      = state_q == StSearch || state_q == StCompareLow ||
                        state_q == StCompareHigh;
  assign count_start  = in_step && timer_q == 10'(SettleCycles);
  assign step_done    = state_q == StSearch &&
                        timer_q == 10'(SettleCycles + SearchCycles - 1);
  assign compare_done = (state_q == StCompareLow || state_q == StCompareHigh) &&
                        timer_q == 10'(SettleCycles + CompareCycles - 1);
  assign qualify_bad  = !in_window || !drift_small;

  assign distance_low  = count_low_q >= 8'(CompareCycles) ?
                         count_low_q - 8'(CompareCycles) : 8'(CompareCycles) - count_low_q;
  assign distance_high = count_d >= 8'(CompareCycles) ?
                         count_d - 8'(CompareCycles) : 8'(CompareCycles) - count_d;

  assign relock    = state_q == StTrack && locked_q && qualify_bad && relock_on_loss_q;
  assign cal_start = ratio_accepted || relock;

  always_comb begin
    state_d          = state_q;
    timer_d          = timer_q + 10'd1;
    band_search_d    = band_search_q;
    search_bit_d     = search_bit_q;
    count_low_d      = count_low_q;
    preset_d         = preset_q;
    locked_d         = locked_q;
    locked_seen_d    = locked_seen_q;
    calibrated_d     = calibrated_q;
    cal_fail_d       = cal_fail_q;
    lost_d           = lost_q && !clear_lost;
    difference_ref_d = difference_ref_q;

    unique case (state_q)
      StPreset: begin
        if (timer_q == 10'(PresetCycles - 1)) begin
          timer_d = '0;
          if (band_override_q) begin
            preset_d     = 1'b0;
            calibrated_d = 1'b1;
            state_d      = StTrack;
          end else begin
            band_search_d = 3'b100;
            search_bit_d  = 2'd2;
            state_d       = StSearch;
          end
        end
      end

      // binary search from the MSB, a count above the window is too fast
      StSearch: begin
        if (step_done) begin
          timer_d = '0;
          if (count_d > 8'(SearchCycles)) begin
            band_search_d[search_bit_q] = 1'b0;
          end
          if (search_bit_q != 2'd0) begin
            band_search_d[search_bit_q - 2'd1] = 1'b1;
            search_bit_d = search_bit_q - 2'd1;
          end else begin
            state_d = StCompareLow;
          end
        end
      end

      // b and b + 1, keep the count nearer the window
      StCompareLow: begin
        if (compare_done) begin
          timer_d     = '0;
          count_low_d = count_d;
          if (band_search_q == 3'd7) begin
            preset_d     = 1'b0;
            calibrated_d = 1'b1;
            state_d      = StTrack;
          end else begin
            band_search_d = band_search_q + 3'd1;
            state_d       = StCompareHigh;
          end
        end
      end

      StCompareHigh: begin
        if (compare_done) begin
          timer_d      = '0;
          preset_d     = 1'b0;
          calibrated_d = 1'b1;
          state_d      = StTrack;
          if (distance_low <= distance_high) begin
            band_search_d = band_search_q - 3'd1;
          end
        end
      end

      // qualification, then loss of lock
      StTrack: begin
        if (locked_q) begin
          if (qualify_bad) begin
            locked_d = 1'b0;
            lost_d   = 1'b1;
            state_d  = StIdle;
          end
        end else if (qualify_bad) begin
          timer_d          = '0;
          difference_ref_d = difference_q;
        end else if (timer_q == 10'(QualifyCycles - 1)) begin
          locked_d      = 1'b1;
          locked_seen_d = 1'b1;
        end
      end

      StIdle: begin
        timer_d = timer_q;
      end

      default: state_d = StIdle;
    endcase

    // lock timeout, counted from the fall of preset
    timeout_d = timeout_q;
    if (preset_q) begin
      timeout_d = '0;
    end else if (timeout_q != 10'(TimeoutCycles)) begin
      timeout_d = timeout_q + 10'd1;
    end
    if (state_q == StTrack && !locked_seen_d && timeout_q == 10'(TimeoutCycles - 1)) begin
      cal_fail_d = 1'b1;
      state_d    = StIdle;
    end

    if (cal_start) begin
      state_d       = StPreset;
      timeout_d     = '0;
      timer_d       = '0;
      preset_d      = 1'b1;
      locked_d      = 1'b0;
      locked_seen_d = 1'b0;
      calibrated_d  = 1'b0;
      cal_fail_d    = 1'b0;
    end
  end

  always_comb begin
    band_d = band_override_q ? band_write_q : band_search_d;
    icp_d  = pump_override_q ? pump_write_q : pump_code(ratio_d, band_d);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q          <= StPreset;
      timer_q          <= '0;
      timeout_q        <= '0;
      band_search_q    <= '0;
      search_bit_q     <= 2'd2;
      count_low_q      <= '0;
      band_q           <= '0;
      icp_q            <= pump_code(RatioReset, 3'd0);
      preset_q         <= 1'b1;
      locked_q         <= 1'b0;
      locked_seen_q    <= 1'b0;
      calibrated_q     <= 1'b0;
      cal_fail_q       <= 1'b0;
      lost_q           <= 1'b0;
      difference_ref_q <= '0;
    end else begin
      state_q          <= state_d;
      timer_q          <= timer_d;
      timeout_q        <= timeout_d;
      band_search_q    <= band_search_d;
      search_bit_q     <= search_bit_d;
      count_low_q      <= count_low_d;
      band_q           <= band_d;
      icp_q            <= icp_d;
      preset_q         <= preset_d;
      locked_q         <= locked_d;
      locked_seen_q    <= locked_seen_d;
      calibrated_q     <= calibrated_d;
      cal_fail_q       <= cal_fail_d;
      lost_q           <= lost_d;
      difference_ref_q <= difference_ref_d;
    end
  end

`ifndef SYNTHESIS
  logic searched_q;

  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      searched_q <= 1'b0;
    end else begin
      if (step_done) begin
        searched_q <= 1'b1;
      end

      assert (!locked_q || (!preset_q && state_q == StTrack))
        else $error("%0t: locked while preset is high or outside tracking", $time);
      assert (preset_q || state_q == StTrack || state_q == StIdle)
        else $error("%0t: preset low during calibration", $time);
      assert (!div_reset || preset_q)
        else $error("%0t: divider reset with preset low", $time);
      assert (!(locked_q && cal_fail_q))
        else $error("%0t: locked and cal_fail together", $time);
      assert (lost_q || !lost_d || locked_q)
        else $error("%0t: lost set while not locked", $time);

      cover (searched_q && locked_d && !locked_q);
    end
  end
`endif

  assign reg_rdata = reg_addr == AddrRatio   ? {4'd0, ratio_q} :
                     reg_addr == AddrControl ? {5'd0, relock_on_loss_q, pump_override_q,
                                                band_override_q} :
                     reg_addr == AddrBand    ? {5'd0, band_q} :
                     reg_addr == AddrPump    ? {5'd0, icp_q} :
                     reg_addr == AddrStatus  ? {3'd0, bad_ratio_q, lost_q, cal_fail_q,
                                                calibrated_q, locked_q} :
                     8'd0;

  assign ratio  = ratio_q;
  assign band   = band_q;
  assign icp    = icp_q;
  assign preset = preset_q;
  assign locked = locked_q;

endmodule

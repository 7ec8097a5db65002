`timescale 1ns / 1fs

module topaz_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       clk_out
);

  // locked is registered behind the phase window's two-flop synchroniser, so
  // it can fall two reference edges after the pair that shows the error; the
  // check is made after the third
  localparam real LockErrorSecond = 1e-9;
  localparam int LockReactionCycles = 3;

  wire        div_out;
  wire  [3:0] ratio;
  wire  [2:0] band;
  wire  [2:0] icp;
  wire        preset;
  wire        div_reset;
  logic       up;
  logic       dn;
  real        vctrl;
  real        vctrl_mean;
  real        i_pump_a;
  real        i_up_a;
  real        i_dn_a;
  real        frequency_hz;
  real        pair_ref_s;
  real        pair_offset_s;
  int         pairs;
  int         lock_errors;

  topaz_ctrl ctrl (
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

  detector_model detector (
    .ref_clk       (ref_clk),
    .div           (div_out),
    .icp           (icp),
    .i_up_a        (i_up_a),
    .i_dn_a        (i_dn_a),
    .up            (up),
    .dn            (dn),
    .pair_ref_s    (pair_ref_s),
    .pair_offset_s (pair_offset_s),
    .pairs         (pairs)
  );

  pump_model pump (
    .up      (up),
    .dn      (dn),
    .vctrl   (vctrl),
    .icp     (icp),
    .preset  (preset),
    .i_out_a (i_pump_a),
    .i_up_a  (i_up_a),
    .i_dn_a  (i_dn_a)
  );

  filter_model loop_filter (
    .i_a        (i_pump_a),
    .preset     (preset),
    .vctrl      (vctrl),
    .vctrl_mean (vctrl_mean)
  );

  vco_model vco (
    .vctrl        (vctrl_mean),
    .band         (band),
    .preset       (preset),
    .out_div      (clk_out),
    .frequency_hz (frequency_hz)
  );

  divider_model divider (
    .clk   (clk_out),
    .ratio (ratio),
    .reset (div_reset),
    .out   (div_out)
  );

  initial lock_errors = 0;

  task automatic check_lock(input real offset_s);
    repeat (LockReactionCycles) @(posedge ref_clk);
    #1;
    assert (!locked) else begin
      lock_errors++;
      $display("%0.3f ns: assertion failed: locked high %0d reference cycles after a phase error of %0.1f ps",
               $realtime, LockReactionCycles, offset_s * 1e12);
    end
  endtask

  always @(pairs) begin
    if (locked === 1'b1 && (pair_offset_s > LockErrorSecond || pair_offset_s < -LockErrorSecond)) begin
      fork
        check_lock(pair_offset_s);
      join_none
    end
  end

endmodule

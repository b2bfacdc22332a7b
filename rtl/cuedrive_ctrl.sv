// Gain select, hold timer and code check for the cuedrive driver.
`timescale 1ns / 1ps

module cuedrive_ctrl #(
    parameter int HOLD_CYCLES = 512  // 10.24 us at 50 MHz, at least 500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gain_i,
    output logic [3:0] sel_o,
    output logic       hold_o,
    output logic       err_o,
    output logic       ready_o
);

  localparam int COUNT_BITS = $clog2(HOLD_CYCLES);
  localparam logic [COUNT_BITS-1:0] HOLD_LAST = COUNT_BITS'(HOLD_CYCLES - 1);
  localparam logic [3:0] GAIN_ONE = 4'b0001;

  // RESET RELEASE
  // Reset asserts at once and releases on a clock edge, so no flop sees it leave near an edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // GAIN SYNCHRONISER
  // The synchroniser resets to gain 1, so a code held through reset is not taken as a change.
  logic [3:0] gain_meta;
  logic [3:0] gain_sync;
  logic [3:0] gain_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_meta <= GAIN_ONE;
      gain_sync <= GAIN_ONE;
      gain_last <= GAIN_ONE;
    end else begin
      gain_meta <= gain_i;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
    end

  // Pins that change a clock apart show a code for one cycle only, which the stability check drops.
  logic stable;
  logic one_hot;

  assign stable  = gain_sync == gain_last;
  assign one_hot = gain_sync != 4'b0000 && (gain_sync & (gain_sync - 4'd1)) == 4'b0000;

  // GAIN SELECT
  // A change turns the new switch on beside the old one for a cycle, so inn is never left open.
  logic [3:0] gain_now;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_now <= GAIN_ONE;
      sel_o    <= GAIN_ONE;
      err_o    <= 1'b0;
    end else if (sel_o != gain_now) begin
      sel_o <= gain_now;
    end else if (stable) begin
      err_o <= !one_hot;
      if (one_hot && gain_sync != gain_now) begin
        sel_o    <= gain_now | gain_sync;
        gain_now <= gain_sync;
      end
    end

  // HOLD TIMER
  logic [COUNT_BITS-1:0] hold_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hold_count <= '0;
      hold_o     <= 1'b1;
      ready_o    <= 1'b0;
    end else if (hold_o) begin
      hold_count <= hold_count + 1'b1;
      if (hold_count == HOLD_LAST) begin
        hold_o  <= 1'b0;
        ready_o <= 1'b1;
      end
    end

endmodule

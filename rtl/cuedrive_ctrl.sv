// Gain select, hold timer, Cb refresh phases and code check for the cuedrive driver.
`timescale 1ns / 1ps

module cuedrive_ctrl #(
    parameter int HOLD_CYCLES = 512,  // 10.24 us at 50 MHz, at least 500
    parameter int REFRESH_DIV = 32    // refresh period after hold in clocks, at least 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gain_i,
    output logic [3:0] sel_o,
    output logic       phi_share_o,  // share, Cs across Cb
    output logic       phi_pre_o,    // precharge, Cs from rt to vbo
    output logic       err_o,
    output logic       ready_o
);

  localparam int COUNT_BITS = $clog2(HOLD_CYCLES);
  localparam logic [COUNT_BITS-1:0] HOLD_LAST = COUNT_BITS'(HOLD_CYCLES - 1);
  localparam logic [3:0] GAIN_ONE = 4'b0001;

  if (REFRESH_DIV < 6) begin : g_refresh_div_check
    $error("cuedrive_ctrl: REFRESH_DIV must be at least 6");
  end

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
  logic                  hold;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hold_count <= '0;
      hold       <= 1'b1;
      ready_o    <= 1'b0;
    end else if (hold) begin
      hold_count <= hold_count + 1'b1;
      if (hold_count == HOLD_LAST) begin
        hold    <= 1'b0;
        ready_o <= 1'b1;
      end
    end

  // REFRESH PHASES
  // Six clocks is the shortest period, with two precharge clocks, a gap, two share clocks and a
  // gap. Hold runs the refresh at that period. Precharge and share last two clocks each because
  // the minimum switches settle Cs in a few tens of ns. With one precharge clock Cs kept a third of
  // its last share, and the refresh took twice as long to recover.
  localparam int PHASE_BITS = $clog2(REFRESH_DIV);
  localparam logic [PHASE_BITS-1:0] PHASE_PRE = '0;
  localparam logic [PHASE_BITS-1:0] PHASE_PRE_LAST = PHASE_BITS'(1);
  localparam logic [PHASE_BITS-1:0] PHASE_SHARE = PHASE_BITS'(3);
  localparam logic [PHASE_BITS-1:0] PHASE_SHARE_LAST = PHASE_BITS'(4);
  localparam logic [PHASE_BITS-1:0] FAST_LAST = PHASE_BITS'(5);
  localparam logic [PHASE_BITS-1:0] SLOW_LAST = PHASE_BITS'(REFRESH_DIV - 1);

  logic [PHASE_BITS-1:0] phase_count;
  logic [PHASE_BITS-1:0] phase_next;
  logic                  fast;

  assign phase_next = phase_count == (fast ? FAST_LAST : SLOW_LAST) ? '0 : phase_count + 1'b1;

  // The period length is taken from hold only as a period starts, so the end of hold never cuts a
  // phase short or stretches one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase_count <= FAST_LAST;  // the first clock starts a period
      fast        <= 1'b1;
      phi_pre_o   <= 1'b0;
      phi_share_o <= 1'b0;
    end else begin
      phase_count <= phase_next;
      phi_pre_o   <= phase_next == PHASE_PRE || phase_next == PHASE_PRE_LAST;
      phi_share_o <= phase_next == PHASE_SHARE || phase_next == PHASE_SHARE_LAST;
      if (phase_next == PHASE_PRE) fast <= hold;
    end

endmodule

// Self-checking testbench of the cuedrive control logic and the driver pins it drives.
`timescale 1ns / 1ps

// The schematic shifter with a gate as load took 0.42 to 3.85 ns at the five corners, with outb up
// to 2.6 ns from out. The bounds below are half the fastest and twice the slowest delay, and the
// refresh gates settle behind 300 kOhm of rhigh with a time constant near 1 ns.
module cuedrive_ctrl_bench #(
    parameter int  PERIOD_PS = 20000,  // 50 MHz
    parameter int  SHORT_DIV = 8,      // REFRESH_DIV of the second instance
    parameter real SHIFT_FAST_NS = 0.2,
    parameter real SHIFT_SLOW_NS = 8.0,
    parameter real OUTB_NS = 3.0,
    parameter real GATE_SLOW_NS = 5.0,
    parameter int  MAX_CYCLES = 20000
);

  localparam int HOLD_CYCLES = 512;
  localparam int REFRESH_DIV = 32;  // default of cuedrive_ctrl
  localparam real PERIOD_NS = PERIOD_PS / 1000.0;
  localparam real RECOVERY_NS = 35000.0;
  localparam real RECOVERED_ERROR = 0.1;  // supply current within 10 %

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] gain_i = 4'b0001;
  logic [3:0] sel_o;
  logic       phi_share_o;
  logic       phi_pre_o;
  logic       err_o;
  logic       ready_o;
  logic       short_share;
  logic       short_pre;

  int failures = 0;
  int hold_cycles = 0;
  int start;
  logic [3:0] illegal[4] = '{4'b0000, 4'b0011, 4'b1111, 4'b1010};
  int sel_changes = 0;
  int err_cycles = 0;
  int wait_cycles = 0;
  int clock_count = 0;

  // DEVICES UNDER TEST
  cuedrive_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .gain_i(gain_i),
      .sel_o(sel_o),
      .phi_share_o(phi_share_o),
      .phi_pre_o(phi_pre_o),
      .err_o(err_o),
      .ready_o(ready_o)
  );

  cuedrive_ctrl #(
      .HOLD_CYCLES(HOLD_CYCLES),
      .REFRESH_DIV(SHORT_DIV)
  ) short_dut (
      .clk(clk),
      .rst_n(rst_n),
      .gain_i(gain_i),
      .sel_o(),
      .phi_share_o(short_share),
      .phi_pre_o(short_pre),
      .err_o(),
      .ready_o()
  );

  // MONITORS
  cuedrive_pins #(
      .SHIFT_FAST_NS(SHIFT_FAST_NS),
      .SHIFT_SLOW_NS(SHIFT_SLOW_NS),
      .OUTB_NS(OUTB_NS),
      .GATE_SLOW_NS(GATE_SLOW_NS)
  ) pins (
      .rst_n(rst_n),
      .sel(sel_o),
      .phi_share(phi_share_o),
      .phi_pre(phi_pre_o),
      .ready(ready_o)
  );

  cuedrive_ctrl_phase_check #(.REFRESH_DIV(REFRESH_DIV)) phases (
      .clk(clk),
      .rst_n(rst_n),
      .hold(dut.hold),
      .phi_share(phi_share_o),
      .phi_pre(phi_pre_o)
  );

  cuedrive_ctrl_phase_check #(.REFRESH_DIV(SHORT_DIV)) short_phases (
      .clk(clk),
      .rst_n(rst_n),
      .hold(short_dut.hold),
      .phi_share(short_share),
      .phi_pre(short_pre)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // A bench that hangs must not pass, so the clock count is bounded.
  always @(posedge clk) begin
    clock_count++;
    if (clock_count > MAX_CYCLES) begin
      $display("bench stopped after %0d clocks", MAX_CYCLES);
      $fatal(2, "cuedrive_ctrl_bench did not finish");
    end
  end

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns: %s (sel %b hold %b err %b ready %b)", $time, what, sel_o, dut.hold,
               err_o, ready_o);
    end
  endtask

  // MAKE-BEFORE-BREAK MONITOR
  // Every change of sel_o must keep one switch on and either add or drop switches, never both.
  logic [3:0] sel_before = 4'b0001;

  always @(posedge clk) begin
    #1;
    if (rst_n && sel_o !== sel_before) begin
      sel_changes++;
      check(sel_o != 4'b0000, "sel_o all off");
      check((sel_o & sel_before) != 4'b0000, "sel_o change without overlap");
      check((sel_o & sel_before) == sel_o || (sel_o & sel_before) == sel_before,
            "sel_o adds and drops in one cycle");
    end
    if (rst_n && err_o) err_cycles++;
    sel_before = sel_o;
  end

  // STIMULUS HELPERS
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic expect_gain(input logic [3:0] gain, input string what);
    check(sel_o === gain, what);
  endtask

  task automatic change_gain(input logic [3:0] gain);
    int first;
    @(negedge clk);
    first = sel_changes;
    gain_i = gain;
    cycles(8);
    expect_gain(gain, "gain applied");
    check(sel_changes - first == 2, "one make-before-break change");
  endtask

  initial begin
    $timeformat(-9, 3, "", 0);  // %t in ns
    $display("clock %0.3f MHz, shifters %0.2f to %0.2f ns, outb %0.2f ns, refresh gates %0.2f ns",
             1000.0 / PERIOD_NS, SHIFT_FAST_NS, SHIFT_SLOW_NS, OUTB_NS, GATE_SLOW_NS);

    // RESET
    rst_n = 1'b0;
    #(PERIOD_NS / 4.0);
    check(sel_o === 4'b0001 && dut.hold === 1'b1 && err_o === 1'b0 && ready_o === 1'b0,
          "reset values before the first clock");
    check({phi_share_o, phi_pre_o, short_share, short_pre} === 4'b0,
          "phases low before the first clock");
    cycles(4);
    pins.armed = 1'b1;

    // HOLD AFTER RELEASE
    begin
      @(negedge clk) rst_n = 1'b1;
      while (dut.hold === 1'b1 && hold_cycles < 2 * HOLD_CYCLES) begin
        @(negedge clk);
        hold_cycles++;
        if (dut.hold === 1'b1) check(ready_o === 1'b0, "ready while hold");
      end
      check(hold_cycles >= 500, "hold shorter than 10 us at 50 MHz");
      check(hold_cycles < 2 * HOLD_CYCLES, "hold never ends");
      check(ready_o === 1'b1 && dut.hold === 1'b0, "ready after hold");
      $display("hold cycles = %0d, %0d shares, Cb error %0.2e at ready", hold_cycles,
               pins.shares, pins.cb_error);
    end
    check((^{sel_o, phi_share_o, phi_pre_o, err_o, ready_o}) !== 1'bx,
          "outputs unknown after reset");
    expect_gain(4'b0001, "gain 1 after reset");

    // LEGAL CHANGES
    change_gain(4'b0010);
    change_gain(4'b0100);
    change_gain(4'b1000);
    change_gain(4'b0001);
    change_gain(4'b1000);
    check(err_cycles == 0, "err_o on a legal change");

    // SKEW ON A LEGAL CHANGE
    // Two pins change a clock apart, once through 0011 and once through 0000.
    begin
      change_gain(4'b0001);
      start = sel_changes;
      @(negedge clk) gain_i = 4'b0011;
      @(negedge clk) gain_i = 4'b0010;
      cycles(8);
      expect_gain(4'b0010, "skewed change 0001 to 0010");
      check(sel_changes - start == 2, "skewed change through 0011 gives one change");

      start = sel_changes;
      @(negedge clk) gain_i = 4'b0000;
      @(negedge clk) gain_i = 4'b0100;
      cycles(8);
      expect_gain(4'b0100, "skewed change 0010 to 0100");
      check(sel_changes - start == 2, "skewed change through 0000 gives one change");

      // Skew inside a cycle, with the second pin 2 ns after the first and the sample between them.
      start = sel_changes;
      @(posedge clk);
      #(PERIOD_NS - 1.0) gain_i = 4'b1100;
      #2 gain_i = 4'b1000;
      cycles(8);
      expect_gain(4'b1000, "change with 2 ns skew");
      check(sel_changes - start == 2, "change with 2 ns skew gives one change");
      check(err_cycles == 0, "err_o on a skewed change");
    end

    // ILLEGAL CODES
    begin
      foreach (illegal[index]) begin
        start = sel_changes;
        @(negedge clk) gain_i = illegal[index];
        cycles(6);
        check(err_o === 1'b1, "err_o low on an illegal code");
        expect_gain(4'b1000, "illegal code changed the gain");
        check(sel_changes == start, "sel_o moved on an illegal code");
      end
      @(negedge clk) gain_i = 4'b1000;
      cycles(6);
      check(err_o === 1'b0, "err_o stays after a legal code");
      expect_gain(4'b1000, "gain kept after an illegal code");

      @(negedge clk) gain_i = 4'b0000;
      cycles(6);
      change_gain(4'b0010);
      check(err_o === 1'b0, "err_o stays after a change from an illegal code");
    end

    // ASYNCHRONOUS RESET
    // Reset arrives between clock edges while the share phase is high, in the middle of a period.
    while (phi_share_o !== 1'b1 && wait_cycles < 2 * REFRESH_DIV) begin
      @(posedge clk) #1;
      wait_cycles++;
    end
    check(phi_share_o === 1'b1, "no share phase before the second reset");
    #4 rst_n = 1'b0;
    #1;
    check(sel_o === 4'b0001 && dut.hold === 1'b1 && err_o === 1'b0 && ready_o === 1'b0,
          "reset values between clock edges");
    check({phi_share_o, phi_pre_o, short_share, short_pre} === 4'b0,
          "phases low between clock edges in reset");
    cycles(3);
    @(negedge clk) rst_n = 1'b1;
    cycles(HOLD_CYCLES + 4);
    check(ready_o === 1'b1 && dut.hold === 1'b0, "ready after a second reset");
    expect_gain(4'b0010, "gain held at the pins after a second reset");

    // REFRESH AFTER HOLD
    // Two holds give about HOLD_CYCLES / 6 fast periods each.
    cycles(12 * (SHORT_DIV > REFRESH_DIV ? SHORT_DIV : REFRESH_DIV));
    check(phases.fast_periods >= 2 * (HOLD_CYCLES / 6 - 1), "too few fast periods");
    check(phases.slow_periods >= 10, "too few periods after hold");
    check(short_phases.fast_periods >= 2 * (HOLD_CYCLES / 6 - 1), "too few fast periods, short");
    check(short_phases.slow_periods >= 10, "too few periods after hold, short");
    $display("periods = %0d fast %0d slow (REFRESH_DIV %0d), %0d fast %0d slow (REFRESH_DIV %0d)",
             phases.fast_periods, phases.slow_periods, REFRESH_DIV, short_phases.fast_periods,
             short_phases.slow_periods, SHORT_DIV);

    // RECOVERY AFTER A DISTURBANCE
    // A supply step or an overload leaves Cb off by up to its whole initial error, and the refresh
    // after hold must bring it within the supply-current row in 35 us at this clock.
    pins.disturb();
    #(RECOVERY_NS);
    check(pins.cb_error <= RECOVERED_ERROR,
          $sformatf("Cb still %0.3f of its error away 35 us after a disturbance", pins.cb_error));
    $display("Cb error %0.2e 35 us after a disturbance", pins.cb_error);
    check(ready_o === 1'b1, "ready lost without a reset");

    pins.finish_checks();
    failures += phases.failures + short_phases.failures + pins.failures;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Phase schedule monitor for one instance of the cuedrive control logic.
module cuedrive_ctrl_phase_check #(
    parameter int REFRESH_DIV = 32
) (
    input logic clk,
    input logic rst_n,
    input logic hold,
    input logic phi_share,
    input logic phi_pre
);

  localparam int FAST_PERIOD = 6;

  int failures = 0;
  int fast_periods = 0;
  int slow_periods = 0;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns: %s (REFRESH_DIV %0d, share %b pre %b hold %b)", $time, what,
               REFRESH_DIV, phi_share, phi_pre, hold);
    end
  endtask

  // RESET
  always @(negedge rst_n) begin
    #1;
    check({phi_share, phi_pre} === 2'b00, "phase high just after reset asserts");
  end

  // SCHEDULE
  // A period runs from one rise of phi_pre to the next. Its length follows hold just before the
  // clock edge that starts it, so the period in which hold ends may still be a fast one.
  logic share_before = 1'b0;
  logic pre_before = 1'b0;
  logic hold_before = 1'b1;
  logic fast = 1'b1;
  int   share_width = 0;
  int   pre_width = 0;
  int   shares = 0;  // share phases in the running period
  int   clocks = 0;
  int   period = 0;  // expected length of the running period, 0 before the first one

  always @(posedge clk) begin
    #1;
    if (!rst_n) begin
      check({phi_share, phi_pre} === 2'b00, "phase high in reset");
      share_width = 0;
      pre_width   = 0;
      period      = 0;
    end else begin
      check((^{phi_share, phi_pre}) !== 1'bx, "phase unknown");

      // Overlap and gaps
      check(!(phi_pre && phi_share), "precharge overlaps the share phase");
      check(!(phi_pre && share_before), "no clock from share to precharge");
      check(!(phi_share && pre_before), "no clock from precharge to share");

      // Widths
      if (phi_pre) pre_width++;
      if (phi_pre && pre_width == 3) check(1'b0, "precharge longer than two clocks");
      if (pre_before && !phi_pre) begin
        check(pre_width >= 2, "precharge shorter than two clocks");
        pre_width = 0;
      end
      if (phi_share && !share_before) shares++;
      if (phi_share) share_width++;
      if (phi_share && share_width == 3) check(1'b0, "share phase longer than two clocks");
      if (share_before && !phi_share) begin
        check(share_width >= 2, "share phase shorter than two clocks");
        share_width = 0;
      end

      // Period
      clocks++;
      if (phi_pre && !pre_before) begin
        if (period != 0) begin
          check(clocks == period, $sformatf("period of %0d clocks, not %0d", clocks, period));
          check(shares == 1, $sformatf("%0d share phases in a period, not one", shares));
          if (fast) fast_periods++;
          else slow_periods++;
        end
        fast   = hold_before;
        period = fast ? FAST_PERIOD : REFRESH_DIV;
        clocks = 0;
        shares = 0;
      end else if (period != 0 && clocks >= period) begin
        check(1'b0, $sformatf("no precharge %0d clocks after the last", period));
        period = 0;
      end
    end

    share_before = phi_share;
    pre_before   = phi_pre;
    hold_before  = hold;
  end

endmodule

// Self-checking Icarus test of the cuedrive control logic.
`timescale 1ns / 1ps

module cuedrive_ctrl_check;

  localparam int HOLD_CYCLES = 512;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] gain_i = 4'b0001;
  logic [3:0] sel_o;
  logic       hold_o;
  logic       err_o;
  logic       ready_o;

  int failures = 0;
  int hold_cycles = 0;
  int start;
  logic [3:0] illegal[4] = '{4'b0000, 4'b0011, 4'b1111, 4'b1010};
  int sel_changes = 0;
  int err_cycles = 0;

  cuedrive_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .gain_i(gain_i),
      .sel_o(sel_o),
      .hold_o(hold_o),
      .err_o(err_o),
      .ready_o(ready_o)
  );

  always #10 clk = !clk;  // 50 MHz

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns: %s (sel %b hold %b err %b ready %b)", $time, what, sel_o, hold_o,
               err_o, ready_o);
    end
  endtask

  // BREAK-BEFORE-MAKE MONITOR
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
    // RESET
    rst_n = 1'b0;
    #5;
    check(sel_o === 4'b0001 && hold_o === 1'b1 && err_o === 1'b0 && ready_o === 1'b0,
          "reset values before the first clock");
    cycles(4);

    // HOLD AFTER RELEASE
    begin
      @(negedge clk) rst_n = 1'b1;
      while (hold_o === 1'b1 && hold_cycles < 2 * HOLD_CYCLES) begin
        @(negedge clk);
        hold_cycles++;
        if (hold_o === 1'b1) check(ready_o === 1'b0, "ready while hold");
      end
      check(hold_cycles >= 500, "hold shorter than 10 us at 50 MHz");
      check(hold_cycles < 2 * HOLD_CYCLES, "hold never ends");
      check(ready_o === 1'b1 && hold_o === 1'b0, "ready after hold");
      $display("hold cycles = %0d", hold_cycles);
    end
    check((^{sel_o, hold_o, err_o, ready_o}) !== 1'bx, "outputs unknown after reset");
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
      #19 gain_i = 4'b1100;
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
    @(posedge clk);
    #5 rst_n = 1'b0;
    #1;
    check(sel_o === 4'b0001 && hold_o === 1'b1 && err_o === 1'b0 && ready_o === 1'b0,
          "reset values between clock edges");
    cycles(3);
    @(negedge clk) rst_n = 1'b1;
    cycles(HOLD_CYCLES + 4);
    check(ready_o === 1'b1 && hold_o === 1'b0, "ready after a second reset");
    expect_gain(4'b0010, "gain held at the pins after a second reset");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "cuedrive_ctrl check failed");
    $finish;
  end

endmodule

// Reset test of the cuedrive control logic from unknown inputs.
`timescale 1ns / 1ps

module cuedrive_ctrl_reset #(
    parameter int PERIOD_PS = 20000,
    parameter int HOLD_CYCLES = 512,
    parameter int REFRESH_DIV = 32,
    parameter int REFRESH_PERIODS = 8  // periods checked after hold
);

  localparam real PERIOD_NS = PERIOD_PS / 1000.0;
  localparam int OUTPUTS = 8;

  logic       clk;
  logic       rst_n;
  logic [3:0] gain_i;
  logic [3:0] sel_o;
  logic       phi_share_o;
  logic       phi_pre_o;
  logic       err_o;
  logic       ready_o;

  cuedrive_ctrl #(
      .HOLD_CYCLES(HOLD_CYCLES),
      .REFRESH_DIV(REFRESH_DIV)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .gain_i(gain_i),
      .sel_o(sel_o),
      .phi_share_o(phi_share_o),
      .phi_pre_o(phi_pre_o),
      .err_o(err_o),
      .ready_o(ready_o)
  );

  // OUTPUT SAMPLING
  // Each output bit counts once, however often it was unknown.
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  string              names[OUTPUTS] = '{
      "ready_o", "err_o", "phi_pre_o", "phi_share_o", "sel_o[0]", "sel_o[1]", "sel_o[2]", "sel_o[3]"
  };
  int                 samples = 0;
  bit                 ready_seen = 1'b0;

  assign outputs = {sel_o, phi_share_o, phi_pre_o, err_o, ready_o};

  task automatic sample();
    samples++;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index]) $display("unknown at %0t ns: %s = %b", $time, names[index],
                                      outputs[index]);
        unknown[index] = 1'b1;
      end
  endtask

  // A whole clock period, with the outputs sampled 1 ns after each edge.
  task automatic tick();
    clk = 1'b1;
    #1 sample();
    #(PERIOD_NS / 2.0 - 1.0) clk = 1'b0;
    #1 sample();
    #(PERIOD_NS / 2.0 - 1.0);
  endtask

  initial begin
    $timeformat(-9, 3, "", 0);

    // RESET WITH UNKNOWN INPUTS
    // rst_n starts unknown too and falls to low, the only input known while reset is asserted.
    clk    = 1'bx;
    gain_i = 4'bxxxx;
    rst_n  = 1'bx;
    #(PERIOD_NS);
    rst_n = 1'b0;
    repeat (4) begin
      #(PERIOD_NS / 2.0);
      sample();
    end

    // INPUTS KNOWN, RESET HELD
    clk = 1'b0;
    #(PERIOD_NS / 4.0) gain_i = 4'b0001;
    #(PERIOD_NS / 4.0);
    repeat (4) tick();

    // RELEASE
    // Every clock edge after release is sampled, through hold and several refresh periods.
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
    #(PERIOD_NS / 4.0);
    repeat (HOLD_CYCLES + 8 + REFRESH_PERIODS * REFRESH_DIV) begin
      tick();
      ready_seen |= ready_o === 1'b1;
    end

    if (!ready_seen) begin
      $display("ready never rose, so the test did not reach the refresh after hold");
      $fatal(2, "cuedrive_ctrl_reset did not finish");
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

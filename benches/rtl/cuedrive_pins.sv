// Behavioural model of the driver pins that the cuedrive control logic drives.
`timescale 1ns / 1ps

module cuedrive_shifter_model #(
    parameter real RISE_NS = 1.0,  // in rising to out rising
    parameter real FALL_NS = 1.0,
    parameter real OUTB_NS = 1.0   // outb lags out both ways
) (
    input  logic in,
    output logic out,
    output logic outb
);

  assign #(RISE_NS, FALL_NS) out = in;
  assign #(FALL_NS + OUTB_NS, RISE_NS + OUTB_NS) outb = !in;

endmodule

module cuedrive_pins #(
    parameter real SHIFT_FAST_NS = 0.2,
    parameter real SHIFT_SLOW_NS = 8.0,
    parameter real OUTB_NS = 3.0,
    parameter real GATE_SLOW_NS = 5.0,  // refresh gate edge behind 300 kOhm of rhigh
    parameter real SETTLE_NS = 20.0,    // shortest window that settles Cs
    parameter real SHARE_STEP = 1.0 / 7.0
) (
    input logic       rst_n,
    input logic [3:0] sel,
    input logic       phi_share,
    input logic       phi_pre,
    input logic       ready
);

  // GAIN SWITCHES
  // A gain shifter turns on late and off early, which is the skew that would open inn.
  logic [3:0] en;
  logic [3:0] enb;
  logic [3:0] gain_on;

  for (genvar index = 0; index < 4; index++) begin : g_gain
    cuedrive_shifter_model #(
        .RISE_NS(SHIFT_SLOW_NS),
        .FALL_NS(SHIFT_FAST_NS),
        .OUTB_NS(OUTB_NS)
    ) shifter (
        .in  (sel[index]),
        .out (en[index]),
        .outb(enb[index])
    );

    // A gate counts as closed only with both devices on.
    assign gain_on[index] = en[index] === 1'b1 && enb[index] === 1'b0;
  end

  // REFRESH SWITCHES
  // A phase shifter turns on early and off late, which is the skew that would overlap the pairs.
  // Each pair's NMOS gate follows the shifter, its PMOS gate a local inverter, both through rhigh.
  logic share_level;
  logic pre_level;
  logic share_n_gate;
  logic share_p_gate;
  logic pre_n_gate;
  logic pre_p_gate;
  logic share_on;
  logic pre_on;

  cuedrive_shifter_model #(
      .RISE_NS(SHIFT_FAST_NS),
      .FALL_NS(SHIFT_SLOW_NS),
      .OUTB_NS(OUTB_NS)
  ) share_shifter (
      .in  (phi_share),
      .out (share_level),
      .outb()
  );

  cuedrive_shifter_model #(
      .RISE_NS(SHIFT_FAST_NS),
      .FALL_NS(SHIFT_SLOW_NS),
      .OUTB_NS(OUTB_NS)
  ) pre_shifter (
      .in  (phi_pre),
      .out (pre_level),
      .outb()
  );

  assign #(0.0, GATE_SLOW_NS) share_n_gate = share_level;
  assign #(GATE_SLOW_NS, 0.0) share_p_gate = !share_level;
  assign #(0.0, GATE_SLOW_NS) pre_n_gate = pre_level;
  assign #(GATE_SLOW_NS, 0.0) pre_p_gate = !pre_level;

  // An unknown gate counts as on.
  assign share_on = share_n_gate !== 1'b0 || share_p_gate !== 1'b1;
  assign pre_on   = pre_n_gate !== 1'b0 || pre_p_gate !== 1'b1;

  // CHECKS
  int  failures = 0;
  bit  armed = 1'b0;  // set by the testbench once reset has been seen
  real cb_error = 1.0;  // Cb's distance from its target, 1 after reset
  int  shares = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: pins: %s (sel %b en %b enb %b share %b pre %b ready %b)", $time,
             what, sel, en, enb, share_on, pre_on, ready);
  endtask

  // Zero-width states between two updates of one time step are no fault, so each check times the
  // interval and fails on any open or overlap that lasts. Reset forces gain 1 at once, without the
  // overlap, so an opening in reset is allowed while ready is low. One that outlasts reset counts
  // from the release.
  realtime open_since;
  bit      open = 1'b0;
  bit      open_in_reset;

  always @(gain_on or armed) begin
    if (armed && gain_on == 4'b0000 && !open) begin
      open = 1'b1;
      open_since = $realtime;
      open_in_reset = rst_n !== 1'b1;
    end else if (open && gain_on != 4'b0000) begin
      open = 1'b0;
      if ($realtime > open_since && !open_in_reset)
        fail($sformatf("inn open for %0.3f ns", $realtime - open_since));
    end
  end

  always @(posedge rst_n)
    if (open) begin
      open_since = $realtime;
      open_in_reset = 1'b0;
    end

  realtime overlap_since;
  bit      overlap = 1'b0;

  always @(share_on or pre_on or armed) begin
    if (armed && share_on && pre_on && !overlap) begin
      overlap = 1'b1;
      overlap_since = $realtime;
    end else if (overlap && !(share_on && pre_on)) begin
      overlap = 1'b0;
      if ($realtime > overlap_since)
        fail($sformatf("precharge and share pairs on together for %0.3f ns",
                       $realtime - overlap_since));
    end
  end

  task automatic finish_checks();
    if (open) fail("inn open at the end");
    if (overlap) fail("precharge and share pairs on together at the end");
  endtask

  // CB REFRESH
  // A share moves Cb by SHARE_STEP of its error once both windows were long enough to settle Cs.
  // Shorter windows count as no step at all.
  realtime pre_start;
  realtime share_start;
  bit      precharged = 1'b0;

  always @(pre_on)
    if (pre_on) pre_start = $realtime;
    else precharged = $realtime - pre_start >= SETTLE_NS;

  always @(share_on)
    if (share_on) share_start = $realtime;
    else begin
      if (precharged && $realtime - share_start >= SETTLE_NS) begin
        cb_error = cb_error * (1.0 - SHARE_STEP);
        shares++;
      end
      precharged = 1'b0;
    end

  // A reset comes after power-up or a supply dip, when Cb may hold anything.
  always @(negedge rst_n) disturb();

  task automatic disturb();
    cb_error = 1.0;
  endtask

  // READY
  // Ready means the output may be used: Cb near its target and exactly one gain switch closed.
  localparam real READY_ERROR = 0.005;  // 5 mV of a 1 V initial error

  always @(posedge ready)
    if (armed) begin
      if (cb_error > READY_ERROR)
        fail($sformatf("ready with Cb %0.4f of its initial error away", cb_error));
      if ($countones(gain_on) != 1) fail("ready without exactly one gain switch on");
    end

  always @(negedge ready)
    if (armed && rst_n === 1'b1) fail("ready fell without a reset");

endmodule

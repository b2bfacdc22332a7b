// One-vector wrapper of the cuedrive control logic for ngspice co-simulation.
`timescale 1ns / 1ps

module cuedrive_ctrl_cosim (
    input  logic [5:0] pins_i,  // clk rst_n gain_i[3:0]
    output logic [7:0] pins_o   // sel_o[3:0] phi_share_o phi_pre_o err_o ready_o
);

  cuedrive_ctrl ctrl (
      .clk(pins_i[5]),
      .rst_n(pins_i[4]),
      .gain_i(pins_i[3:0]),
      .sel_o(pins_o[7:4]),
      .phi_share_o(pins_o[3]),
      .phi_pre_o(pins_o[2]),
      .err_o(pins_o[1]),
      .ready_o(pins_o[0])
  );

endmodule

// tacora_seq_cosim: tacora_seq with vector ports for ngspice's d_cosim (Icarus, ivlng).
// Benches only: the logic flow takes tacora_seq itself.
//
// d_cosim maps the instance's digital nodes onto the top module's port bits in port
// declaration order, most significant bit first. Two limits of ngspice 45's Icarus shim
// set the shape: each port is at most 32 bits wide (it passes one 32-bit VPI word a port),
// and the ports are few and plain vectors. The deck lists its nodes as
//   inputs : [clk rst_n tick ten tsel1 tsel0]
//   outputs: [sel_ntc valid stall ovf  n_ptat15 .. n_ptat0  n_ntc15 .. n_ntc0]

`timescale 1ns / 1ps

module tacora_seq_cosim #(
    parameter int PERIODS = 4,  // the transistor benches count 4 periods a phase
    parameter int SETTLE  = 1
) (
    input  logic [5:0]  din,    // {clk, rst_n, tick, ten, tsel[1:0]}
    output logic [3:0]  dflag,  // {sel_ntc, valid, stall, ovf}
    output logic [15:0] dnp,    // n_ptat
    output logic [15:0] dnn     // n_ntc
);

  tacora_seq #(.PERIODS(PERIODS), .SETTLE(SETTLE)) u_seq (
      .clk    (din[5]),
      .rst_n  (din[4]),
      .tick   (din[3]),
      .ten    (din[2]),
      .tsel   (din[1:0]),
      .sel_ntc(dflag[3]),
      .valid  (dflag[2]),
      .stall  (dflag[1]),
      .ovf    (dflag[0]),
      .n_ptat (dnp),
      .n_ntc  (dnn)
  );

endmodule

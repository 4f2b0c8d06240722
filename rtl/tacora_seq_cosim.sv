// tacora_seq with vector ports for ngspice's d_cosim, for the benches only.

`timescale 1ns / 1ps

module tacora_seq_cosim #(
    parameter int PERIODS = 4,  // the transistor benches count 4 periods a phase
    parameter int SETTLE  = 1
) (
    // ngspice 45's Icarus shim passes one 32-bit word a port and maps the deck's nodes onto the port
    // bits in declaration order, most significant bit first: keep the ports few, plain and narrow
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

// tacora_seq with vector ports for ngspice's d_cosim, for the benches only.

`timescale 1ns / 1ps

module tacora_seq_cosim #(
    parameter int PERIODS = 4,  // the transistor benches count 4 periods a phase (WAKE is the product's)
    parameter int SETTLE  = 1
) (
    // ngspice 45's Icarus shim passes one 32-bit word a port and maps the deck's nodes onto the port
    // bits in declaration order, most significant bit first: keep the ports few, plain and narrow
    input  logic [6:0]  din,    // {clk, rst_n, en, tick, ten, tsel[1:0]}
    output logic [4:0]  dflag,  // {en_a, sel_ntc, valid, stall, ovf}
    output logic [15:0] dnp,    // n_ptat
    output logic [15:0] dnn     // n_ntc
);

  tacora_seq #(.PERIODS(PERIODS), .SETTLE(SETTLE)) u_seq (
      .clk    (din[6]),
      .rst_n  (din[5]),
      .en     (din[4]),
      .tick   (din[3]),
      .ten    (din[2]),
      .tsel   (din[1:0]),
      .en_a   (dflag[4]),
      .sel_ntc(dflag[3]),
      .valid  (dflag[2]),
      .stall  (dflag[1]),
      .ovf    (dflag[0]),
      .n_ptat (dnp),
      .n_ntc  (dnn)
  );

endmodule

// tacora_seq with vector ports for ngspice's d_cosim, for the benches only.

`timescale 1ns / 1ps

module tacora_seq_cosim #(
    parameter int PERIODS = 4,  // the transistor benches count 4 periods a phase (WAKE is the product's)
    parameter int SETTLE  = 1
) (
    // ngspice 45's Icarus shim passes one 32-bit word a port and maps the deck's nodes onto the port
    // bits in declaration order, most significant bit first: keep the ports few, plain and narrow
    input  logic [9:0]  din,    // {clk, rst_n, en, tick, ten, tsel[1:0], tsel2, sensors[1:0]}
    output logic [7:0]  dflag,  // {en_a, sel_ntc, valid, stall, ovf, en2_a, ssel, sensor}
    output logic [15:0] dnp,    // n_ptat
    output logic [15:0] dnn     // n_ntc
);

  tacora_seq #(.PERIODS(PERIODS), .SETTLE(SETTLE)) u_seq (
      .clk    (din[9]),
      .rst_n  (din[8]),
      .en     (din[7]),
      .tick   (din[6]),
      .ten    (din[5]),
      .tsel   (din[4:3]),
      .tsel2  (din[2]),
      .sensors(din[1:0]),
      .en_a   (dflag[7]),
      .sel_ntc(dflag[6]),
      .valid  (dflag[5]),
      .stall  (dflag[4]),
      .ovf    (dflag[3]),
      .en2_a  (dflag[2]),
      .ssel   (dflag[1]),
      .sensor (dflag[0]),
      .n_ptat (dnp),
      .n_ntc  (dnn)
  );

endmodule

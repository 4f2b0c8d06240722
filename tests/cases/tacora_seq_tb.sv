// Short Icarus check of tacora_seq (PERIODS = 4, SETTLE = 1) on modelled ticks: a 4 MHz
// clock, TICK pulses of 0.5 us whose period follows sel_ntc (PTAT 47.3 us, NTC 52.1 us),
// asynchronous to the clock. Checks that valid rises after one conversion, that n_ptat
// and n_ntc lie within one clock of 4 periods, and that stall and ovf stay low.
// Prints "PASS" or "FAIL: ..." lines. The self-checking bench is benches/tacora_seq_tb.sv.

`timescale 1ns / 1ps

module tacora_seq_tb;
  localparam real TCLK = 250.0;     // ns
  localparam real TP   = 47300.0;   // ns, PTAT period
  localparam real TN   = 52100.0;   // ns, NTC period
  localparam real TW   = 500.0;     // ns, TICK pulse width

  logic clk = 0, rst_n = 0, tick = 0;
  logic en_a, sel_ntc, valid, stall, ovf;
  logic [15:0] n_ptat, n_ntc;
  int fails = 0;

  tacora_seq #(.PERIODS(4), .SETTLE(1)) dut (
      .clk, .rst_n, .en(1'b1), .tick, .ten(1'b0), .tsel(2'b00), .tsel2(1'b0), .sensors(2'b01),
      .en_a, .en2_a(), .sel_ntc, .ssel(), .sensor(), .n_ptat, .n_ntc, .valid, .stall, .ovf);

  always #(TCLK / 2) clk = ~clk;

  // the ramp restarts at each TICK; its period is set by the SEL the analog sees
  initial begin
    #(13037.0);
    forever begin
      tick = 1; #(TW); tick = 0;
      #((sel_ntc ? TN : TP) - TW);
    end
  end

  initial begin
    #(21000.0) rst_n = 1;
    if (valid !== 1'b0 || sel_ntc !== 1'b0) begin
      $display("FAIL: valid or sel_ntc not low after reset"); fails++;
    end
    wait (valid === 1'b1);
    #1;
    if (n_ptat < 755 || n_ptat > 758) begin
      $display("FAIL: n_ptat = %0d, expected 756.8 +- 1", n_ptat); fails++;
    end
    if (n_ntc < 832 || n_ntc > 835) begin
      $display("FAIL: n_ntc = %0d, expected 833.6 +- 1", n_ntc); fails++;
    end
    if (stall !== 1'b0 || ovf !== 1'b0 || en_a !== 1'b1) begin
      $display("FAIL: stall %b ovf %b en_a %b", stall, ovf, en_a); fails++;
    end
    if (fails == 0) $display("PASS n_ptat=%0d n_ntc=%0d t=%0t", n_ptat, n_ntc, $time);
    $finish;
  end

  initial begin
    #(2_000_000.0);
    $display("FAIL: valid never rose");
    $finish;
  end
endmodule

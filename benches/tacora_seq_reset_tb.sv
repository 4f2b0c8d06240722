// Reset test of tacora_seq: no output may be unknown after reset, whatever its inputs hold.

`timescale 1ns / 1ps

module tacora_seq_reset_tb;
  localparam real TCLK   = 250.0;   // ns, 4 MHz
  localparam real PERIOD = 55000.0; // ns, ticks of the third copy
  localparam real RUN    = 20e6;    // ns after reset is released, for a conversion of each sensor
  localparam real EN_RUN = 500e3;   // ns after reset is released, when the third copy's en rises
  localparam int  COPIES = 4;
  localparam int  BITS   = 40;      // output bits of one copy

  logic clk = 1'b0, rst_n = 1'bx, tick_run = 1'b0, en_run = 1'b0;

  // INPUTS: unknown, undriven, and running ticks beside unknown test pins
  // en is the host's power enable and en_a follows it, so each copy has it at a defined level: high where
  // the copy runs, low through reset and then high for the running ticks, and low throughout for the
  // fourth copy, which holds unknown inputs powered down. sensors is the host's too, and ssel follows it.
  // en2_a follows ten and tsel2 together, so tsel2 is held low where ten is unknown or undriven, but in the
  // fourth copy, whose low en holds en2_a low.
  wire       tick_x = 1'bx,  ten_x = 1'bx, tsel2_x = 1'bx;
  wire [1:0] tsel_x = 2'bxx;
  wire       tick_z, ten_z;
  wire [1:0] tsel_z;

  logic [BITS-1:0] out [COPIES];  // {en_a, en2_a, sel_ntc, ssel, sensor, valid, stall, ovf, n_ptat, n_ntc}

  tacora_seq copy_x (
      .clk, .rst_n, .en(1'b1), .tick(tick_x), .ten(ten_x), .tsel(tsel_x), .tsel2(1'b0), .sensors(2'b01),
      .en_a(out[0][39]), .en2_a(out[0][38]), .sel_ntc(out[0][37]), .ssel(out[0][36]), .sensor(out[0][35]),
      .valid(out[0][34]), .stall(out[0][33]), .ovf(out[0][32]), .n_ptat(out[0][31:16]), .n_ntc(out[0][15:0]));

  tacora_seq copy_z (
      .clk, .rst_n, .en(1'b1), .tick(tick_z), .ten(ten_z), .tsel(tsel_z), .tsel2(1'b0), .sensors(2'b10),
      .en_a(out[1][39]), .en2_a(out[1][38]), .sel_ntc(out[1][37]), .ssel(out[1][36]), .sensor(out[1][35]),
      .valid(out[1][34]), .stall(out[1][33]), .ovf(out[1][32]), .n_ptat(out[1][31:16]), .n_ntc(out[1][15:0]));

  tacora_seq copy_run (
      .clk, .rst_n, .en(en_run), .tick(tick_run), .ten(ten_x), .tsel(tsel_x), .tsel2(1'b0), .sensors(2'b11),
      .en_a(out[2][39]), .en2_a(out[2][38]), .sel_ntc(out[2][37]), .ssel(out[2][36]), .sensor(out[2][35]),
      .valid(out[2][34]), .stall(out[2][33]), .ovf(out[2][32]), .n_ptat(out[2][31:16]), .n_ntc(out[2][15:0]));

  tacora_seq copy_pd (
      .clk, .rst_n, .en(1'b0), .tick(tick_x), .ten(ten_x), .tsel(tsel_x), .tsel2(tsel2_x), .sensors(2'b11),
      .en_a(out[3][39]), .en2_a(out[3][38]), .sel_ntc(out[3][37]), .ssel(out[3][36]), .sensor(out[3][35]),
      .valid(out[3][34]), .stall(out[3][33]), .ovf(out[3][32]), .n_ptat(out[3][31:16]), .n_ntc(out[3][15:0]));

  always #(TCLK / 2) clk = ~clk;

  initial begin
    #(7013.0);
    forever begin
      tick_run = 1'b1;
      #(500.0);
      tick_run = 1'b0;
      #(PERIOD - 500.0);
    end
  end

  // SAMPLES
  // Each output bit counts once, at the first sample that finds it unknown.
  string names [COPIES] = '{"copy_x", "copy_z", "copy_run", "copy_pd"};
  logic [BITS-1:0] seen [COPIES];
  int samples, unknowns;
  bit sampling, stalled, converted, converted2;

  function automatic string bit_name(int b);
    if (b == 39) return "en_a";
    if (b == 38) return "en2_a";
    if (b == 37) return "sel_ntc";
    if (b == 36) return "ssel";
    if (b == 35) return "sensor";
    if (b == 34) return "valid";
    if (b == 33) return "stall";
    if (b == 32) return "ovf";
    if (b >= 16) return $sformatf("n_ptat[%0d]", b - 16);
    return $sformatf("n_ntc[%0d]", b);
  endfunction

  always @(negedge clk)
    if (sampling) begin
      samples++;
      for (int c = 0; c < COPIES; c++)
        for (int b = 0; b < BITS; b++)
          if ((out[c][b] !== 1'b0 && out[c][b] !== 1'b1) && !seen[c][b]) begin
            seen[c][b] = 1'b1;
            unknowns++;
            $display("UNKNOWN %s.%s is %b at %0.3f us", names[c], bit_name(b), out[c][b],
                     $realtime / 1000.0);
          end
      if (out[0][33] === 1'b1) stalled = 1'b1;
      if (out[2][34] === 1'b1 && out[2][35] === 1'b0) converted = 1'b1;
      if (out[2][34] === 1'b1 && out[2][35] === 1'b1) converted2 = 1'b1;
    end

  // SEQUENCE
  initial begin
    foreach (seen[c]) seen[c] = '0;
    #(1000.0);
    rst_n = 1'b0;
    #(1.0);
    sampling = 1'b1;
    #(2000.0);
    rst_n = 1'b1;
    #(EN_RUN);
    en_run = 1'b1;
    #(RUN - EN_RUN);

    // The run must have reached the stall of copy_x and a conversion of each sensor in copy_run.
    if (!stalled) begin
      $display("ERROR the run did not reach the stall of copy_x");
      $finish(0);
    end
    if (!converted || !converted2) begin
      $display("ERROR the run did not reach a conversion of each sensor in copy_run");
      $finish(0);
    end
    $display("SUMMARY tacora_seq_reset_tb samples=%0d unknowns=%0d", samples, unknowns);
    $finish(0);
  end
endmodule

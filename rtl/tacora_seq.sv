// Phase sequencer and period counter of the Tacora temperature sensor.

`timescale 1ns / 1ps

module tacora_seq #(
    parameter int PERIODS = 64,  // tick periods counted per phase
    parameter int SETTLE  = 1    // tick periods discarded after each SEL change and after reset
) (
    input  logic        clk,     // 4 MHz
    input  logic        rst_n,   // asynchronous reset, active low
    input  logic        tick,    // from the analog top, asynchronous
    input  logic        ten,     // test enable, not read yet
    input  logic [1:0]  tsel,    // test select, not read yet
    output logic        sel_ntc, // phase select to the analog top: 0 PTAT, 1 NTC
    output logic [15:0] n_ptat,  // clock count of PERIODS PTAT periods
    output logic [15:0] n_ntc,   // clock count of PERIODS NTC periods
    output logic        valid,   // n_ptat and n_ntc hold one conversion
    output logic        stall,   // no tick for 2^12 clocks or more
    output logic        ovf      // a span saturated since reset (sticky)
);

  localparam int TICKS = SETTLE + PERIODS;  // ticks in one phase
  localparam int TW    = $clog2(TICKS + 1);  // width of the phase tick counter

  // ---- tick: toggle flop in the tick domain, two-flop synchronizer, edge detector ----
  logic tick_tog;
  always_ff @(posedge tick or negedge rst_n)
    if (!rst_n) tick_tog <= 1'b0;
    else        tick_tog <= ~tick_tog;

  logic [2:0] tick_sync;  // [0], [1]: synchronizer; [2]: previous synchronized state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tick_sync <= 3'b000;
    else        tick_sync <= {tick_sync[1:0], tick_tog};

  wire tick_det = tick_sync[2] ^ tick_sync[1];

  // ---- free-running 16-bit counter ----
  logic [15:0] cnt;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cnt <= '0;
    else        cnt <= cnt + 16'd1;

  // ---- stall: clocks since the last tick, saturating at 2^12 ----
  logic [12:0] idle;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        idle <= '0;
    else if (tick_det) idle <= '0;
    else if (!idle[12]) idle <= idle + 13'd1;

  assign stall = idle[12];

  // ---- phase: ticks since the SEL change, span from the SETTLE-th to the TICKS-th ----
  logic [TW-1:0] nticks;  // detected ticks in this phase
  logic [15:0]   t_start; // counter sampled at the SETTLE-th tick
  logic          full;    // 2^16 clocks or more since t_start: the span saturates
  logic [15:0]   p_span;  // PTAT span, held until the NTC span completes the pair

  wire [15:0] span = full ? 16'hFFFF : (cnt - t_start);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel_ntc <= 1'b0;
      nticks  <= '0;
      t_start <= '0;
      full    <= 1'b0;
      p_span  <= '0;
      n_ptat  <= '0;
      n_ntc   <= '0;
      valid   <= 1'b0;
      ovf     <= 1'b0;
    end else begin
      // cnt + 1 == t_start: the counter is about to come round to the start sample
      if (nticks >= TW'(SETTLE) && cnt + 16'd1 == t_start) full <= 1'b1;

      if (tick_det) begin
        if (nticks == TW'(SETTLE - 1)) begin
          t_start <= cnt;
          full    <= 1'b0;
          nticks  <= nticks + 1'b1;
        end else if (nticks == TW'(TICKS - 1)) begin
          nticks  <= '0;
          sel_ntc <= ~sel_ntc;
          if (full) ovf <= 1'b1;
          if (!sel_ntc) begin
            p_span <= span;
          end else begin
            n_ptat <= p_span;
            n_ntc  <= span;
            valid  <= 1'b1;
          end
        end else begin
          nticks <= nticks + 1'b1;
        end
      end
    end

endmodule

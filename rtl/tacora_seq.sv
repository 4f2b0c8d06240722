// Phase sequencer and period counter of the Tacora temperature sensor.

`timescale 1ns / 1ps

module tacora_seq #(
    parameter int PERIODS    = 64,    // tick periods counted per phase
    parameter int SETTLE     = 1,     // tick periods discarded at the start of each phase, at least 1
    // The corner runs measured 168 to 313 clocks a period (42.0 us fast_hot, 78.3 us slow_cold), and
    // mismatch adds a few percent. The window leaves about 30 % below and 50 % above that range, and
    // 64 periods of PERIOD_MAX (30,720 clocks) stay inside the 16-bit count.
    parameter int PERIOD_MIN = 120,   // shortest tick period accepted, clocks (30 us)
    parameter int PERIOD_MAX = 480,   // longest tick period accepted, clocks (120 us)
    // A level recovers through its 10 Mohm source into the test pin's 10 pF in about 1.5 ms.
    parameter int TEST_WAIT  = 6000,  // clocks waited after a change of ten, tsel or tsel2
    parameter int WAKE       = 560,   // clocks from the rise of en_a to the first tick taken (140 us)
    // Core 2's levels reach the mux within 10 uV of their end value 97 us after en2_a at most, through the
    // route into their 2 pF filters (wake2 bench); WAKE2 holds 1.5 times that, as WAKE does for core 1.
    parameter int WAKE2      = 640,   // clocks from the rise of en2_a to sensor 2's first tick taken (160 us)
    parameter int STALL_LOG2 = 12     // stall after 2^STALL_LOG2 clocks with no tick, above PERIOD_MAX
) (
    input  logic        clk,     // 4 MHz
    input  logic        rst_n,   // asynchronous reset, active low
    input  logic        en,      // power enable from the host, asynchronous
    input  logic        tick,    // from the analog top, asynchronous
    input  logic        ten,     // test enable, asynchronous
    input  logic [1:0]  tsel,    // test select, asynchronous
    input  logic        tsel2,   // test mux's sensor select, asynchronous
    input  logic [1:0]  sensors, // sensors to convert, asynchronous: 01 sensor 1, 10 sensor 2, 11 in turn
    output logic        en_a,    // power enable to the analog top and core 1, low in reset
    output logic        en2_a,   // power enable to core 2, low in reset
    output logic        sel_ntc, // phase select to the analog top: 0 PTAT, 1 NTC
    output logic        ssel,    // sensor select to the analog mux: 0 sensor 1, 1 sensor 2
    output logic        sensor,  // sensor of n_ptat and n_ntc: 0 sensor 1, 1 sensor 2
    output logic [15:0] n_ptat,  // clock count of PERIODS PTAT periods
    output logic [15:0] n_ntc,   // clock count of PERIODS NTC periods
    output logic        valid,   // n_ptat and n_ntc hold one conversion
    output logic        stall,   // no tick for 2^STALL_LOG2 clocks or more
    output logic        ovf      // a span saturated since reset (sticky)
);

  localparam int TICKS = SETTLE + PERIODS;       // ticks in one phase
  localparam int TW    = $clog2(TICKS + 1);      // phase tick counter
  localparam int IW    = STALL_LOG2 + 1;         // clocks since the last tick, saturating
  // A tick passes two synchronizer flops before it is taken, so the wake-up wait is loaded two clocks
  // longer. A tick is then taken only if it rose WAKE clocks or more after en_a.
  localparam int WAKE_HOLD  = WAKE + 2;
  localparam int WAKE_TEST  = (TEST_WAIT > WAKE ? TEST_WAIT : WAKE) + 2;  // wake-up with ten high
  localparam int HW         = $clog2((WAKE_TEST > TEST_WAIT ? WAKE_TEST : TEST_WAIT) + 1);  // wait counter
  localparam int WAKE2_HOLD = WAKE2 + 2;                   // core 2's wake-up, with the same two clocks
  localparam int H2W        = $clog2(WAKE2_HOLD + 1);      // its wait counter

  // RESET SYNCHRONIZER
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  wire rst_clk_n = rst_sync[1];  // asserted with rst_n, released on clk

  // TICK SYNCHRONIZER
  // The toggle flop keeps the raw rst_n, because its clock tick is unrelated to clk and a release on clk
  // would be no safer for it. A release close to a tick only decides whether that tick toggles the flop,
  // and the synchronizer below takes that like any other tick edge.
  logic tick_toggle;
  always_ff @(posedge tick or negedge rst_n)
    if (!rst_n) tick_toggle <= 1'b0;
    else        tick_toggle <= ~tick_toggle;

  logic [2:0] tick_sync;  // [0], [1] synchronizer, [2] previous state
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) tick_sync <= 3'b000;
    else            tick_sync <= {tick_sync[1:0], tick_toggle};

  wire tick_det = tick_sync[2] ^ tick_sync[1];

  // TEST PIN SYNCHRONIZER
  // The reset state is ten, tsel2 and tsel low. Test mode held through reset shows as a change when reset
  // ends, and costs one settling wait.
  logic [3:0] test_meta, test_sync, test_last;  // {ten, tsel2, tsel}
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      test_meta <= '0;
      test_sync <= '0;
      test_last <= '0;
    end else begin
      test_meta <= {ten, tsel2, tsel};
      test_sync <= test_meta;
      test_last <= test_sync;
    end

  wire test_change = test_sync != test_last;
  wire ten_sync    = test_sync[3];
  wire test_core2  = test_sync[3] && test_sync[2];  // the test pin on core 2's levels

  // SENSOR CHOICE
  logic [1:0] sensors_meta, sensors_sync;
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      sensors_meta <= '0;
      sensors_sync <= '0;
    end else begin
      sensors_meta <= sensors;
      sensors_sync <= sensors_meta;
    end

  wire only2        = sensors_sync == 2'b10;
  wire turns        = sensors_sync == 2'b11;
  wire first_sensor = only2;                  // after reset and each wake-up
  wire keep_sensor  = turns ? ssel : only2;   // at an abort or a wait
  wire next_sensor  = turns ? !ssel : only2;  // after a conversion

  // POWER ENABLE SYNCHRONIZER
  // en_a is the synchronized en, and stays low through reset: a circuit held in reset is powered down,
  // and its wake-up after reset is like any other.
  logic en_meta;
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      en_meta <= 1'b0;
      en_a    <= 1'b0;
    end else begin
      en_meta <= en;
      en_a    <= en_meta;
    end

  // CORE 2 ENABLE
  // Core 2 wakes in the NTC phase before its conversion and powers down after it, unless sensor 2
  // converts again. Test mode on its levels keeps it up, but not through a power-down.
  wire core2_needed = ssel || (sel_ntc && next_sensor) || test_core2;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) en2_a <= 1'b0;
    else            en2_a <= en_meta && core2_needed;

  // Loaded while en2_a is low, as the wake-up wait is while en_a is low, so that a tick of sensor 2 is
  // taken only if it rose WAKE2 clocks or more after en2_a.
  logic [H2W-1:0] hold2;  // clocks left of core 2's wake-up wait
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n)        hold2 <= H2W'(WAKE2_HOLD);
    else if (!en2_a)       hold2 <= H2W'(WAKE2_HOLD);
    else if (hold2 != '0)  hold2 <= hold2 - 1'b1;

  wire waking2 = ssel && hold2 != '0;

  // COUNTER
  // Stopped while powered down, where no span runs.
  logic [15:0] cnt;
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) cnt <= '0;
    else if (en_a)  cnt <= cnt + 16'd1;

  // CLOCKS SINCE THE LAST TICK
  // Held at zero while powered down, so that stall does not flag a circuit that is off.
  logic [IW-1:0] idle;  // the period ending at a detected tick is idle + 1
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n)       idle <= '0;
    else if (!en_a)       idle <= '0;
    else if (tick_det)    idle <= '0;
    else if (!idle[IW-1]) idle <= idle + 1'b1;

  assign stall = idle[IW-1];

  // With no tick by the time idle reaches PERIOD_MAX - 1 the period will be too long. The conversion
  // restarts then, so that the late tick starts the new PTAT span.
  wire too_short = idle < IW'(PERIOD_MIN - 1);
  wire too_long  = idle >= IW'(PERIOD_MAX - 1);

  // PHASE
  logic [TW-1:0] nticks;  // ticks taken in this phase
  logic [HW-1:0] hold;    // clocks left of the wake-up or test-mode wait
  logic [15:0]   t_start; // counter sampled at the SETTLE-th tick
  logic          full;    // 2^16 clocks or more since t_start: the span saturates
  logic [15:0]   p_span;  // PTAT span, held through the NTC phase that follows it
  logic          p_full;  // the held PTAT span saturated

  wire [15:0] span = full ? 16'hFFFF : (cnt - t_start);
  wire        counted = nticks >= TW'(SETTLE);  // the period ending now is a whole counted one

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      sel_ntc <= 1'b0;
      ssel    <= 1'b0;
      sensor  <= 1'b0;
      nticks  <= '0;
      hold    <= '0;
      t_start <= '0;
      full    <= 1'b0;
      p_span  <= '0;
      p_full  <= 1'b0;
      n_ptat  <= '0;
      n_ntc   <= '0;
      valid   <= 1'b0;
      ovf     <= 1'b0;
    end else begin
      // cnt + 1 == t_start: the counter is about to come round to the start sample
      if (counted && cnt + 16'd1 == t_start) full <= 1'b1;

      // Every abort returns to the PTAT phase, so that a PTAT span is paired only with the NTC span
      // that follows it directly and not with one measured after a test-mode wait or a stall.
      // While powered down the wake-up wait is loaded and every tick is ignored: the ramp raises TICK
      // as it powers down, and that edge must not start a span after the wake-up.
      // The sensor changes only where no span runs, so that a change of sensors never aborts.
      if (!en_a) begin
        hold    <= ten_sync ? HW'(WAKE_TEST) : HW'(WAKE_HOLD);
        nticks  <= '0;
        sel_ntc <= 1'b0;
        ssel    <= first_sensor;
        valid   <= 1'b0;
      end else if (test_change) begin
        if (hold < HW'(TEST_WAIT)) hold <= HW'(TEST_WAIT);
        nticks  <= '0;
        sel_ntc <= 1'b0;
        ssel    <= keep_sensor;
        valid   <= 1'b0;
      end else if (hold != '0 || waking2) begin
        if (hold != '0) hold <= hold - 1'b1;
        ssel <= keep_sensor;
      end else if (tick_det) begin
        if (counted && too_short) begin
          nticks  <= '0;
          sel_ntc <= 1'b0;
          ssel    <= keep_sensor;
          valid   <= 1'b0;
        end else if (nticks == TW'(SETTLE - 1)) begin
          t_start <= cnt;
          full    <= 1'b0;
          nticks  <= nticks + 1'b1;
        end else if (nticks == TW'(TICKS - 1)) begin
          nticks  <= '0;
          sel_ntc <= ~sel_ntc;
          if (full) ovf <= 1'b1;
          if (!sel_ntc) begin
            p_span <= span;
            p_full <= full;
          end else begin
            n_ptat <= p_span;
            n_ntc  <= span;
            sensor <= ssel;
            valid  <= !(p_full || full);
            ssel   <= next_sensor;
          end
        end else begin
          nticks <= nticks + 1'b1;
        end
      end else if (too_long) begin
        nticks  <= '0;
        sel_ntc <= 1'b0;
        ssel    <= keep_sensor;
        valid   <= 1'b0;
      end
    end

endmodule

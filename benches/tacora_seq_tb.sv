// Self-checking bench of tacora_seq on ticks from the model's nominal periods.

`timescale 1ns / 1ps

module tacora_seq_tb;
  localparam real TCLK     = 250.0;  // ns, 4 MHz
  localparam real WIDTH    = 500.0;  // ns, tick pulse
  localparam real SEL_READ = 1000.0; // ns after a tick, when the next period is chosen
  localparam real GRID     = 225.0;  // ns, aligned ticks rise 100 ns after a rising clock edge
  localparam int  WIDE_MAX = 2000;   // clocks, window top of the copy below
  localparam int  LONG     = 1100;   // clocks, 64 of them pass 2^16
  localparam real LIMIT    = 1200e6; // ns, simulated time at most
  localparam real PD_EDGE  = 100.0;  // ns, TICK rises this long after en_a falls, and falls after it rises
  localparam real START    = 40e3;   // ns, the core's start before the first ramp after a wake-up
  localparam real PD_TICK  = 7e3;    // ns, period of the ticks sent while powered down, where they toggle
  localparam real OFF      = 2e6;    // ns, time powered down, beyond the stall time

  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b1, tick = 1'b0, ten = 1'b0, tsel2 = 1'b0;
  logic [1:0]  tsel = 2'b00, sensors = 2'b01;
  logic        en_a, en2_a, sel_ntc, ssel, sensor, valid, stall, ovf;
  logic [15:0] n_ptat, n_ntc;
  logic        wide_en_a, wide_sel, wide_valid, wide_stall, wide_ovf;
  logic [15:0] wide_ptat, wide_ntc;

  tacora_seq dut (
      .clk, .rst_n, .en, .tick, .ten, .tsel, .tsel2, .sensors,
      .en_a, .en2_a, .sel_ntc, .ssel, .sensor, .n_ptat, .n_ntc, .valid, .stall, .ovf);

  // The window keeps 64 periods under 2^16 clocks. This copy opens it, so that its span can saturate.
  tacora_seq #(.PERIOD_MAX(WIDE_MAX)) wide (
      .clk, .rst_n, .en, .tick, .ten(1'b0), .tsel(2'b00), .tsel2(1'b0), .sensors(2'b01),
      .en_a(wide_en_a), .en2_a(), .sel_ntc(wide_sel), .ssel(), .sensor(), .n_ptat(wide_ptat),
      .n_ntc(wide_ntc), .valid(wide_valid), .stall(wide_stall), .ovf(wide_ovf));

  always #(TCLK / 2) clk = ~clk;

  // SETTINGS OF THE SEQUENCER
  int periods, settle, period_min, period_max, test_wait, wake, wake2, stall_clocks;

  // RESULTS
  int    checks, fails;
  string case_name = "reset";

  task automatic fail(string what);
    $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
    fails++;
  endtask

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) fail(what);
  endtask

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // TICKS
  real ptat_us[3], ntc_us[3], jitter_row[3];  // rows 0, 27, 70 C
  int  temps[3] = '{0, 27, 70};
  int  row1, row2;       // rows of sensor 1 and sensor 2 in force
  real tp, tn, jitter;   // ns, sensor 1's, in force
  real tp2, tn2, jitter2;  // ns, sensor 2's, in force
  real extra[$];         // ns, periods sent ahead of the SEL-based ones, one a tick
  bit  aligned;          // ticks on the clock grid, whole clocks, no jitter
  real disturb_until;    // ns
  int  seed;
  real sent[$];          // ns, rise of each tick sent
  real wakes[$];         // ns, rises of en_a
  int  wake_waits[$];    // clocks, the wait each wake-up starts
  real downs[$];         // ns, falls of en_a

  // Jitter moves each edge about its nominal time, so it does not accumulate over a span.
  // While a level recovers from a test-mode change, periods scatter from 0.3 to 1.7 times nominal.
  // While en_a is low the ramp is powered down and holds TICK high, or TICK toggles where pd_toggle is
  // set. After en_a rises the core starts and the first ramp runs from 0 V.
  bit  pd_toggle;
  int  pd_ticks;    // ticks sent while powered down
  real wake_tick;   // ns after en_a rises, when the first ramp ends where it is set; used once

  task automatic sleep_until(real t);
    if (t <= $realtime) return;
    fork
      #(t - $realtime);
      @(negedge en_a);
    join_any
    disable fork;
  endtask

  // The ramp's period follows the sensor and the phase that the muxes select.
  function automatic real period_now;
    if (ssel === 1'b1) return sel_ntc ? tn2 : tp2;
    return sel_ntc ? tn : tp;
  endfunction

  task automatic send_rise;
    sent.push_back($realtime);
    tick = 1'b1;
  endtask

  task automatic powered_down;
    #(PD_EDGE);
    send_rise();
    pd_ticks++;
    while (en_a !== 1'b1) begin
      if (pd_toggle) begin
        #(WIDTH);
        tick = 1'b0;
        #(PD_TICK - WIDTH);
        if (en_a !== 1'b1) begin
          send_rise();
          pd_ticks++;
        end
      end else begin
        @(posedge en_a or posedge pd_toggle);
      end
    end
    #(PD_EDGE);
    tick = 1'b0;
  endtask

  initial begin : generator
    real nominal, period, offset;
    #(13037.0);
    nominal = $realtime;
    forever begin
      if (en_a !== 1'b1) begin
        powered_down();
        nominal = $realtime + START + period_now();
        if (wake_tick > 0.0) nominal = wakes[wakes.size() - 1] + wake_tick;
        wake_tick = 0.0;
        sleep_until(nominal);
      end else begin
        send_rise();
        #(WIDTH);
        tick = 1'b0;
        #(SEL_READ - WIDTH);

        if (extra.size() > 0) period = extra.pop_front();
        else                  period = period_now();
        if ($realtime < disturb_until) period = period * (0.3 + 1.4 * $dist_uniform(seed, 0, 1000) / 1000.0);

        nominal = nominal + period;
        if (aligned) begin
          nominal = GRID + TCLK * $ceil((nominal - GRID) / TCLK);
          offset  = 0.0;
        end else begin
          offset = $dist_normal(seed, 0, int'((ssel === 1'b1 ? jitter2 : jitter) * 1000.0)) / 1000.0;
        end
        sleep_until(nominal + offset);
      end
    end
  end

  task automatic set_row(int row);
    row1   = row;
    tp     = ptat_us[row] * 1000.0;
    tn     = ntc_us[row] * 1000.0;
    jitter = jitter_row[row];
  endtask

  task automatic set_row2(int row);
    row2    = row;
    tp2     = ptat_us[row] * 1000.0;
    tn2     = ntc_us[row] * 1000.0;
    jitter2 = jitter_row[row];
  endtask

  // CONVERSION MONITOR
  bit  armed;
  int  done, wide_done, sel_changes, aborts;
  int  aborts_due;     // NTC phase aborts the running case allows
  int  p_end, n_end;   // index of the tick that ended the last PTAT and NTC phase
  real sel_fall;
  real changes[$];     // ns, test pin changes
  bit  asleep[$];      // the change came while en_a was low
  bit  p_sensor;       // ssel when the last NTC phase began
  real sel_rise;
  real ssel_moves[$];  // ns, changes of ssel
  int  tags[$];        // sensor of each valid conversion, 0 for sensor 1
  int  tag_ptat[$], tag_ntc[$];
  real wakes2[$], downs2[$];  // ns, rises and falls of en2_a
  int  ntc1_starts, ends2, rises_after, falls_after, odd_edges;
  real last_ntc1_start = -1e9, last_end2 = -1e9;

  always @(ssel) if (armed) ssel_moves.push_back($realtime);

  // Each counted span must match the ticks sent within a clock, hold only periods inside the window,
  // and start a full wait after any test pin change.
  task automatic check_span(string phase, logic [15:0] count, int last, bit of2);
    int  first;
    real t0, t1, span, period;
    first = last - periods;
    if (first < 0) begin
      check(0, $sformatf("%s phase ended after %0d ticks", phase, last + 1));
      return;
    end
    t0   = sent[first];
    t1   = sent[last];
    span = (t1 - t0) / TCLK;
    check(magnitude(count - span) < 1.0,
          $sformatf("%s count %0d, ticks sent span %0.2f clocks", phase, count, span));
    for (int k = first + 1; k <= last; k++) begin
      period = (sent[k] - sent[k - 1]) / TCLK;
      if (period < period_min - 1 || period > period_max + 1)
        check(0, $sformatf("%s span holds a period of %0.1f clocks", phase, period));
    end
    // A change while powered down is covered by the wait of the wake-up after it (check_awake).
    foreach (changes[k])
      if (!asleep[k] && changes[k] <= t1 && changes[k] > t0 - test_wait * TCLK)
        check(0, $sformatf("%s span from %0.3f us holds the test pin change at %0.3f us or its wait",
                           phase, t0 / 1000.0, changes[k] / 1000.0));
    foreach (ssel_moves[k])
      if (ssel_moves[k] > t0 && ssel_moves[k] <= t1)
        check(0, $sformatf("%s span from %0.3f us holds a change of ssel at %0.3f us", phase, t0 / 1000.0,
                           ssel_moves[k] / 1000.0));
    check_awake(phase, t0, t1);
    if (of2) check_core2(phase, t0, t1);
  endtask

  // A span starts a whole wake-up wait after the last rise of en_a, and en_a stays high through it.
  task automatic check_awake(string phase, real t0, real t1);
    int w;
    w = -1;
    foreach (wakes[k]) if (wakes[k] < t0) w = k;
    if (w < 0) begin
      check(0, $sformatf("%s span from %0.3f us before any wake-up", phase, t0 / 1000.0));
      return;
    end
    check(t0 > wakes[w] + wake_waits[w] * TCLK,
          $sformatf("%s span from %0.3f us, %0.1f clocks after en_a rose, inside its wait of %0d", phase,
                    t0 / 1000.0, (t0 - wakes[w]) / TCLK, wake_waits[w]));
    foreach (downs[k])
      if (downs[k] > wakes[w] && downs[k] <= t1)
        check(0, $sformatf("%s span from %0.3f us holds a power-down at %0.3f us", phase, t0 / 1000.0,
                           downs[k] / 1000.0));
  endtask

  // A span of sensor 2 starts a whole WAKE2 wait after the last rise of en2_a, and en2_a stays high
  // through it.
  task automatic check_core2(string phase, real t0, real t1);
    int w;
    w = -1;
    foreach (wakes2[k]) if (wakes2[k] < t0) w = k;
    if (w < 0) begin
      check(0, $sformatf("sensor 2's %s span from %0.3f us before any rise of en2_a", phase, t0 / 1000.0));
      return;
    end
    check(t0 > wakes2[w] + wake2 * TCLK,
          $sformatf("sensor 2's %s span from %0.3f us, %0.1f clocks after en2_a rose, inside its wait of %0d",
                    phase, t0 / 1000.0, (t0 - wakes2[w]) / TCLK, wake2));
    foreach (downs2[k])
      if (downs2[k] > wakes2[w] && downs2[k] <= t1)
        check(0, $sformatf("sensor 2's %s span from %0.3f us holds a fall of en2_a at %0.3f us", phase,
                           t0 / 1000.0, downs2[k] / 1000.0));
  endtask

  always @(sel_ntc) if (armed) sel_changes++;

  always @(posedge sel_ntc)
    if (armed) begin
      p_end    = sent.size() - 1;
      p_sensor = ssel;
      sel_rise = $realtime;
      if (ssel === 1'b0) begin
        ntc1_starts++;
        last_ntc1_start = $realtime;
      end
    end

  // The NTC phase of a pair must begin at the PTAT span's last tick and take its settle tick next,
  // within the window, with no abort between them.
  task automatic check_pair;
    real gap;
    check(n_end - p_end == settle + periods,
          $sformatf("NTC phase ended %0d ticks after the PTAT span's last tick, expected %0d",
                    n_end - p_end, settle + periods));
    if (p_end + 1 < sent.size()) begin
      gap = (sent[p_end + 1] - sent[p_end]) / TCLK;
      check(gap <= period_max + 1,
            $sformatf("settle tick %0.1f clocks after the PTAT span's last tick", gap));
    end
  endtask

  // sel_ntc falls at the end of a conversion with valid high, or at an abort with valid low. An abort
  // is accepted only where the running case disturbs the ticks or the test pins.
  always @(negedge sel_ntc)
    if (armed) begin
      sel_fall = $realtime;
      n_end    = sent.size() - 1;
      #1;
      if (valid === 1'b1) begin
        check(sensor === p_sensor, $sformatf("sensor %b after a conversion of sensor %0d", sensor,
                                             p_sensor + 1));
        check_span("PTAT", n_ptat, p_end, p_sensor);
        check_span("NTC", n_ntc, n_end, p_sensor);
        check_pair();
        check(stall === 1'b0 && ovf === 1'b0, $sformatf("stall %b ovf %b", stall, ovf));
        tags.push_back(p_sensor);
        tag_ptat.push_back(n_ptat);
        tag_ntc.push_back(n_ntc);
        if (p_sensor) begin
          ends2++;
          last_end2 = sel_fall;
        end
        done++;
      end else begin
        check(aborts_due > 0, $sformatf("NTC phase ended with valid %b and no disturbance", valid));
        if (aborts_due > 0) aborts_due--;
        aborts++;
      end
    end

  always @(posedge valid)
    if (armed) begin
      #1;
      check(magnitude($realtime - 1.0 - sel_fall) < 0.01, "valid rose away from the end of a conversion");
    end

  always @(negedge wide_sel) if (armed) begin #1; wide_done++; end

  // POWER-DOWN MONITOR
  // From the second clock after en_a falls, valid, sel_ntc and stall stay low and the counts and their
  // sensor hold. en2_a is low from the first clock. Each power-down is judged once, when en_a rises again.
  int          pd_clocks, pd_bad;
  logic [15:0] pd_ptat, pd_ntc;
  logic        pd_sensor;
  string       pd_first;

  always @(en_a)
    if (en_a === 1'b1) begin
      wakes.push_back($realtime);
      wake_waits.push_back(ten ? (test_wait > wake ? test_wait : wake) : wake);
      if (armed && pd_clocks > 0)
        check(pd_bad == 0, $sformatf("%0d clocks of %0d powered down with %s", pd_bad, pd_clocks, pd_first));
    end else begin
      downs.push_back($realtime);
      pd_clocks = 0;
      pd_bad    = 0;
    end

  always @(negedge clk)
    if (en_a === 1'b0) begin
      pd_clocks++;
      if (pd_clocks == 1) begin
        pd_ptat   = n_ptat;
        pd_ntc    = n_ntc;
        pd_sensor = sensor;
      end
      if (en2_a !== 1'b0 ||
          (pd_clocks > 1 && (valid !== 1'b0 || sel_ntc !== 1'b0 || stall !== 1'b0 ||
                             n_ptat !== pd_ptat || n_ntc !== pd_ntc || sensor !== pd_sensor))) begin
        if (pd_bad == 0)
          pd_first = $sformatf({"en2_a %b valid %b sel_ntc %b stall %b counts %0d %0d of sensor %b ",
                                "(held %0d %0d of %b) at %0.3f us"}, en2_a, valid, sel_ntc, stall, n_ptat,
                               n_ntc, sensor, pd_ptat, pd_ntc, pd_sensor, $realtime / 1000.0);
        pd_bad++;
      end
    end

  // CORE 2 MONITOR
  // Each edge of en2_a is sorted: a rise one clock after an NTC phase of sensor 1 begins, a fall one clock
  // after a conversion of sensor 2 ends, or another edge. The cases judge the counts over their windows.
  always @(en2_a)
    if (en2_a === 1'b1) begin
      wakes2.push_back($realtime);
      if (armed && magnitude($realtime - last_ntc1_start - TCLK) < 1.0) rises_after++;
      else if (armed)                                                    odd_edges++;
    end else begin
      downs2.push_back($realtime);
      if (armed && magnitude($realtime - last_end2 - TCLK) < 1.0) falls_after++;
      else if (armed)                                              odd_edges++;
    end

  // From the third clock after ten and tsel2 are both high, en2_a must equal en_a.
  int test2_clocks, test2_bad;
  always @(posedge clk) test2_clocks = (ten === 1'b1 && tsel2 === 1'b1) ? test2_clocks + 1 : 0;
  always @(negedge clk) if (armed && test2_clocks >= 3 && en2_a !== en_a) test2_bad++;

  // WAITS
  task automatic wait_conversions(int n, real limit_ms);
    int  target;
    real deadline;
    target   = done + n;
    deadline = $realtime + limit_ms * 1e6;
    while (done < target && $realtime < deadline) #1000;
    check(done >= target, $sformatf("%0d conversion(s) missing after %0.1f ms", target - done, limit_ms));
  endtask

  task automatic wait_phase(logic phase, real limit_ms);
    int  count;
    real deadline;
    count    = sel_changes;
    deadline = $realtime + limit_ms * 1e6;
    while (!(sel_changes > count && sel_ntc === phase) && $realtime < deadline) #1000;
    check(sel_ntc === phase, $sformatf("no phase with sel_ntc %b began within %0.1f ms", phase, limit_ms));
  endtask

  // last is the index of the tick that ended the phase, or -1.
  task automatic wait_phase_end(logic phase, real limit_ms, output int last);
    real deadline;
    last = -1;
    if (sel_ntc !== phase) begin
      check(0, $sformatf("sel_ntc is %b where the phase should run", sel_ntc));
      return;
    end
    deadline = $realtime + limit_ms * 1e6;
    while (sel_ntc === phase && $realtime < deadline) #1000;
    if (sel_ntc === phase) check(0, $sformatf("phase did not end within %0.1f ms", limit_ms));
    else                   last = phase ? n_end : p_end;
  endtask

  function automatic void note_change;
    changes.push_back($realtime);
    asleep.push_back(en_a !== 1'b1);
  endfunction

  function automatic int first_after(real t);
    foreach (sent[k]) if (sent[k] > t) return k;
    return sent.size();
  endfunction

  // CASES
  task automatic normal(int row);
    real tolerance, expect_p, expect_n;
    case_name = $sformatf("conversion at %0d C", temps[row]);
    set_row(row);
    wait_conversions(2, 40.0);
    // One clock of counting, and six sigma of the two edges' jitter.
    tolerance = 1.0 + 6.0 * $sqrt(2.0) * jitter / TCLK;
    expect_p  = periods * tp / TCLK;
    expect_n  = periods * tn / TCLK;
    check(valid === 1'b1, "valid low");
    check(magnitude(n_ptat - expect_p) <= tolerance,
          $sformatf("n_ptat %0d, nominal %0.1f", n_ptat, expect_p));
    check(magnitude(n_ntc - expect_n) <= tolerance,
          $sformatf("n_ntc %0d, nominal %0.1f", n_ntc, expect_n));
    $display("CONVERSION %0d C n_ptat %0d n_ntc %0d nominal %0.1f %0.1f",
             temps[row], n_ptat, n_ntc, expect_p, expect_n);
  endtask

  task automatic tick_gap;
    int  resumed, last;
    real t_last;
    case_name = "tick gap";
    wait_phase(1'b0, 40.0);
    repeat (20) @(posedge tick);
    check(valid === 1'b1, "valid low before the gap");
    t_last = sent[sent.size() - 1];
    extra.push_back(1000 * TCLK);

    #(t_last + (period_max + 5) * TCLK - $realtime);
    check(valid === 1'b0, $sformatf("valid high %0d clocks into the gap", period_max + 5));
    @(posedge tick);
    check(stall === 1'b0, "stall during a gap of 1000 clocks");
    resumed = sent.size() - 1;

    wait_phase_end(1'b0, 20.0, last);
    if (last >= 0)
      check(last == resumed + settle - 1 + periods,
            $sformatf("PTAT phase ended %0d ticks after the gap, expected %0d", last - resumed + 1,
                      settle + periods));
    wait_conversions(1, 20.0);
  endtask

  // The first short period aborts the NTC phase. The conversion restarts in the PTAT phase, and the
  // third short period restarts it once more.
  task automatic burst;
    int  last_short, last;
    case_name = "burst of short periods";
    wait_phase(1'b1, 40.0);
    repeat (20) @(posedge tick);
    check(valid === 1'b1, "valid low before the burst");
    aborts_due = 1;
    repeat (3) extra.push_back(40 * TCLK);

    @(posedge tick);
    #(4 * TCLK);
    check(valid === 1'b0, "valid high 4 clocks after a period of 40 clocks");
    check(sel_ntc === 1'b0, "sel_ntc high 4 clocks after a period of 40 clocks");
    repeat (2) @(posedge tick);
    last_short = sent.size() - 1;

    wait_phase_end(1'b0, 20.0, last);
    if (last >= 0)
      check(last == last_short + settle + periods,
            $sformatf("PTAT phase ended %0d ticks after the burst, expected %0d", last - last_short,
                      settle + periods));
    wait_conversions(1, 20.0);
    aborts_due = 0;
  endtask

  task automatic long_span;
    int  d0, w0;
    real deadline;
    case_name = "span past 2^16";
    check(wide_ovf === 1'b0, "ovf of the wide-window copy high before the case");
    wait_conversions(1, 20.0);
    d0 = done;
    w0 = wide_done;
    tp = LONG * TCLK;
    tn = LONG * TCLK;

    deadline = $realtime + 100e6;
    while (wide_done < w0 + 2 && $realtime < deadline) #1000;
    check(wide_done >= w0 + 2, "the wide-window copy completed no conversion of long spans");
    check(wide_ptat == 16'hFFFF && wide_ntc == 16'hFFFF,
          $sformatf("wide-window copy: counts %0d and %0d, not saturated", wide_ptat, wide_ntc));
    check(wide_valid === 1'b0, "wide-window copy: valid high on saturated spans");
    check(wide_ovf === 1'b1, "wide-window copy: ovf low after saturated spans");
    check(done == d0, $sformatf("%0d conversion(s) of periods of %0d clocks", done - d0, LONG));
    check(valid === 1'b0 && stall === 1'b0 && ovf === 1'b0,
          $sformatf("valid %b stall %b ovf %b under periods of %0d clocks", valid, stall, ovf, LONG));

    set_row(1);
    wait_conversions(2, 40.0);
    check(wide_ovf === 1'b1, "ovf of the wide-window copy not sticky");
  endtask

  task automatic test_change(logic phase, string pin, logic ten_next, logic [1:0] tsel_next,
                             logic tsel2_next);
    real   t_change;
    int    last, lo, hi;
    string name;
    if (phase) name = "NTC";
    else       name = "PTAT";
    case_name = {pin, " change in the ", name, " phase"};
    wait_phase(phase, 40.0);
    repeat (20) @(posedge tick);
    check(valid === 1'b1, "valid low before the change");
    #(10000.0);

    t_change = $realtime;
    note_change();
    disturb_until = t_change + 700e3;
    aborts_due    = phase;
    ten   = ten_next;
    tsel  = tsel_next;
    tsel2 = tsel2_next;
    #(4 * TCLK);
    check(valid === 1'b0, "valid high 4 clocks after the change");
    check(sel_ntc === 1'b0, "sel_ntc high 4 clocks after the change");

    // the PTAT phase starts again at the first tick after the wait (two or three clocks of synchronizer)
    wait_phase_end(1'b0, test_wait * TCLK / 1e6 + 20.0, last);
    lo = first_after(t_change + test_wait * TCLK) + settle - 1;
    hi = first_after(t_change + (test_wait + 3) * TCLK) + settle - 1;
    if (last >= 0)
      check(last - periods >= lo && last - periods <= hi,
            $sformatf("span from tick %0d, expected %0d to %0d", last - periods, lo, hi));
    wait_conversions(1, 20.0);
    aborts_due = 0;
  endtask

  // The stall aborts the phase it falls in, and the conversion restarts in the PTAT phase.
  task automatic stall_case;
    int  resumed, last;
    real t_last;
    case_name = "stall";
    @(posedge tick);
    check(valid === 1'b1, "valid low before the stall");
    t_last     = sent[sent.size() - 1];
    aborts_due = 1;
    extra.push_back(5000 * TCLK);

    #(t_last + (stall_clocks + 1) * TCLK - $realtime);
    check(stall === 1'b0, $sformatf("stall high %0d clocks after the last tick", stall_clocks + 1));
    check(valid === 1'b0, "valid high in a stall");
    check(sel_ntc === 1'b0, "sel_ntc high in a stall");
    #(3 * TCLK);
    check(stall === 1'b1, $sformatf("stall low %0d clocks after the last tick", stall_clocks + 4));
    @(posedge tick);
    resumed = sent.size() - 1;
    #(4 * TCLK);
    check(stall === 1'b0, "stall high 4 clocks after the ticks came back");

    wait_phase_end(1'b0, 20.0, last);
    if (last >= 0)
      check(last == resumed + settle - 1 + periods,
            $sformatf("PTAT phase ended %0d ticks after the stall, expected %0d", last - resumed + 1,
                      settle + periods));
    wait_conversions(1, 20.0);
    aborts_due = 0;
  endtask

  // Ticks on the clock grid make the periods whole clocks, so the window's bounds are met exactly.
  task automatic window_edges;
    int bad, last;
    case_name = "window edges";
    aligned = 1'b1;
    tp = period_min * TCLK;
    tn = period_max * TCLK;
    wait_conversions(2, 40.0);
    check(valid === 1'b1 && n_ptat == periods * period_min && n_ntc == periods * period_max,
          $sformatf("periods of %0d and %0d clocks: valid %b, counts %0d and %0d", period_min,
                    period_max, valid, n_ptat, n_ntc));

    wait_phase(1'b0, 40.0);
    repeat (10) @(posedge tick);
    extra.push_back((period_min - 1) * TCLK);
    @(posedge tick);
    bad = sent.size() - 1;
    #(4 * TCLK);
    check(valid === 1'b0, $sformatf("valid high after a period of %0d clocks", period_min - 1));
    wait_phase_end(1'b0, 20.0, last);
    if (last >= 0)
      check(last == bad + settle + periods,
            $sformatf("PTAT phase ended %0d ticks after a period of %0d clocks, expected %0d",
                      last - bad, period_min - 1, settle + periods));

    // too long a period in the NTC phase restarts the conversion in the PTAT phase
    wait_phase(1'b1, 40.0);
    repeat (10) @(posedge tick);
    aborts_due = 1;
    extra.push_back((period_max + 1) * TCLK);
    @(posedge tick);
    bad = sent.size() - 1;
    #(4 * TCLK);
    check(valid === 1'b0, $sformatf("valid high after a period of %0d clocks", period_max + 1));
    check(sel_ntc === 1'b0, $sformatf("sel_ntc high after a period of %0d clocks", period_max + 1));
    wait_phase_end(1'b0, 20.0, last);
    if (last >= 0)
      check(last == bad + settle - 1 + periods,
            $sformatf("PTAT phase ended %0d ticks after a period of %0d clocks, expected %0d",
                      last - bad + 1, period_max + 1, settle + periods));
    aborts_due = 0;

    aligned = 1'b0;
    set_row(1);
    wait_conversions(2, 40.0);
  endtask

  // POWER-DOWN AND WAKE-UP
  // en_a follows en after its two synchronizer flops, later than one clock and within two.
  task automatic set_en(logic value);
    en = value;
    #(0.9 * TCLK);
    check(en_a !== value, $sformatf("en_a %b 0.9 clocks after en went %b", en_a, value));
    #(2.1 * TCLK);
    check(en_a === value, $sformatf("en_a %b 3 clocks after en went %b", en_a, value));
    if (!value) check(en2_a === 1'b0, "en2_a high 3 clocks after en fell");
  endtask

  // The first conversion after a wake-up. Its PTAT span starts at the first tick after the wait, and
  // valid rises after the wait, the rest of the ramp then running, PERIODS PTAT periods and SETTLE +
  // PERIODS NTC periods.
  task automatic first_reading(int wait_clocks);
    int  last, first;
    real t_wake, t_valid, spread, lo, hi, p, n;
    bit  of2;
    t_wake = wakes[wakes.size() - 1];
    of2    = ssel === 1'b1;
    p      = of2 ? tp2 : tp;
    n      = of2 ? tn2 : tn;
    wait_phase_end(1'b0, wait_clocks * TCLK / 1e6 + 20.0, last);
    first = first_after(t_wake + wait_clocks * TCLK);
    if (last >= 0)
      check(last - periods == first + settle - 1,
            $sformatf("PTAT span from tick %0d, the first tick after the wait is %0d", last - periods, first));
    wait_conversions(1, 20.0);

    if (tags.size() > 0)
      check(tags[tags.size() - 1] == of2, $sformatf("first conversion of sensor %0d, expected %0d",
                                                    tags[tags.size() - 1] + 1, of2 + 1));

    t_valid = sel_fall;
    spread  = 12.0 * (of2 ? jitter2 : jitter);
    lo = wait_clocks * TCLK + periods * p + (settle + periods) * n - spread;
    hi = (wait_clocks + 4) * TCLK + (settle + periods) * p + (settle + periods) * n + spread;
    check(t_valid - t_wake >= lo && t_valid - t_wake <= hi,
          $sformatf("first valid %0.1f us after en_a rose, expected %0.1f to %0.1f us",
                    (t_valid - t_wake) / 1000.0, lo / 1000.0, hi / 1000.0));
    $display("WAKE %s: first valid %0.1f us after en_a rose, wait %0d clocks", case_name,
             (t_valid - t_wake) / 1000.0, wait_clocks);
  endtask

  // en falls at a point of the conversion, stays low for OFF, and rises again.
  task automatic power_cycle(int point);
    string where[4] = '{"PTAT phase's settle period", "PTAT phase's counting", "NTC phase's settle period",
                        "NTC phase's counting"};
    case_name = {"en low in the ", where[point]};
    case (point)
      0: wait_conversions(1, 40.0);
      1: begin wait_phase(1'b0, 40.0); repeat (20) @(posedge tick); end
      2: wait_phase(1'b1, 40.0);
      3: begin wait_phase(1'b1, 40.0); repeat (20) @(posedge tick); end
    endcase
    #(10000.0);
    check(sel_ntc === (point >= 2) && (dut.nticks == 0) == (point % 2 == 0),
          $sformatf("sel_ntc %b and %0d ticks taken where the case falls", sel_ntc, dut.nticks));
    check(valid === 1'b1, "valid low before en fell");

    aborts_due = point >= 2;
    set_en(1'b0);
    #(2 * TCLK);
    check(valid === 1'b0 && sel_ntc === 1'b0, $sformatf("valid %b sel_ntc %b 5 clocks after en fell",
                                                        valid, sel_ntc));
    #(OFF);
    aborts_due = 0;
    set_en(1'b1);
    first_reading(wake);
  endtask

  // A power-down inside the wake-up wait starts the wait again, late in the wait too.
  task automatic wake_interrupted;
    case_name = "en low inside the wake-up wait";
    wait_conversions(1, 40.0);
    set_en(1'b0);
    #(OFF);
    set_en(1'b1);
    #((300 - 3) * TCLK);
    set_en(1'b0);
    #(100e3);
    set_en(1'b1);
    #((wake - 8) * TCLK);
    set_en(1'b0);
    #(20 * TCLK);
    set_en(1'b1);
    first_reading(wake);
  endtask

  // Entered while running, test mode costs its wait. A wake-up with ten high waits the longer of WAKE and
  // TEST_WAIT, for the pin's 10 pF has discharged into the powered-down level (DR16). Left while powered
  // down, it costs nothing more than the wake-up's wait.
  task automatic wake_test_mode;
    case_name = "wake-up with ten high";
    wait_conversions(1, 40.0);
    #(10000.0);
    note_change();
    disturb_until = $realtime + 700e3;
    ten = 1'b1;
    wait_conversions(2, 40.0);

    set_en(1'b0);
    #(OFF);
    set_en(1'b1);
    first_reading(test_wait > wake ? test_wait : wake);

    case_name = "ten low while powered down";
    set_en(1'b0);
    #(OFF / 2);
    note_change();
    ten = 1'b0;
    #(OFF / 2);
    set_en(1'b1);
    first_reading(wake);
  endtask

  // A tick a clock before the wait's end is not taken, and one just after it is. Ticks rise 100 ns after a
  // clock edge.
  task automatic wake_edge;
    case_name = "tick one clock before the wake-up wait's end";
    wait_conversions(1, 40.0);
    set_en(1'b0);
    #(OFF);
    wake_tick = (wake - 1) * TCLK + 100.0;
    set_en(1'b1);
    first_reading(wake);

    case_name = "tick just after the wake-up wait's end";
    set_en(1'b0);
    #(OFF);
    wake_tick = wake * TCLK + 100.0;
    set_en(1'b1);
    first_reading(wake);
  endtask

  // Ticks of a powered-down ramp are ignored: nothing counted, valid, sel_ntc and stall low.
  task automatic ticks_powered_down;
    case_name = "ticks while powered down";
    wait_phase(1'b0, 40.0);
    repeat (20) @(posedge tick);
    set_en(1'b0);
    pd_ticks  = 0;
    pd_toggle = 1'b1;
    #(OFF);
    pd_toggle = 1'b0;
    check(pd_ticks > OFF / PD_TICK - 10, $sformatf("%0d ticks sent while powered down", pd_ticks));
    set_en(1'b1);
    first_reading(wake);
  endtask

  // TWO SENSORS
  // Each conversion from the index from on must hold the counts of the sensor its tag names.
  task automatic check_tagged(int from);
    real tolerance, expect_p, expect_n, rms;
    int  row;
    for (int k = from; k < tags.size(); k++) begin
      expect_p  = periods * (tags[k] ? tp2 : tp) / TCLK;
      expect_n  = periods * (tags[k] ? tn2 : tn) / TCLK;
      rms       = tags[k] ? jitter2 : jitter;
      row       = tags[k] ? row2 : row1;
      tolerance = 1.0 + 6.0 * $sqrt(2.0) * rms / TCLK;
      check(magnitude(tag_ptat[k] - expect_p) <= tolerance && magnitude(tag_ntc[k] - expect_n) <= tolerance,
            $sformatf("sensor %0d: counts %0d and %0d, nominal %0.1f and %0.1f", tags[k] + 1, tag_ptat[k],
                      tag_ntc[k], expect_p, expect_n));
      $display("CONVERSION sensor %0d at %0d C n_ptat %0d n_ntc %0d nominal %0.1f %0.1f", tags[k] + 1,
               temps[row], tag_ptat[k], tag_ntc[k], expect_p, expect_n);
    end
  endtask

  // Sensor 1 at 27 C and sensor 2 at 70 C in turn, from the end of the conversion running when sensors
  // changes. The tags alternate, and en2_a rises one clock after each NTC phase of sensor 1 begins, falls
  // one clock after each conversion of sensor 2 ends, and has no other edge.
  task automatic in_turn;
    int from, starts, ends, rises, falls, odd;
    case_name = "sensors in turn";
    set_row(1);
    set_row2(2);
    sensors = 2'b11;
    wait_conversions(1, 20.0);
    #(2 * TCLK);
    from   = tags.size();
    starts = ntc1_starts;
    ends   = ends2;
    rises  = rises_after;
    falls  = falls_after;
    odd    = odd_edges;

    wait_conversions(4, 40.0);
    #(2 * TCLK);
    for (int k = from; k < tags.size(); k++)
      if (k > 0 && tags[k] == tags[k - 1])
        check(0, $sformatf("conversions %0d and %0d both of sensor %0d", k - 1, k, tags[k] + 1));
    check_tagged(from);

    case_name = "core 2 in turn";
    check(ntc1_starts - starts >= 2 && ends2 - ends >= 2,
          $sformatf("%0d NTC phases of sensor 1 and %0d conversions of sensor 2", ntc1_starts - starts,
                    ends2 - ends));
    check(rises_after - rises == ntc1_starts - starts,
          $sformatf("en2_a rose one clock after %0d of %0d NTC phases of sensor 1", rises_after - rises,
                    ntc1_starts - starts));
    check(falls_after - falls == ends2 - ends,
          $sformatf("en2_a fell one clock after %0d of %0d conversions of sensor 2", falls_after - falls,
                    ends2 - ends));
    check(odd_edges == odd, $sformatf("%0d other edges of en2_a", odd_edges - odd));
  endtask

  // sensors turns to sensor 2 alone about one tick before an NTC phase of sensor 1 ends, with core 2 down.
  // en2_a rises within three clocks, sensor 2's conversion follows directly, and its PTAT span starts at
  // the first tick WAKE2 clocks after en2_a rose. Ticks of sensor 2 come before that, so the wait is
  // tested. Core 2 then stays up.
  task automatic sensor2_alone;
    int  last, first, from, handover;
    real t_change, t_up;
    case_name = "sensor 2 alone, from late in an NTC phase of sensor 1";
    sensors = 2'b01;
    wait_conversions(2, 40.0);
    check(ssel === 1'b0 && en2_a === 1'b0, $sformatf("ssel %b en2_a %b with sensor 1 alone", ssel, en2_a));
    wait_phase(1'b1, 20.0);
    while (dut.nticks < settle + periods - 2) @(posedge tick);
    #(10000.0);

    t_change = $realtime;
    sensors  = 2'b10;
    #(4 * TCLK);
    check(en2_a === 1'b1 && wakes2[wakes2.size() - 1] > t_change,
          "en2_a not risen 4 clocks after sensors went to sensor 2");
    check(sel_ntc === 1'b1 && ssel === 1'b0, "sensor 1's NTC phase ended by the change of sensors");
    t_up = wakes2[wakes2.size() - 1];
    wait_conversions(1, 20.0);
    check(tags[tags.size() - 1] == 0, "the conversion running at the change was not sensor 1's");
    check(ssel === 1'b1, "ssel low after the change of sensors took effect");
    handover = n_end;

    wait_phase_end(1'b0, 20.0, last);
    first = first_after(t_up + wake2 * TCLK);
    check(first > handover + 1,
          $sformatf("no tick of sensor 2 inside its wait: first tick after it %0d, handover tick %0d", first,
                    handover));
    if (last >= 0)
      check(last - periods == first + settle - 1,
            $sformatf("PTAT span of sensor 2 from tick %0d, the first tick after its wait is %0d",
                      last - periods, first));
    from = tags.size();
    wait_conversions(3, 40.0);
    for (int k = from; k < tags.size(); k++)
      check(tags[k] == 1, $sformatf("conversion %0d of sensor %0d with sensor 2 alone", k, tags[k] + 1));
    check_tagged(from);
    check(en2_a === 1'b1 && wakes2[wakes2.size() - 1] == t_up && downs2[downs2.size() - 1] < t_up,
          "en2_a fell with sensor 2 alone");
  endtask

  // With ten and tsel2 high, en2_a equals en_a from the third clock on, with sensor 1 alone and in turn
  // (test2_bad), and falls with en_a at a power-down. The wake-up after it waits TEST_WAIT.
  task automatic core2_test_mode;
    int from, bad;
    case_name = "ten and tsel2 high";
    bad = test2_bad;
    #(10000.0);
    note_change();
    disturb_until = $realtime + 700e3;
    ten     = 1'b1;
    tsel2   = 1'b1;
    sensors = 2'b01;
    wait_conversions(2, 40.0);
    from = tags.size();
    wait_conversions(1, 20.0);
    sensors = 2'b11;
    wait_conversions(3, 40.0);
    check(tags[from] == 0 && tags[tags.size() - 1] != tags[tags.size() - 2],
          "sensor 1 alone and then in turn not converted");
    check(test2_bad == bad, $sformatf("%0d clocks with en2_a unlike en_a", test2_bad - bad));

    case_name = "en low with ten and tsel2 high";
    wait_phase(1'b1, 40.0);
    while (ssel !== 1'b1) wait_phase(1'b1, 40.0);
    repeat (20) @(posedge tick);
    aborts_due = 1;
    set_en(1'b0);
    #(OFF);
    aborts_due = 0;
    set_en(1'b1);
    check(en2_a === 1'b1 && wakes2[wakes2.size() - 1] == wakes[wakes.size() - 1],
          "en2_a did not rise with en_a");
    first_reading(test_wait > wake ? test_wait : wake);
    check(test2_bad == bad, $sformatf("%0d clocks with en2_a unlike en_a", test2_bad - bad));

    // The change aborts sensor 2's PTAT phase, which starts again after the wait.
    case_name = "ten and tsel2 low";
    #(10000.0);
    check(ssel === 1'b1 && sel_ntc === 1'b0, "sensor 2's PTAT phase not running");
    note_change();
    disturb_until = $realtime + 700e3;
    ten   = 1'b0;
    tsel2 = 1'b0;
    wait_conversions(2, 40.0);
    check(tags[tags.size() - 2] == 1 && tags[tags.size() - 1] == 0,
          "the abort did not restart sensor 2's conversion, in turn with sensor 1");
  endtask

  // en falls in the counting of sensor 2's NTC phase, with sensors in turn. en2_a falls with en_a. After the
  // wake-up sensor 1 converts first, and core 2 stays down until its NTC phase begins. With sensor 2
  // alone, en2_a rises with en_a and the first span waits WAKE2.
  task automatic core2_power_down;
    int n;
    case_name = "en low in sensor 2's conversion";
    sensors = 2'b11;
    wait_phase(1'b1, 40.0);
    while (ssel !== 1'b1) wait_phase(1'b1, 40.0);
    repeat (20) @(posedge tick);
    check(en2_a === 1'b1, "en2_a low in sensor 2's NTC phase");
    aborts_due = 1;
    set_en(1'b0);
    #(OFF);
    aborts_due = 0;
    n = wakes2.size();
    set_en(1'b1);
    check(ssel === 1'b0, "the first conversion after the wake-up not sensor 1's");
    wait_phase(1'b1, wake * TCLK / 1e6 + 20.0);
    check(wakes2.size() == n + 1 && magnitude(wakes2[wakes2.size() - 1] - sel_rise - TCLK) < 1.0,
          $sformatf("%0d rises of en2_a from the wake-up to one clock after sensor 1's NTC phase began",
                    wakes2.size() - n));
    wait_conversions(1, 20.0);
    check(tags[tags.size() - 1] == 0, "the first conversion after the wake-up not sensor 1's");

    // The first ramp ends one clock before the end of core 2's wait, which is longer than WAKE, and its
    // tick must not be taken. In a second wake-up it ends just after the wait, and its tick starts the span.
    case_name = "wake-up with sensor 2 alone, tick one clock before core 2's wait ends";
    sensors = 2'b10;
    wait_conversions(2, 40.0);
    set_en(1'b0);
    #(OFF);
    wake_tick = (wake2 - 1) * TCLK + 100.0;
    set_en(1'b1);
    check(en2_a === 1'b1 && wakes2[wakes2.size() - 1] == wakes[wakes.size() - 1],
          "en2_a did not rise with en_a");
    first_reading(wake2 > wake ? wake2 : wake);

    case_name = "wake-up with sensor 2 alone, tick just after core 2's wait ends";
    set_en(1'b0);
    #(OFF);
    wake_tick = wake2 * TCLK + 100.0;
    set_en(1'b1);
    first_reading(wake2 > wake ? wake2 : wake);

    sensors = 2'b01;
    wait_conversions(2, 40.0);
    check(en2_a === 1'b0 && ssel === 1'b0, $sformatf("en2_a %b ssel %b back on sensor 1 alone", en2_a, ssel));
  endtask

  task automatic summary;
    $display("SUMMARY tacora_seq_tb checks=%0d failures=%0d", checks, fails);
  endtask

  // SEQUENCE
  initial begin : cases
    periods      = dut.PERIODS;
    settle       = dut.SETTLE;
    period_min   = dut.PERIOD_MIN;
    period_max   = dut.PERIOD_MAX;
    test_wait    = dut.TEST_WAIT;
    wake         = dut.WAKE;
    wake2        = dut.WAKE2;
    stall_clocks = 2 ** dut.STALL_LOG2;

    foreach (temps[k]) begin
      real ptat, ntc, rms;
      if (!$value$plusargs($sformatf("ptat_%0d=%%f", temps[k]), ptat) ||
          !$value$plusargs($sformatf("ntc_%0d=%%f", temps[k]), ntc) ||
          !$value$plusargs($sformatf("jitter_%0d=%%f", temps[k]), rms)) begin
        $display("ERROR plusargs ptat_%0d, ntc_%0d and jitter_%0d are needed", temps[k], temps[k],
                 temps[k]);
        $finish(0);
      end
      ptat_us[k]    = ptat;
      ntc_us[k]     = ntc;
      jitter_row[k] = rms;
    end
    if (!$value$plusargs("seed=%d", seed)) begin
      $display("ERROR plusarg seed is needed");
      $finish(0);
    end
    set_row(1);
    set_row2(2);

    #(20000.0);
    check(en_a === 1'b0, "en_a high in reset with en high");
    rst_n = 1'b1;
    armed = 1'b1;

    case_name = "first reading after reset";
    first_reading(wake);
    normal(1);
    normal(0);
    normal(2);
    set_row(1);
    tick_gap();
    burst();
    long_span();
    test_change(1'b0, "ten", 1'b1, 2'b00, 1'b0);
    test_change(1'b1, "tsel", 1'b1, 2'b01, 1'b0);
    test_change(1'b0, "tsel", 1'b1, 2'b10, 1'b0);
    test_change(1'b1, "tsel2", 1'b1, 2'b10, 1'b1);
    test_change(1'b0, "tsel2", 1'b1, 2'b10, 1'b0);
    test_change(1'b1, "ten", 1'b0, 2'b10, 1'b0);
    stall_case();
    window_edges();
    for (int point = 0; point < 4; point++) power_cycle(point);
    wake_interrupted();
    wake_edge();
    wake_test_mode();
    ticks_powered_down();
    in_turn();
    sensor2_alone();
    core2_test_mode();
    core2_power_down();

    case_name = "end";
    check(ovf === 1'b0, "ovf high");
    check(test2_bad == 0, $sformatf("%0d clocks with ten and tsel2 high and en2_a unlike en_a", test2_bad));
    summary();
    $finish(0);
  end

  initial begin : limit
    #(LIMIT);
    fail("simulated time limit reached");
    summary();
    $finish(0);
  end
endmodule

`timescale 1ns/1ps
// ============================================================================
// logic_tester : tester-mode cases on docslice_ctrl and the model
// ============================================================================
// One corner: docslice_ctrl drives the model's code and reads its out as comp,
// with the inputs shorted to the common mode (test = 1). Each case draws a
// sample's untrimmed offsets and a temperature, resets, loads a stored code
// through sdi with test = 0, shifts a code into sr with test = 1 and runs a
// search, then reads the result on sdo. The bench clocks the tester's pins on
// the falling edge and reads the outputs there, as tb/function_tester.sv does.
//
// The bench follows the search clock by clock: the code changes every SETTLE
// clocks, and each decision must take the model's out as it was SETTLE - 2
// clocks after the code changed. A decision whose overdrive is below half of
// the table's smallest step at that temperature is not timed: its outcome
// cannot move the result further than one step from the optimum.
module logic_tester #(
  parameter        CORNER = "tt",
  parameter        PARAMS = "model/params/tt.txt",
  parameter int    CASES  = 300,
  parameter int    SEED   = 1
) (
  output int   failures,
  output logic finished
);

  localparam int  SETTLE        = 20;     // clocks a decision
  localparam int  LEVELS        = 128;
  localparam int  ALIGN_CASES   = 4;      // first trial at the smallest overdrive
  localparam int  BEYOND_EVERY  = 25;     // one case in 25 beyond the trim range
  localparam real SIGMA_ROOM_MV = 5.0;    // untrimmed offset at 27 C
  localparam real SIGMA_DRIFT_MV = 1.0;   // its change to -40 and 125 C

  // ---------------------------------------------------------------- failure kinds
  localparam int F_CODE   = 0;            // result against the optimum
  localparam int F_SDO    = 1;            // shift-out
  localparam int F_LOAD   = 2;            // sdi load with test = 0
  localparam int F_RESET  = 3;            // reset during a search
  localparam int F_TEST   = 4;            // test falling during a search
  localparam int F_START  = 5;            // start held high
  localparam int F_TIMING = 6;            // decision period, sample point, settling
  localparam int KINDS    = 7;

  // ---------------------------------------------------------------- pins
  logic       clk = 1'b0;
  logic       rst_n, test, start, sdi;
  logic       comp;
  logic [6:0] code;
  logic       sdo, done;
  real        vinp, vinn, temp_c;
  real        cold_mv, room_mv, hot_mv;

  docslice_ctrl #(.SETTLE(SETTLE)) dut (
    .clk, .rst_n, .test, .start, .sdi, .comp, .code, .sdo, .done
  );

  docslice_model #(.PARAMS(PARAMS)) model (
    .vinp, .vinn, .temp_c,
    .untrimmed_cold_mv(cold_mv), .untrimmed_room_mv(room_mv), .untrimmed_hot_mv(hot_mv),
    .step_scale_neg(1.0), .step_scale_pos(1.0),
    .code, .out(comp)
  );

  // ---------------------------------------------------------------- clock
  // the period changes between cases only, at a falling edge
  real period_ns = 100.0;
  always #(period_ns / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- bookkeeping
  int    seed;
  int    failed [KINDS];
  int    case_index;
  int    cases_fast, cases_beyond, searches, timed, near_trip, near_unsettled;
  int    level_low, level_high;
  logic  comp_at_edge;
  real   half_step_mv;

  function automatic string kind_name(input int kind);
    case (kind)
      F_CODE:   return "code";
      F_SDO:    return "sdo";
      F_LOAD:   return "load";
      F_RESET:  return "reset";
      F_TEST:   return "test";
      F_START:  return "start";
      default:  return "timing";
    endcase
  endfunction

  task automatic fail(input int kind, input string text);
    failed[kind] += 1;
    failures += 1;
    $display("dbg %0s case %0d (%0.0f MHz, %.1f C, untrimmed %.3f/%.3f/%.3f mV) %0s: %0s",
             CORNER, case_index, 1000.0 / period_ns, temp_c, cold_mv, room_mv, hot_mv,
             kind_name(kind), text);
  endtask

  // ---------------------------------------------------------------- draws
  function automatic real uniform();
    return real'($unsigned($random(seed))) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = 1.0 - uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic logic [6:0] random_code();
    return 7'($unsigned($random(seed)));
  endfunction

  function automatic logic random_bit();
    return 1'($unsigned($random(seed)));
  endfunction

  // ---------------------------------------------------------------- level and code
  function automatic logic [6:0] sm(input int level);
    logic [6:0] i;
    i = 7'(level);
    return {~i[6], i[6] ? i[5:0] : ~i[5:0]};
  endfunction

  function automatic int level_of(input logic [6:0] c);
    return c[6] ? 63 - int'(c[5:0]) : 64 + int'(c[5:0]);
  endfunction

  function automatic string code_text(input logic [6:0] c);
    return $sformatf("%0s%0d", c[6] ? "-" : "+", c[5:0]);
  endfunction

  // ---------------------------------------------------------------- model's offsets
  function automatic real offset(input int level);
    return model.offset_mv(level, temp_c, cold_mv, room_mv, hot_mv);
  endfunction

  // half of the smallest step between adjacent levels at temperature t
  function automatic real half_step_at(input real t);
    real smallest, step;
    smallest = 1.0e9;
    for (int i = 0; i < LEVELS - 1; i++) begin
      step = model.nominal_offset_mv(i, t) - model.nominal_offset_mv(i + 1, t);
      if (step < smallest)
        smallest = step;
    end
    return smallest / 2.0;
  endfunction

  // ---------------------------------------------------------------- one clock
  // comp_at_edge is comp at the rising edge, as the synchroniser's first
  // flop takes it; the task returns at the falling edge after it.
  task automatic step();
    @(posedge clk);
    comp_at_edge = comp;
    @(negedge clk);
    sdi = random_bit();
  endtask

  task automatic steps(input int count);
    repeat (count) step();
  endtask

  // seven bits on sdi, MSB first, one a clock
  task automatic shift_in(input logic [6:0] value);
    for (int k = 6; k >= 0; k--) begin
      sdi = value[k];
      @(posedge clk);
      comp_at_edge = comp;
      @(negedge clk);
    end
    sdi = random_bit();
  endtask

  // ---------------------------------------------------------------- stored code load
  task automatic load(input logic [6:0] value);
    test = 1'b0;
    shift_in(value);
    start = 1'b1;
    step();
    if (code !== value)
      fail(F_LOAD, $sformatf("code %b after the load, %b shifted in", code, value));
    step();
    start = 1'b0;
    steps(3);
    if (code !== value)
      fail(F_LOAD, $sformatf("code %b three clocks after the load of %b", code, value));
  endtask

  // ---------------------------------------------------------------- search
  // variant 0: start high for two clocks; 1: start held high; 2: test falls
  // for edge interrupt_at; 3: reset asserted before edge interrupt_at.
  // Edge 0 is the one at which start rises; the search ends at edge
  // 7 * SETTLE. ended is 0 when no result is to be read.
  task automatic search(input int variant, input int interrupt_at, input logic [6:0] held,
                        output logic ended, output logic [6:0] result);
    logic [6:0] lvl, trial;
    logic       following, sampled, target, ok;
    int         edge_count;
    real        vos, vod, need_ns, have_ns;

    ended = 1'b0;
    result = 7'd0;
    searches += 1;
    start = 1'b1;
    step();
    edge_count = 0;
    following = 1'b1;
    lvl = 7'd0;
    if (code !== sm(64) || done !== 1'b0) begin
      fail(F_TIMING, $sformatf("code %b, done %b at the start edge; trial level 64 expected",
                               code, done));
      following = 1'b0;
    end

    for (int b = 6; b >= 0 && following; b--) begin
      trial = lvl | (7'd1 << b);
      sampled = 1'bx;
      for (int k = 1; k <= SETTLE && following; k++) begin
        if (variant != 1 && edge_count + 1 == 2)
          start = 1'b0;
        if (edge_count + 1 == interrupt_at && variant == 2) begin
          interrupt_by_test(held);
          return;
        end
        if (edge_count + 1 == interrupt_at && variant == 3) begin
          interrupt_by_reset();
          return;
        end
        step();
        edge_count += 1;
        if (k == SETTLE - 2)
          sampled = comp_at_edge;
        if (k < SETTLE && (code !== sm(trial) || done !== 1'b0)) begin
          fail(F_TIMING, $sformatf("code %b, done %b %0d clocks after trial level %0d; the code holds %0d clocks",
                                   code, done, k, trial, SETTLE));
          following = 1'b0;
        end
      end
      if (!following)
        break;

      // settling of this decision
      vos = offset(trial);
      vod = (vos < 0.0) ? -vos : vos;
      target = (vos < 0.0);
      if (vod >= half_step_mv) begin
        timed += 1;
        need_ns = model.dac_settle_ns + model.delay_ns(vod, target);
        have_ns = (SETTLE - 2) * period_ns;
        if (need_ns >= have_ns || sampled !== target)
          fail(F_TIMING, $sformatf("level %0d, overdrive %.4f mV: out %b at the sample, %b settled; needs %.1f ns of %.1f ns",
                                   trial, vod, sampled, target, need_ns, have_ns));
      end else begin
        near_trip += 1;
        if (sampled !== target)
          near_unsettled += 1;
      end

      // the decision takes comp as sampled SETTLE - 2 clocks after the change
      lvl = sampled ? lvl : trial;
      if (b > 0)
        ok = (code === sm(lvl | (7'd1 << (b - 1)))) && (done === 1'b0);
      else
        ok = (code === sm(lvl)) && (done === 1'b1);
      if (!ok) begin
        fail(F_TIMING, $sformatf("after bit %0d, out %b %0d clocks after the change: code %b (level %0d), done %b; level %0d expected",
                                 b, sampled, SETTLE - 2, code, level_of(code), done,
                                 b > 0 ? lvl | (7'd1 << (b - 1)) : lvl));
        following = 1'b0;
      end
    end

    // after a departure, wait for done to read what the logic gives
    if (!following) begin
      for (int k = 0; k < 8 * SETTLE && done !== 1'b1; k++)
        step();
      if (done !== 1'b1) begin
        fail(F_TIMING, "done did not rise");
        start = 1'b0;
        return;
      end
    end
    ended = 1'b1;
    result = code;
  endtask

  // test falls: the search ends with done low and the code that the DAC
  // held at the start edge back on it
  task automatic interrupt_by_test(input logic [6:0] held);
    test = 1'b0;
    start = 1'b0;
    step();
    if (code !== held || done !== 1'b0)
      fail(F_TEST, $sformatf("code %b, done %b after test fell; %b held, done low expected",
                             code, done, held));
    for (int k = 0; k < 2 * SETTLE; k++) begin
      step();
      if (code !== held || done !== 1'b0) begin
        fail(F_TEST, $sformatf("code %b, done %b %0d clocks after test fell; %b held",
                               code, done, k + 1, held));
        break;
      end
    end
    test = 1'b1;
  endtask

  // every output at its reset value
  task automatic check_reset(input string when);
    if (code !== 7'd0 || sdo !== 1'b0 || done !== 1'b0)
      fail(F_RESET, $sformatf("code %b, sdo %b, done %b %s", code, sdo, done, when));
  endtask

  // reset: every output to its reset value at once, and while it is held
  task automatic interrupt_by_reset();
    rst_n = 1'b0;
    start = 1'b0;
    #1;
    check_reset("at reset during a search");
    steps(2);
    check_reset("two clocks into reset");
    rst_n = 1'b1;
    step();
  endtask

  // ---------------------------------------------------------------- result checks
  task automatic shift_out(input logic [6:0] result);
    logic [6:0] read;
    for (int k = 6; k >= 0; k--) begin
      read[k] = sdo;
      if (code !== result) begin
        fail(F_SDO, $sformatf("code moved from %b to %b during the shift-out", result, code));
        break;
      end
      if (k > 0)
        step();
    end
    if (read !== result)
      fail(F_SDO, $sformatf("%b on sdo, %b on the DAC", read, result));
  endtask

  task automatic check_result(input logic [6:0] result);
    int  level, best;
    real vos, best_abs;
    best = 0;
    best_abs = 1.0e9;
    for (int i = 0; i < LEVELS; i++) begin
      vos = offset(i);
      if ((vos < 0.0 ? -vos : vos) < best_abs) begin
        best_abs = (vos < 0.0) ? -vos : vos;
        best = i;
      end
    end
    level = level_of(result);
    if (offset(LEVELS - 1) >= half_step_mv || offset(0) <= -half_step_mv)
      cases_beyond += 1;
    else begin
      if (level < level_low)  level_low = level;
      if (level > level_high) level_high = level;
    end
    if (offset(LEVELS - 1) >= half_step_mv) begin
      if (level != LEVELS - 1)
        fail(F_CODE, $sformatf("beyond the range (%.3f mV at level 127): level %0d, end level 127 expected",
                               offset(LEVELS - 1), level));
    end else if (offset(0) <= -half_step_mv) begin
      if (level != 0)
        fail(F_CODE, $sformatf("beyond the range (%.3f mV at level 0): level %0d, end level 0 expected",
                               offset(0), level));
    end else if (level > best + 1 || level < best - 1)
      fail(F_CODE, $sformatf("level %0d (%.3f mV), optimum %0d (%.3f mV) at %.1f C",
                             level, offset(level), best, offset(best), temp_c));
  endtask

  // ---------------------------------------------------------------- one case
  task automatic run_case(input int index);
    int         variant, interrupt_at;
    logic       fast, ended;
    logic [6:0] stored, loaded, result;
    real        drift, reach, vod, rise_ns;

    case_index = index;

    // sample, temperature, clock
    fast = (uniform() < 0.25);
    temp_c = -40.0 + 165.0 * uniform();
    room_mv = model.nominal_room_mv + SIGMA_ROOM_MV * gauss();
    drift = room_mv - model.nominal_room_mv;
    cold_mv = model.nominal_cold_mv + drift + SIGMA_DRIFT_MV * gauss();
    hot_mv  = model.nominal_hot_mv  + drift + SIGMA_DRIFT_MV * gauss();

    // beyond the trim range: 2 to 10 mV past the end level's trim
    if (index % BEYOND_EVERY == BEYOND_EVERY / 2) begin
      reach = model.offset_mv(0, temp_c, 0.0, 0.0, 0.0);
      if (-model.offset_mv(LEVELS - 1, temp_c, 0.0, 0.0, 0.0) > reach)
        reach = -model.offset_mv(LEVELS - 1, temp_c, 0.0, 0.0, 0.0);
      room_mv = (random_bit() ? 1.0 : -1.0) * (reach + 2.0 + 8.0 * uniform());
      cold_mv = room_mv;
      hot_mv = room_mv;
    end
    loaded = random_code();
    variant = (index % 8 == 3) ? 1 : (index % 8 == 5) ? 2 : (index % 8 == 6) ? 3 : 0;
    interrupt_at = 2 + $unsigned($random(seed)) % (7 * SETTLE - 2);

    // Near-trip cases: level 0 on the DAC leaves out low, and the first
    // trial, level 64, lies vod below the trip, vod chosen so that out would
    // rise half a clock after the edge at which comp is sampled. With the
    // fitted tables that vod is below the model's 0.01 mV floor, so out rises
    // earlier and these cases test a first decision at the smallest
    // overdrive the model takes (design notes, section 1.20).
    if (index < ALIGN_CASES) begin
      fast = index % 2;
      variant = 0;
      loaded = sm(0);
      rise_ns = (SETTLE - 1.5) * (fast ? 50.0 : 100.0) - model.dac_settle_ns;
      if (rise_ns <= model.rise_t0_ns + 1.0) begin
        fail(F_TIMING, "no overdrive makes out rise between the sample edges: the DAC settles too slowly");
        vod = 1.0;
      end else
        vod = model.rise_q_nsmv / (rise_ns - model.rise_t0_ns);
      room_mv = -vod - model.offset_mv(64, temp_c, 0.0, 0.0, 0.0);
      cold_mv = room_mv;
      hot_mv = room_mv;
    end

    if (fast)
      cases_fast += 1;
    period_ns = fast ? 50.0 : 100.0;
    vinp = 0.9 + 0.2 * uniform();
    vinn = vinp;
    half_step_mv = half_step_at(temp_c);

    // reset, then the stored code through sdi
    rst_n = 1'b0;
    test = 1'b0;
    start = 1'b0;
    #1;
    check_reset("at the case's reset");
    steps(2);
    rst_n = 1'b1;
    step();
    load(loaded);

    // test mode: a code into sr, the model settled, then the search
    test = 1'b1;
    steps((2000.0 / period_ns) + 1);
    stored = random_code();
    shift_in(stored);
    search(variant, interrupt_at, loaded, ended, result);

    // after an interrupted search, a new one on the same sample
    if (variant >= 2) begin
      steps(2);
      stored = random_code();
      shift_in(stored);
      search(0, 0, stored, ended, result);
    end

    if (ended) begin
      shift_out(result);
      check_result(result);
      steps(variant == 1 ? 2 * SETTLE : 2);
      if (code !== result || done !== 1'b1)
        fail(variant == 1 ? F_START : F_TIMING,
             $sformatf("code %b, done %b after the search; %b, done high expected",
                       code, done, result));
    end
    start = 1'b0;
    step();
  endtask

  // ---------------------------------------------------------------- run
  initial begin
    int  fd;
    real worst_ns, worst_half, half, delay, fast_have_ns;

    failures = 0;
    finished = 1'b0;
    seed = SEED;
    foreach (failed[k])
      failed[k] = 0;
    cases_fast = 0;
    cases_beyond = 0;
    searches = 0;
    timed = 0;
    near_trip = 0;
    near_unsettled = 0;
    level_low = LEVELS;
    level_high = -1;
    rst_n = 1'b0;
    test = 1'b0;
    start = 1'b0;
    sdi = 1'b0;
    vinp = 1.0;
    vinn = 1.0;
    temp_c = 27.0;
    cold_mv = 0.0;
    room_mv = 0.0;
    hot_mv = 0.0;

    fd = $fopen(PARAMS, "r");
    if (fd == 0)
      $fatal(1, "logic_tester %0s: cannot open %0s", CORNER, PARAMS);
    $fclose(fd);
    #1;

    // worst decision over the table: half the smallest step, 20 MHz
    worst_ns = 0.0;
    worst_half = 1.0e9;
    for (int t = -40; t <= 125; t++) begin
      half = half_step_at(real'(t));
      if (half < worst_half)
        worst_half = half;
      delay = model.delay_ns(half, 1'b1);
      if (model.delay_ns(half, 1'b0) > delay)
        delay = model.delay_ns(half, 1'b0);
      if (model.dac_settle_ns + delay > worst_ns)
        worst_ns = model.dac_settle_ns + delay;
    end
    fast_have_ns = (SETTLE - 2) * 50.0;
    if (worst_ns >= fast_have_ns)
      fail(F_TIMING, $sformatf("worst decision over the table needs %.1f ns, %.1f ns at 20 MHz",
                               worst_ns, fast_have_ns));

    @(negedge clk);
    for (int n = 0; n < CASES; n++)
      run_case(n);

    $display("%0s: %0d cases (%0d at 20 MHz, %0d beyond the trim range at their temperature), %0d searches, levels %0d..%0d within the range (codes %0s..%0s)",
             CORNER, CASES, cases_fast, cases_beyond, searches, level_low, level_high,
             code_text(sm(level_low)), code_text(sm(level_high)));
    $display("%0s: %0d decisions timed, %0d near the trip not timed (%0d of them unsettled at the sample); worst over the table %.1f ns (half step %.4f mV) of %.1f ns at 20 MHz",
             CORNER, timed, near_trip, near_unsettled, worst_ns, worst_half, fast_have_ns);
    $display("%0s: failures %0d (code %0d, sdo %0d, load %0d, reset %0d, test %0d, start %0d, timing %0d)",
             CORNER, failures, failed[F_CODE], failed[F_SDO], failed[F_LOAD], failed[F_RESET],
             failed[F_TEST], failed[F_START], failed[F_TIMING]);
    finished = 1'b1;
  end

endmodule

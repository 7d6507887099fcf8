// Logic bench of dac_cal in the real-number model, with comparator decisions injected where needed.

`timescale 1ns / 1ps

module logic_tb;

  localparam int RUN_CLOCKS = 208;
  localparam int BUFFER_CLOCKS = 104;
  localparam int RANGE_FAIL_CLOCKS = 26;
  localparam int RETRY_CLOCKS = 128;
  localparam int START_CLOCKS = 3;
  localparam int RUN_STROBES = 64;
  localparam int BUFFER_STROBES = 32;
  localparam int RANGE_FAIL_STROBES = 8;
  localparam int IDLE_CLOCKS = 16;
  localparam int FIRST_STROBE_CLOCKS = 4;
  localparam int WAKE_CLOCKS = 67;
  localparam int STOP_CLOCKS = 3;
  localparam int MID_TAP = 16;
  localparam int CLOCK_NS = 200;
  localparam int SETTLE_MIN_CLOCKS = 3;
  localparam logic [5:0] MID_CODE = 6'b100000;

  logic clk = 1'b0;
  logic rst_n;
  logic cal_start = 1'b0;
  logic en = 1'b1;
  logic [9:0] code = 10'd512;
  real vout;
  logic cal_busy, cal_fail;

  dac_model dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .en(en),
      .code(code),
      .vout(vout),
      .cal_busy(cal_busy),
      .cal_fail(cal_fail)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // tallies
  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;
  string scenario;
  int scenario_checks;
  int scenario_failures;

  // injected comparator: one vote per strobe, 50 ns after it as in the model
  logic injected = 1'b0;
  logic [63:0] votes = '0;
  int vote_index = 0;
  int strobes = 0;

  always @(posedge dut.strobe) begin
    strobes++;
    injected <= #50 votes[vote_index%64];
    vote_index++;
  end

  always @(posedge dut.cal_busy or negedge rst_n) vote_index = 0;

  // shortest wait from en rising, or reset released with en high, to the next strobe
  realtime wake_from = -1.0;
  realtime wake_shortest = -1.0;

  always @(posedge en) wake_from = $realtime;
  always @(negedge en) wake_from = -1.0;
  always @(posedge rst_n) if (en === 1'b1) wake_from = $realtime;

  always @(posedge dut.strobe) begin
    if (wake_from >= 0.0 && (wake_shortest < 0.0 || $realtime - wake_from < wake_shortest))
      wake_shortest = $realtime - wake_from;
    wake_from = -1.0;
  end

  // settle interval before each strobe
  // Every change counts, in a run or not, because the edge that starts a run raises busy and can
  // lower sel_b at the same time. The check waits 1 ns after the strobe rises, so that a change on
  // the same clock edge is seen whichever of the two events runs first.
  realtime last_change = -1.0e9;
  string last_changed = "nothing";
  realtime settle_shortest = -1.0;
  int settle_strobes = 0;

  task automatic note_change(input string name);
    last_change = $realtime;
    last_changed = name;
  endtask

  always @(dut.fsm.trim_a) note_change("trim_a");
  always @(dut.fsm.trim_b) note_change("trim_b");
  always @(dut.fsm.sel_b) note_change("sel_b");

  always @(posedge dut.fsm.strobe) begin
    realtime rise_time;
    realtime interval;
    rise_time = $realtime;
    #1;
    interval = rise_time - last_change;
    settle_strobes++;
    if (settle_shortest < 0.0 || interval < settle_shortest) settle_shortest = interval;
    if (interval < SETTLE_MIN_CLOCKS * CLOCK_NS) begin
      failures++;
      scenario_failures++;
      $display("FAIL %s: strobe at %.0f ns only %.1f clocks after %s changed, at least %0d needed", scenario,
               rise_time, interval / CLOCK_NS, last_changed, SETTLE_MIN_CLOCKS);
    end
  end

  // watchdog
  initial begin
    #5_000_000;
    $fatal(1, "logic_tb: watchdog at %0t", $time);
  end

  function automatic void check(input string what, input logic signed [31:0] got, input logic signed [31:0] want);
    checks++;
    scenario_checks++;
    if (got !== want) begin
      failures++;
      scenario_failures++;
      $display("FAIL %s: %s is %0d, expected %0d (%0d ns)", scenario, what, got, want, $time);
    end
  endfunction

  task automatic begin_scenario(input string name);
    scenario = name;
    scenario_checks = 0;
    scenario_failures = 0;
  endtask

  task automatic end_scenario();
    $display("# %s: %0d checks, %0d failed", scenario, scenario_checks, scenario_failures);
  endtask

  // reference from the core's parameters
  function automatic real trimmed_offset(input logic side_b, input logic [5:0] word);
    real offset = side_b ? dut.core.offset_b[MID_TAP] : dut.core.offset_a[MID_TAP];
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (word[bit_index])
        offset += side_b ? dut.core.step_b[bit_index][MID_TAP] : dut.core.step_a[bit_index][MID_TAP];
    return offset;
  endfunction

  // The fine string loads each buffer by about 0.1 % of the difference between the two, which the
  // reference leaves out, so every trial has to clear the threshold by 50 uV.
  function automatic logic [5:0] ideal_word(input logic side_b);
    logic [5:0] word = '0;
    logic [5:0] trial;
    real margin;
    int close = 0;
    if (trimmed_offset(side_b, 6'b000000) > dut.core.comp_offset ||
        trimmed_offset(side_b, 6'b111111) <= dut.core.comp_offset)
      return MID_CODE;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = word | (6'b000001 << bit_index);
      margin = trimmed_offset(side_b, trial) - dut.core.comp_offset;
      if (margin < 50e-6 && margin > -50e-6) close++;
      if (margin <= 0.0) word = trial;
    end
    check(side_b ? "reference trials within 50 uV, B" : "reference trials within 50 uV, A", close, 0);
    return word;
  endfunction

  // reference from injected votes: range low, range high, then bits 5 to 0, four votes a step
  function automatic logic [5:0] voted_word(input logic [31:0] buffer_votes);
    int highs[8];
    logic [5:0] word = '0;
    // counted by hand because $countones of a part-select miscounts in Icarus 13
    for (int step = 0; step < 8; step++) begin
      highs[step] = 0;
      for (int vote = 0; vote < 4; vote++) highs[step] += buffer_votes[4*step+vote];
    end
    if (highs[0] >= 2 || highs[1] < 2) return MID_CODE;
    for (int bit_index = 5; bit_index >= 0; bit_index--) if (highs[7-bit_index] < 2) word[bit_index] = 1'b1;
    return word;
  endfunction

  // votes in time order, spaces ignored
  function automatic logic [31:0] parse_votes(input string text);
    logic [31:0] result = '0;
    int count = 0;
    for (int index = 0; index < text.len(); index++) begin
      if (text[index] == "0" || text[index] == "1") begin
        result[count] = text[index] == "1";
        count++;
      end
    end
    if (count != 32) $fatal(1, "logic_tb: %0d votes in '%s'", count, text);
    return result;
  endfunction

  function automatic void set_votes(input string buffer_a, input string buffer_b);
    votes = {parse_votes(buffer_b), parse_votes(buffer_a)};
  endfunction

  // trim steps a few per cent off binary, unlike between the buffers
  function automatic void set_steps();
    real scale_a[6] = '{0.97, 1.03, 0.99, 1.02, 0.98, 1.015};
    real scale_b[6] = '{1.04, 0.97, 1.02, 0.985, 1.01, 0.98};
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      dut.core.step_a[bit_index][MID_TAP] = 0.375e-3 * (1 << bit_index) * scale_a[bit_index];
      dut.core.step_b[bit_index][MID_TAP] = 0.375e-3 * (1 << bit_index) * scale_b[bit_index];
    end
  endfunction

  function automatic void set_offsets(input real offset_a, input real offset_b, input real comp_offset);
    dut.core.offset_a[MID_TAP] = offset_a;
    dut.core.offset_b[MID_TAP] = offset_b;
    dut.core.comp_offset = comp_offset;
  endfunction

  // reset values: cal and busy high, trims at mid-code, the rest low
  function automatic void check_reset(input string when);
    logic [16:0] outputs = {
      dut.fsm.cal, dut.fsm.sel_b, dut.fsm.strobe, dut.fsm.trim_a, dut.fsm.trim_b, dut.fsm.busy, dut.fsm.fail
    };
    for (int index = 0; index < 17; index++) if ($isunknown(outputs[index])) reset_unknowns++;
    check({when, ", cal"}, dut.fsm.cal, 1);
    check({when, ", sel_b"}, dut.fsm.sel_b, 0);
    check({when, ", strobe"}, dut.fsm.strobe, 0);
    check({when, ", trim_a"}, dut.fsm.trim_a, MID_CODE);
    check({when, ", trim_b"}, dut.fsm.trim_b, MID_CODE);
    check({when, ", busy"}, dut.fsm.busy, 1);
    check({when, ", fail"}, dut.fsm.fail, 0);
  endfunction

  task automatic pulse_start();
    #37 cal_start = 1'b1;
    #200 cal_start = 1'b0;
  endtask

  task automatic raise_en();
    #37 en = 1'b1;
  endtask

  task automatic drop_en();
    #37 en = 1'b0;
  endtask

  // Every run is entered at the falling clock edge after the edge that starts it (or after the
  // release of reset), and edges are counted from there. With hold set, cal_start is raised and
  // left high.
  task automatic start_run(input logic hold = 1'b0);
    int clocks = 0;
    int rise = -1;
    fork
      if (hold) #37 cal_start = 1'b1;
      else pulse_start();
      while (rise < 0 && clocks < 8) begin
        @(negedge clk);
        clocks++;
        if (dut.fsm.busy === 1'b1) rise = clocks;
      end
    join
    check("busy rise after cal_start, clocks", rise, START_CLOCKS);
  endtask

  // The run proper starts after wake clocks of WAIT, in which busy is already high.
  task automatic check_run(input logic [5:0] word_a, input logic [5:0] word_b, input int wake = 0);
    int clocks = 0;
    int fall = -1;
    int sel_b_rise = -1;
    int first_strobe_clock = -1;
    int cal_differs = 0;
    int first_strobe = strobes;
    logic [5:0] trim_a_after_a = 'x;
    while (fall < 0 && clocks < 2 * RUN_CLOCKS + wake) begin
      @(negedge clk);
      clocks++;
      if (dut.fsm.cal !== dut.fsm.busy) cal_differs++;
      if (sel_b_rise < 0 && dut.fsm.sel_b === 1'b1) sel_b_rise = clocks;
      if (first_strobe_clock < 0 && strobes != first_strobe) first_strobe_clock = clocks;
      if (clocks == BUFFER_CLOCKS + wake) trim_a_after_a = dut.fsm.trim_a;
      if (dut.fsm.busy !== 1'b1) fall = clocks;
    end
    check("first strobe, clocks", first_strobe_clock, FIRST_STROBE_CLOCKS + wake);
    check("busy fall, clocks", fall, RUN_CLOCKS + wake);
    check("sel_b rise, clocks", sel_b_rise, BUFFER_CLOCKS + wake);
    check("trim_a after buffer A", trim_a_after_a, word_a);
    check("trim_a", dut.fsm.trim_a, word_a);
    check("trim_b", dut.fsm.trim_b, word_b);
    check("fail", dut.fsm.fail, 0);
    check("strobes", strobes - first_strobe, RUN_STROBES);
    check("clocks with cal unlike busy", cal_differs, 0);
    check_idle(IDLE_CLOCKS, word_a, word_b);
  endtask

  task automatic check_idle(input int length, input logic [5:0] word_a, input logic [5:0] word_b,
                            input logic fail = 1'b0);
    int first_strobe = strobes;
    int changes = 0;
    int busy_rises = 0;
    logic busy_last = dut.fsm.busy;
    repeat (length) begin
      @(negedge clk);
      if ({dut.fsm.busy, dut.fsm.fail, dut.fsm.trim_a, dut.fsm.trim_b} !== {1'b0, fail, word_a, word_b}) changes++;
      if (dut.fsm.busy === 1'b1 && busy_last !== 1'b1) busy_rises++;
      busy_last = dut.fsm.busy;
    end
    check("idle clocks with a change", changes, 0);
    check("busy rises in idle", busy_rises, 0);
    check("strobes in idle", strobes - first_strobe, 0);
  endtask

  // A request held back until the bias is up: busy and cal high, no strobe, nothing else moves
  task automatic check_waiting(input int length, input logic [5:0] word_a, input logic [5:0] word_b,
                               input logic fail = 1'b0);
    int first_strobe = strobes;
    int changes = 0;
    repeat (length) begin
      @(negedge clk);
      if ({dut.fsm.cal, dut.fsm.busy, dut.fsm.fail, dut.fsm.trim_a, dut.fsm.trim_b} !== {2'b11, fail, word_a, word_b})
        changes++;
    end
    check("waiting clocks with a change", changes, 0);
    check("strobes while waiting", strobes - first_strobe, 0);
  endtask

  // en dropped in a run, 37 ns after the falling clock edge that this task starts from: the run
  // ends with both words at mid-code and fail high, and nothing restarts it
  task automatic check_stop();
    int clocks = 0;
    int fall = -1;
    int first_strobe;
    int changes = 0;
    int busy_clocks = 0;
    drop_en();
    while (fall < 0 && clocks < 2 * STOP_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (dut.fsm.busy !== 1'b1) fall = clocks;
    end
    check("busy fall after en, clocks", fall, STOP_CLOCKS);
    check("fail", dut.fsm.fail, 1);
    check("cal", dut.fsm.cal, 0);
    check("trim_a", dut.fsm.trim_a, MID_CODE);
    check("trim_b", dut.fsm.trim_b, MID_CODE);

    first_strobe = strobes;
    repeat (2 * RETRY_CLOCKS) begin
      @(negedge clk);
      if (dut.fsm.busy === 1'b1) busy_clocks++;
      if ({dut.fsm.cal, dut.fsm.fail, dut.fsm.trim_a, dut.fsm.trim_b} !== {2'b01, MID_CODE, MID_CODE}) changes++;
    end
    check("clocks with busy high after the stop", busy_clocks, 0);
    check("clocks with a change after the stop", changes, 0);
    check("strobes after the stop", strobes - first_strobe, 0);
  endtask

  // A range failure: busy falls after the two range steps of the failing buffer, both words go
  // to mid-code, and the next run starts 128 clocks later. When buffer B fails, buffer A has
  // already searched its whole range and held word_a on trim_a.
  task automatic check_range_failure(input logic fail_before, input logic side_b = 1'b0,
                                     input logic [5:0] word_a = MID_CODE);
    int clocks = 0;
    int fall = -1;
    int rise = -1;
    int sel_b_rise = -1;
    int first_strobe = strobes;
    int fail_drops = 0;
    int changes = 0;
    logic fail_last = 'x;
    logic [5:0] trim_a_after_a = 'x;
    while (fall < 0 && clocks < RUN_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (sel_b_rise < 0 && dut.fsm.sel_b === 1'b1) sel_b_rise = clocks;
      if (clocks == BUFFER_CLOCKS) trim_a_after_a = dut.fsm.trim_a;
      if (dut.fsm.busy !== 1'b1) fall = clocks;
      else fail_last = dut.fsm.fail;
    end
    check("busy fall, clocks", fall, side_b ? BUFFER_CLOCKS + RANGE_FAIL_CLOCKS : RANGE_FAIL_CLOCKS);
    check("sel_b rise, clocks", sel_b_rise, side_b ? BUFFER_CLOCKS : -1);
    if (side_b) check("trim_a after buffer A", trim_a_after_a, word_a);
    check("fail before the range failure", fail_last, fail_before);
    check("fail", dut.fsm.fail, 1);
    check("cal", dut.fsm.cal, 0);
    check("trim_a", dut.fsm.trim_a, MID_CODE);
    check("trim_b", dut.fsm.trim_b, MID_CODE);
    check("strobes", strobes - first_strobe, side_b ? BUFFER_STROBES + RANGE_FAIL_STROBES : RANGE_FAIL_STROBES);

    clocks = 0;
    first_strobe = strobes;
    while (rise < 0 && clocks < 2 * RETRY_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (dut.fsm.fail !== 1'b1) fail_drops++;
      if (dut.fsm.busy === 1'b1) rise = clocks;
      else if ({dut.fsm.cal, dut.fsm.strobe, dut.fsm.trim_a, dut.fsm.trim_b} !== {2'b00, MID_CODE, MID_CODE})
        changes++;
    end
    check("busy rise after the failure, clocks", rise, RETRY_CLOCKS);
    check("clocks with fail low in the wait", fail_drops, 0);
    check("clocks with a change in the wait", changes, 0);
    check("strobes in the wait", strobes - first_strobe, 0);
  endtask

  logic [5:0] kept_a, kept_b;

  initial begin
    // power-on reset, with the flops already waiting on its edge
    begin_scenario("reset at start");
    rst_n <= 1'b0;
    #1 check_reset("before the first clock edge");
    @(posedge clk) #1 check_reset("after the first clock edge");
    repeat (4) begin
      @(negedge clk);
      check_reset("in reset");
    end
    end_scenario();

    // unequal buffers against the model's comparator
    begin_scenario("normal");
    set_steps();
    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    @(negedge clk);
    rst_n = 1'b1;
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);
    $display("# normal: words %0d and %0d", dut.fsm.trim_a, dut.fsm.trim_b);
    end_scenario();

    // ties clear the bit, 3:1 either way decides
    begin_scenario("ties");
    force dut.cmp = injected;
    set_votes("0100 1101 1010 0010 1011 0110 0000 1001", "0001 0011 0000 1100 0100 1110 0011 0001");
    start_run();
    check("reference A", voted_word(votes[31:0]), 6'b010010);
    check("reference B", voted_word(votes[63:32]), 6'b101001);
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));

    // a tie at the low end of the range counts as high, which fails the range
    set_votes("0110 1111 0000 0000 0000 0000 0000 0000", "0000 1111 0000 0000 0000 0000 0000 0000");
    start_run();
    check_range_failure(1'b0);
    set_votes("0000 1111 0011 1000 0101 0001 1100 0000", "0000 1111 1001 0000 0110 0100 0000 1010");
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));
    end_scenario();

    // alternating votes, first from the very first strobe (a tie on the low end of the range),
    // then only in the search, then alternating decisions step by step
    begin_scenario("alternating");
    set_votes("1010 1010 1010 1010 1010 1010 1010 1010", "1010 1010 1010 1010 1010 1010 1010 1010");
    start_run();
    check_range_failure(1'b0);
    set_votes("0000 1111 1010 1010 1010 1010 1010 1010", "0000 1111 0101 0101 0101 0101 0101 0101");
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));
    set_votes("0000 1111 1111 0000 1111 0000 1111 0000", "0000 1111 0000 1111 0000 1111 0000 1111");
    start_run();
    check("reference A", voted_word(votes[31:0]), 6'b010101);
    check("reference B", voted_word(votes[63:32]), 6'b101010);
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));
    release dut.cmp;
    end_scenario();

    // stuck high: two failed runs, a cal_start in the wait that must change nothing, then the
    // model's comparator again
    begin_scenario("stuck high");
    set_offsets(-9.9e-3, -2.7e-3, 0.4e-3);
    votes = '1;
    force dut.cmp = injected;
    start_run();
    fork
      check_range_failure(1'b0);
      begin
        repeat (RANGE_FAIL_CLOCKS + 40) @(negedge clk);
        pulse_start();
      end
    join
    fork
      check_range_failure(1'b1);
      begin
        repeat (RANGE_FAIL_CLOCKS + 10) @(negedge clk);
        release dut.cmp;
      end
    join
    check_run(ideal_word(1'b0), ideal_word(1'b1));
    end_scenario();

    begin_scenario("stuck low");
    votes = '0;
    force dut.cmp = injected;
    start_run();
    fork
      check_range_failure(1'b0);
      begin
        repeat (RANGE_FAIL_CLOCKS + 10) @(negedge clk);
        release dut.cmp;
      end
    join
    check_run(ideal_word(1'b0), ideal_word(1'b1));
    end_scenario();

    // cal_start in a run is ignored, after it starts a new one
    begin_scenario("cal_start");
    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    start_run();
    fork
      check_run(ideal_word(1'b0), ideal_word(1'b1));
      begin
        repeat (7) @(negedge clk);
        pulse_start();
        repeat (92) @(negedge clk);
        pulse_start();
        repeat (70) @(negedge clk);
        pulse_start();
      end
    join
    set_offsets(-9.9e-3, -2.7e-3, 0.4e-3);
    start_run();
    check_run(ideal_word(1'b0), ideal_word(1'b1));
    end_scenario();

    // buffer A passes and buffer B fails its range: low end high, high end low, then a tie at
    // each end, which counts as high
    begin_scenario("range of B");
    force dut.cmp = injected;
    set_votes("0000 1111 0011 1000 0101 0001 1100 0000", "1101 1111 0000 0000 0000 0000 0000 0000");
    start_run();
    check("reference A", voted_word(votes[31:0]), 6'b010101);
    check("reference B", voted_word(votes[63:32]), MID_CODE);
    check_range_failure(1'b0, 1'b1, voted_word(votes[31:0]));
    set_votes("0000 1111 1100 0001 1110 0000 0100 1011", "0000 1111 0011 0111 0001 1000 0010 1101");
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));

    set_votes("0001 1110 1101 0000 0010 1111 0001 0111", "0000 0100 1111 1111 1111 1111 1111 1111");
    start_run();
    check("reference A", voted_word(votes[31:0]), 6'b011010);
    check("reference B", voted_word(votes[63:32]), MID_CODE);
    check_range_failure(1'b0, 1'b1, voted_word(votes[31:0]));
    set_votes("0000 1111 0011 1000 0101 0001 1100 0000", "0000 1111 1001 0000 0110 0100 0000 1010");
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));

    set_votes("0010 0111 0000 1111 0000 1111 0000 1111", "1001 1111 0000 0000 0000 0000 0000 0000");
    start_run();
    check_range_failure(1'b0, 1'b1, voted_word(votes[31:0]));
    set_votes("0000 1111 1111 0000 1111 0000 1111 0000", "0000 1010 0000 1111 0000 1111 0000 1111");
    check("reference B", voted_word(votes[63:32]), 6'b101010);
    check_run(voted_word(votes[31:0]), voted_word(votes[63:32]));
    release dut.cmp;
    end_scenario();

    // cal_start held high through a run and past it, across a drop and a new rise, and across a
    // reset
    begin_scenario("cal_start held");
    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    start_run(1'b1);
    check_run(ideal_word(1'b0), ideal_word(1'b1));
    check_idle(2 * RUN_CLOCKS, ideal_word(1'b0), ideal_word(1'b1));
    cal_start = 1'b0;
    check_idle(IDLE_CLOCKS, ideal_word(1'b0), ideal_word(1'b1));
    set_offsets(-9.9e-3, -2.7e-3, 0.4e-3);
    start_run(1'b1);
    check_run(ideal_word(1'b0), ideal_word(1'b1));
    check_idle(2 * RUN_CLOCKS, ideal_word(1'b0), ideal_word(1'b1));

    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    @(negedge clk);
    rst_n = 1'b0;
    #1 check_reset("at reset with cal_start high");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);
    check_idle(2 * RUN_CLOCKS, ideal_word(1'b0), ideal_word(1'b1));
    cal_start = 1'b0;
    check_idle(IDLE_CLOCKS, ideal_word(1'b0), ideal_word(1'b1));
    end_scenario();

    // reset while strobe is high in the search of buffer B, then in the wait after a failure
    begin_scenario("reset in a run");
    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    start_run();
    repeat (148) @(negedge clk);
    @(posedge clk);
    #60;
    check("strobe before reset", dut.fsm.strobe, 1);
    check("sel_b before reset", dut.fsm.sel_b, 1);
    rst_n = 1'b0;
    #1 check_reset("at reset in a run");
    repeat (3) begin
      @(negedge clk);
      check_reset("in reset");
    end
    rst_n = 1'b1;
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);

    votes = '1;
    force dut.cmp = injected;
    start_run();
    repeat (RANGE_FAIL_CLOCKS + 40) @(negedge clk);
    check("fail before reset", dut.fsm.fail, 1);
    check("busy before reset", dut.fsm.busy, 0);
    #30 rst_n = 1'b0;
    #1 check_reset("at reset in the wait");
    release dut.cmp;
    repeat (2) begin
      @(negedge clk);
      check_reset("in reset");
    end
    rst_n = 1'b1;
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);
    end_scenario();

    // en low through reset: the run waits with busy high, ignores cal_start, and starts a whole
    // wake after en rises
    begin_scenario("en low at reset");
    set_offsets(-9.9e-3, -2.7e-3, 0.4e-3);
    @(negedge clk);
    en = 1'b0;
    rst_n = 1'b0;
    #1 check_reset("at reset with en low");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    fork
      check_waiting(2 * RUN_CLOCKS, MID_CODE, MID_CODE);
      begin
        repeat (40) @(negedge clk);
        pulse_start();
      end
    join
    raise_en();
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);
    end_scenario();

    // en dropped in idle keeps the words, and a request made while it is low waits for a whole
    // wake after it rises. en falling on the last clock of the wake sends the request back to
    // waiting instead of into a run.
    begin_scenario("request at en rise");
    kept_a = ideal_word(1'b0);
    kept_b = ideal_word(1'b1);
    drop_en();
    check_idle(2 * RUN_CLOCKS, kept_a, kept_b);
    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    start_run();
    check_waiting(RUN_CLOCKS, kept_a, kept_b);
    raise_en();
    check_waiting(WAKE_CLOCKS - 3, kept_a, kept_b);
    drop_en();
    check_waiting(2 * WAKE_CLOCKS, kept_a, kept_b);
    raise_en();
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);
    end_scenario();

    // en dropped in buffer A's range check, then in buffer B's search; a request made part way
    // through the wake waits out the rest of it
    begin_scenario("en falls in a run");
    start_run();
    repeat (10) @(negedge clk);
    check_stop();
    raise_en();
    check_idle(2 * WAKE_CLOCKS, MID_CODE, MID_CODE, 1'b1);
    set_offsets(-9.9e-3, -2.7e-3, 0.4e-3);
    start_run();
    check_run(ideal_word(1'b0), ideal_word(1'b1));
    start_run();
    repeat (145) @(negedge clk);
    check_stop();
    raise_en();
    check_idle(IDLE_CLOCKS, MID_CODE, MID_CODE, 1'b1);
    start_run();
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS - IDLE_CLOCKS - START_CLOCKS);
    end_scenario();

    // en low for four clocks late in the retry wait: the retry still comes after 128 clocks but
    // waits for the wake. Then en low across the end of the wait, where the retry waits with busy
    // high until en rises.
    begin_scenario("en in the retry wait");
    votes = '1;
    force dut.cmp = injected;
    start_run();
    fork
      check_range_failure(1'b0);
      begin
        repeat (RANGE_FAIL_CLOCKS + RETRY_CLOCKS - 32) @(negedge clk);
        drop_en();
        repeat (4) @(negedge clk);
        raise_en();
      end
    join
    release dut.cmp;
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS - 28);

    force dut.cmp = injected;
    start_run();
    fork
      check_range_failure(1'b0);
      begin
        repeat (RANGE_FAIL_CLOCKS + RETRY_CLOCKS - 8) @(negedge clk);
        drop_en();
      end
    join
    release dut.cmp;
    check_waiting(RETRY_CLOCKS, MID_CODE, MID_CODE, 1'b1);
    raise_en();
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS);
    end_scenario();

    // cal_start and en rising on the same instant
    begin_scenario("cal_start with en");
    kept_a = ideal_word(1'b0);
    kept_b = ideal_word(1'b1);
    drop_en();
    check_idle(IDLE_CLOCKS, kept_a, kept_b);
    set_offsets(-5.1e-3, -17.3e-3, 0.4e-3);
    fork
      raise_en();
      start_run();
    join
    check_run(ideal_word(1'b0), ideal_word(1'b1), WAKE_CLOCKS - START_CLOCKS);
    end_scenario();

    if (settle_strobes == 0) begin
      failures++;
      $display("FAIL settle interval: no strobe seen");
    end else begin
      $display("# settle interval: %0d strobes, shortest %.1f clocks after a change of trim_a, trim_b or sel_b",
               settle_strobes, settle_shortest / CLOCK_NS);
    end
    $display("# all scenarios: %0d checks, %0d failed", checks, failures);
    $display("logic_tb: end of scenarios at %0d ns", $time);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (wake_shortest < 0.0) $display("wake_us = none");
    else $display("wake_us = %.3f", wake_shortest / 1000.0);
    $finish;
  end

endmodule

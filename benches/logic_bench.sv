// Insigma controller testbench
`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 250.0;
  localparam int HOLD = 24;
  localparam int RELEASE = 32;
  localparam int SYNC = 2;
  localparam int MASK = 131071;
  localparam int ENDS = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [15:0] window = 16'd16;
  logic dec;
  logic range_in = 1'b0;
  logic range_sel;
  logic [15:0] count;
  logic done, ready, bias_en, loop_rst, ph;

  insigma_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .window(window),
      .dec(dec),
      .range(range_in),
      .count(count),
      .done(done),
      .ready(ready),
      .bias_en(bias_en),
      .loop_rst(loop_rst),
      .ph(ph),
      .range_sel(range_sel)
  );

  insigma_model front_end (
      .ph(ph),
      .loop_rst(loop_rst),
      .bias_en(bias_en),
      .range_sel(range_sel),
      .dec(dec)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int checks = 0;
  int failures = 0;

  // Per-edge history, indexed by rising clock edge
  int edge_index = 0;
  int draws_at[0:MASK];
  int ph_at[0:MASK];
  real time_at[0:MASK];

  // Reference sequence
  logic [1:0] ref_sync = 2'b00;
  int ref_age = 0;
  int ref_cycle = 0;
  int ref_tally = 0;
  int ref_length = 0;
  bit ref_ready = 0;
  bit ref_window_seen = 0;
  logic [1:0] ref_range_sync = 2'b00;
  logic ref_range = 1'b0;

  // Session records
  string label;
  bit watching = 0;
  bit saturating = 0;
  bit start_defined = 0;
  logic en_seen = 1'b0;
  logic [15:0] count_last = '0;
  logic loop_rst_last = 1'b0;
  realtime t_en;
  int rise_edge, fall_edge, bias_on_edge, bias_off_edge, hold_first, hold_last, draws_off;
  int ph_in_hold, ph_after_off, hold_after_off, dones_after_fall, expected_after_fall;
  int first_done_edge, first_done_window;
  int sequence_errors, done_errors, ready_errors, count_wake_errors, count_changes;
  int windows_seen, total_count, total_expected;
  int range_on_edge, range_errors;
  int dones_total = 0;
  int end_edge[0:ENDS-1];
  int end_count[0:ENDS-1];

  // Print one comparison and count it
  task automatic check(input string what, input string expected, input string seen, input bit pass);
    checks = checks + 1;
    if (!pass) failures = failures + 1;
    $display("logic_bench: %s: expected %s, seen %s, %s", what, expected, seen, pass ? "pass" : "FAIL");
  endtask

  function automatic real sensor_ua();
    return (front_end.vsensor - front_end.vreflo) / front_end.rsens * 1e6;
  endfunction

  // Clear the session records
  task automatic clear_session(input string name);
    label = name;
    rise_edge = -1;
    fall_edge = -1;
    bias_on_edge = -1;
    bias_off_edge = -1;
    hold_first = -1;
    hold_last = -1;
    draws_off = 0;
    ph_in_hold = 0;
    ph_after_off = 0;
    hold_after_off = 0;
    dones_after_fall = 0;
    expected_after_fall = 0;
    first_done_edge = -1;
    first_done_window = 0;
    sequence_errors = 0;
    done_errors = 0;
    ready_errors = 0;
    count_wake_errors = 0;
    count_changes = 0;
    windows_seen = 0;
    total_count = 0;
    total_expected = 0;
    range_on_edge = -1;
    range_errors = 0;
    ref_window_seen = 0;
    for (int i = 0; i < ENDS; i++) begin
      end_edge[i] = -1;
      end_count[i] = -1;
    end
  endtask

  // Compare a finished window with the model's draws
  task automatic check_window(input bit expected_here, input int reference, input int length);
    int expected, slot_end, slot_start;
    // take the draws of the last window's cycles where the reference ended no window
    if (expected_here) expected = reference;
    else begin
      slot_end = (edge_index - 1) & MASK;
      slot_start = (edge_index - 1 - length) & MASK;
      expected = draws_at[slot_end] - draws_at[slot_start];
    end
    if (windows_seen < ENDS) begin
      end_edge[windows_seen] = edge_index;
      end_count[windows_seen] = count;
    end
    windows_seen = windows_seen + 1;
    total_count = total_count + count;
    total_expected = total_expected + expected;
    check($sformatf("%s window %0d (%0d cycles at %.2f uA, %.0f pF)", label, windows_seen, length, sensor_ua(),
                    front_end.cpin * 1e12),
          $sformatf("%0d draws (within 1)", expected), $sformatf("count %0d", count),
          !$isunknown(count) && int'(count) - expected <= 1 && expected - int'(count) <= 1);
    if (saturating)
      check($sformatf("%s window %0d at a saturating current", label, windows_seen),
            $sformatf("count %0d, every edge drawing", length),
            $sformatf("count %0d, %0d draws", count, expected), count === length && expected == length);
  endtask

  // Check the length and count of a window from the done pulses on either side
  task automatic check_length(input int number, input int cycles);
    int spacing, expected;
    if (end_edge[number - 2] < 0 || end_edge[number - 1] < 0)
      check($sformatf("%s window %0d length", label, number), $sformatf("%0d cycles", cycles),
            $sformatf("no done pulse at window %0d or %0d", number - 1, number), 0);
    else begin
      spacing = end_edge[number - 1] - end_edge[number - 2];
      expected = draws_at[(end_edge[number - 1] - 1) & MASK] - draws_at[(end_edge[number - 1] - 1 - cycles) & MASK];
      check($sformatf("%s window %0d length", label, number), $sformatf("%0d cycles", cycles),
            $sformatf("%0d", spacing), spacing == cycles);
      check($sformatf("%s window %0d count", label, number), $sformatf("%0d draws over %0d cycles (within 1)",
            expected, cycles), $sformatf("count %0d", end_count[number - 1]),
            end_count[number - 1] - expected <= 1 && expected - end_count[number - 1] <= 1);
    end
  endtask

  // Mean count of a run of finished windows, numbered from 1
  function automatic real mean_count(input int first, input int last);
    int total;
    total = 0;
    for (int i = first; i <= last; i++) total = total + end_count[i - 1];
    return real'(total) / (last - first + 1);
  endfunction

  // Record each rising clock edge after the outputs settle
  always @(posedge clk) begin : record
    int slot, previous, older, age_before, decision, reference, length;
    bit expect_bias, expect_hold, expect_ph, converting, expect_done;
    #1;
    edge_index = edge_index + 1;
    slot = edge_index & MASK;
    previous = (edge_index - 1) & MASK;
    older = (edge_index - 2) & MASK;
    draws_at[slot] = front_end.draws;
    ph_at[slot] = ph_at[previous] + (ph === 1'b1);
    time_at[slot] = $realtime - 1.0;

    // step the reference sequence with the en and range seen at this edge
    // range is taken on the edge that leaves power-down, the one that turns the bias on.
    age_before = ref_age;
    if (!rst_n) begin
      ref_sync = 2'b00;
      ref_age = 0;
      ref_range_sync = 2'b00;
      ref_range = 1'b0;
    end else begin
      if (ref_age == 0 && ref_sync[1]) ref_range = ref_range_sync[1];
      ref_age = ref_sync[1] ? ref_age + 1 : 0;
      ref_sync = {ref_sync[0], en};
      ref_range_sync = {ref_range_sync[0], range_in};
    end
    expect_bias = ref_age >= 1;
    expect_hold = ref_age >= 1 && ref_age <= HOLD;
    expect_ph = age_before >= HOLD + 1;
    converting = age_before >= HOLD + RELEASE + 1;

    // step the reference counter on the decision of the previous phase edge
    // The length is taken from window at each window start only. A length of 0 holds the counter, and window is
    // taken again on every edge until it is non-zero.
    decision = draws_at[previous] - draws_at[older];
    expect_done = 0;
    reference = 0;
    length = ref_length;
    if (!converting) begin
      ref_cycle = 0;
      ref_tally = 0;
      ref_ready = 0;
      ref_length = window;
    end else if (ref_length == 0) ref_length = window;
    else begin
      ref_cycle = ref_cycle + 1;
      if (decision > 0 && ref_tally < 65535) ref_tally = ref_tally + 1;
      if (ref_cycle == ref_length) begin
        expect_done = 1;
        reference = ref_tally;
        ref_cycle = 0;
        ref_tally = 0;
        ref_ready = 1;
        ref_window_seen = 1;
        ref_length = window;
      end
    end

    if (watching) begin
      // note the edges of en
      if (en === 1'b1 && en_seen !== 1'b1) begin
        rise_edge = edge_index;
        fall_edge = -1;
      end
      if (en === 1'b0 && en_seen === 1'b1) fall_edge = edge_index;

      // compare with the reference edge by edge
      if (bias_en !== expect_bias || loop_rst !== expect_hold || ph !== expect_ph)
        sequence_errors = sequence_errors + 1;
      if (done !== expect_done) done_errors = done_errors + 1;
      if (ref_age >= 1 && ready !== ref_ready) ready_errors = ready_errors + 1;
      if (ref_age >= HOLD + 1 && !ref_window_seen && count !== 16'd0) count_wake_errors = count_wake_errors + 1;
      if (age_before >= HOLD + 1 && ref_age >= 1 && done !== 1'b1 && count !== count_last)
        count_changes = count_changes + 1;
      if (range_sel !== ref_range) range_errors = range_errors + 1;

      // follow the wake up to the power-down
      if (rise_edge >= 0 && bias_off_edge < 0) begin
        if (bias_on_edge < 0 && bias_en === 1'b1) bias_on_edge = edge_index;
        if (range_on_edge < 0 && range_sel === 1'b1) range_on_edge = edge_index;
        if (loop_rst === 1'b1) begin
          if (hold_first < 0) hold_first = edge_index;
          hold_last = edge_index;
        end
        if (ph === 1'b1 && (loop_rst !== 1'b0 || loop_rst_last !== 1'b0)) ph_in_hold = ph_in_hold + 1;
      end

      // follow the power-down
      if (fall_edge >= 0) begin
        if (bias_off_edge < 0 && bias_en === 1'b0) begin
          bias_off_edge = edge_index;
          draws_off = front_end.draws;
        end else if (bias_off_edge >= 0) begin
          if (ph !== 1'b0) ph_after_off = ph_after_off + 1;
        end
        if (bias_off_edge >= 0 && loop_rst !== 1'b0) hold_after_off = hold_after_off + 1;
        if (done === 1'b1) dones_after_fall = dones_after_fall + 1;
        if (expect_done) expected_after_fall = expected_after_fall + 1;
      end

      // check each finished window
      if (done === 1'b1) begin
        dones_total = dones_total + 1;
        if (first_done_edge < 0) begin
          first_done_edge = edge_index;
          first_done_window = length;
        end
        check_window(expect_done, reference, length);
      end
    end
    en_seen = en;
    count_last = count;
    loop_rst_last = loop_rst;
  end

  // Power up with one sensor and window
  task automatic wake(input string name, input real rsens, input real cpin, input int cycles, input bit full_scale);
    @(negedge clk);
    front_end.rsens = rsens;
    front_end.cpin = cpin;
    window = cycles[15:0];
    clear_session(name);
    saturating = full_scale;
    start_defined = cycles != 0;
    @(negedge clk);
    en = 1'b1;
    t_en = $realtime;
    $display("logic_bench: %s: en rises, window %0d, %.2f uA, %.0f pF", name, cycles, sensor_ua(), cpin * 1e12);
  endtask

  // Change the window length a number of cycles into the running window
  task automatic change_window(input int cycles, input int length);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    $display("logic_bench: %s: window %0d to %0d after %0d cycles of window %0d", label, window, length, cycles,
             windows_seen + 1);
    window = length[15:0];
  endtask

  // Change range a number of cycles into the running window
  task automatic change_range(input int cycles, input logic value);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    $display("logic_bench: %s: range %b to %b after %0d cycles of window %0d", label, range_in, value, cycles,
             windows_seen + 1);
    range_in = value;
  endtask

  // Wait for a number of windows, or give up
  task automatic wait_windows(input int windows, input int limit);
    int waited;
    waited = 0;
    while (windows_seen < windows && waited < limit) begin
      @(posedge clk);
      #2;
      waited = waited + 1;
    end
    if (windows_seen < windows)
      check($sformatf("%s windows", label), $sformatf("%0d done pulses within %0d cycles", windows, limit),
            $sformatf("%0d", windows_seen), 0);
  endtask

  // Power down and report the session
  task automatic power_down(input int settle_cycles);
    @(negedge clk);
    en = 1'b0;
    repeat (settle_cycles) @(posedge clk);
    #2;
    report_session();
  endtask

  // Report the wake, the windows and the power-down of one session
  task automatic report_session();
    int start_edge, released, hold_cycles;
    real start_us, from_en_us;

    // check the wake sequence, with a hold cut short where en falls in it
    hold_cycles = fall_edge >= 0 && fall_edge - rise_edge < HOLD ? fall_edge - rise_edge : HOLD;
    check($sformatf("%s bias_en on", label), $sformatf("edge +%0d after the first edge that sees en", SYNC),
          $sformatf("+%0d", bias_on_edge - rise_edge), bias_on_edge >= 0 && bias_on_edge - rise_edge == SYNC);
    check($sformatf("%s loop_rst hold", label), $sformatf("%0d cycles from edge +%0d", hold_cycles, SYNC),
          $sformatf("%0d cycles from +%0d", hold_first < 0 ? 0 : hold_last - hold_first + 1, hold_first - rise_edge),
          hold_first >= 0 && hold_first - rise_edge == SYNC && hold_last - hold_first + 1 == hold_cycles);
    check($sformatf("%s ph while held", label), "0 edges", $sformatf("%0d", ph_in_hold), ph_in_hold == 0);

    // time the window start, that is the first phase edge whose decision the first window counts
    if (first_done_edge >= 0 && start_defined) begin
      start_edge = first_done_edge - first_done_window;
      released = ph_at[start_edge & MASK] - ph_at[hold_last & MASK];
      start_us = (time_at[start_edge & MASK] - time_at[rise_edge & MASK]) / 1000.0;
      from_en_us = (time_at[start_edge & MASK] - t_en) / 1000.0;
      check($sformatf("%s ph from release to window start", label), $sformatf("%0d edges", RELEASE),
            $sformatf("%0d", released), released == RELEASE);
      check($sformatf("%s window start", label), "14.500 us after the first edge that sees en",
            $sformatf("%.3f us (%.3f us after en)", start_us, from_en_us), start_us > 14.4999 && start_us < 14.5001);
    end

    // check the windows
    check($sformatf("%s done", label), "one-cycle pulses at the window ends only",
          $sformatf("%0d edges differing", done_errors), done_errors == 0);
    check($sformatf("%s ready", label), "low from wake to the first done, then high",
          $sformatf("%0d edges differing", ready_errors), ready_errors == 0);
    check($sformatf("%s count after wake", label), "0 from the release to the first done",
          $sformatf("%0d edges not 0", count_wake_errors), count_wake_errors == 0);
    check($sformatf("%s count between windows", label), "0 changes away from done",
          $sformatf("%0d", count_changes), count_changes == 0);
    check($sformatf("%s sequence", label), "bias_en, loop_rst and ph following 2 + 24 + 32 cycles on every edge",
          $sformatf("%0d edges differing", sequence_errors), sequence_errors == 0);
    check($sformatf("%s range_sel", label), "the range taken at the last wake, on every edge",
          $sformatf("%0d edges differing", range_errors), range_errors == 0);
    if (windows_seen > 1)
      check($sformatf("%s total of %0d windows", label, windows_seen),
            $sformatf("%0d draws (within 1)", total_expected), $sformatf("count %0d", total_count),
            total_count - total_expected <= 1 && total_expected - total_count <= 1);

    // check the power-down
    if (fall_edge >= 0) begin
      check($sformatf("%s bias_en off", label), $sformatf("edge +%0d after the first edge that sees en low", SYNC),
            $sformatf("+%0d", bias_off_edge - fall_edge), bias_off_edge >= 0 && bias_off_edge - fall_edge == SYNC);
      check($sformatf("%s loop_rst in power-down", label), "low", $sformatf("high on %0d edges", hold_after_off),
            hold_after_off == 0);
      check($sformatf("%s ph in power-down", label), "0 edges after bias_en falls", $sformatf("%0d", ph_after_off),
            ph_after_off == 0);
      check($sformatf("%s draws in power-down", label), "0", $sformatf("%0d", front_end.draws - draws_off),
            front_end.draws == draws_off);
      check($sformatf("%s done after en falls", label), $sformatf("%0d", expected_after_fall),
            $sformatf("%0d", dones_after_fall), dones_after_fall == expected_after_fall);
    end
  endtask

  // Stimulus
  int dones_before;
  logic [15:0] count_before;
  logic ready_before;
  int changes_before;
  real range0_mean, range_mean;

  initial begin
    $display("logic_bench: reset");
    #300 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    watching = 1;

    // Run windows of several lengths
    wake("w16", 362.5e3, 20e-12, 16, 0);
    wait_windows(12, 2000);
    repeat (5) @(posedge clk);
    power_down(40);

    wake("w64", 290e3, 10e-12, 64, 0);
    wait_windows(6, 2000);
    repeat (20) @(posedge clk);
    power_down(40);

    wake("w256", 725e3, 40e-12, 256, 0);
    wait_windows(4, 2000);
    repeat (100) @(posedge clk);
    power_down(40);

    wake("w1000", 322.2e3, 30e-12, 1000, 0);
    wait_windows(3, 4000);
    repeat (400) @(posedge clk);
    power_down(40);

    wake("w1", 483.3e3, 20e-12, 1, 0);
    wait_windows(40, 200);
    power_down(40);

    wake("w2", 290e3, 20e-12, 2, 0);
    wait_windows(30, 200);
    repeat (1) @(posedge clk);
    power_down(40);

    // Saturate the loop
    wake("w256 full scale", 145e3, 20e-12, 256, 1);
    wait_windows(3, 2000);
    repeat (50) @(posedge clk);
    power_down(40);

    wake("w65535 full scale", 145e3, 20e-12, 65535, 1);
    wait_windows(1, 66000);
    check("w65535 full scale saturation", "count 65535", $sformatf("%0d", count), count === 16'd65535);
    repeat (10) @(posedge clk);
    power_down(40);

    // Drop en in the hold, in the settle phase and in a window
    wake("fall in hold", 290e3, 20e-12, 64, 0);
    repeat (12) @(posedge clk);
    power_down(40);

    wake("fall in settle", 290e3, 20e-12, 64, 0);
    repeat (40) @(posedge clk);
    power_down(40);

    wake("fall in window", 290e3, 20e-12, 256, 0);
    wait_windows(2, 2000);
    repeat (130) @(posedge clk);
    power_down(60);

    wake("after fall", 362.5e3, 20e-12, 64, 0);
    wait_windows(3, 2000);
    repeat (30) @(posedge clk);
    power_down(40);

    // Shorten and lengthen the window in a window
    wake("length change", 362.5e3, 20e-12, 200, 0);
    wait_windows(1, 2000);
    change_window(150, 50);
    wait_windows(3, 2000);
    check_length(2, 200);
    check_length(3, 50);
    change_window(20, 120);
    wait_windows(6, 2000);
    check_length(4, 50);
    check_length(5, 120);
    check_length(6, 120);
    repeat (10) @(posedge clk);
    power_down(40);

    // Hold the counter with window 0 from wake, then from the end of a window
    wake("window 0", 483.3e3, 20e-12, 0, 0);
    repeat (150) @(posedge clk);
    #2;
    check("window 0 from wake", "no done, count 0, ready low",
          $sformatf("%0d done, count %0d, ready %b", windows_seen, count, ready),
          windows_seen == 0 && count === 16'd0 && ready === 1'b0);
    @(negedge clk);
    window = 16'd64;
    wait_windows(2, 2000);
    repeat (20) @(posedge clk);
    @(negedge clk);
    window = 16'd0;
    $display("logic_bench: %s: window 64 to 0 after 20 cycles of window %0d", label, windows_seen + 1);
    wait_windows(3, 100);
    check_length(3, 64);
    dones_before = dones_total;
    count_before = count;
    ready_before = ready;
    changes_before = count_changes;
    repeat (300) @(posedge clk);
    #2;
    check("window 0 in a window", $sformatf("that window ends, then no done, count %0d held, ready %b held",
          count_before, ready_before), $sformatf("%0d done, count %0d, ready %b, %0d count changes",
          dones_total - dones_before, count, ready, count_changes - changes_before),
          dones_total == dones_before && count === count_before && ready === ready_before &&
          count_changes == changes_before);
    @(negedge clk);
    window = 16'd64;
    wait_windows(6, 2000);
    repeat (10) @(posedge clk);
    power_down(40);

    // Count one current in range 0
    wake("range 0", 1.6e6, 20e-12, 256, 0);
    wait_windows(4, 2000);
    repeat (10) @(posedge clk);
    power_down(40);
    range0_mean = mean_count(1, 4);

    // Change range in a window, which must wait for the next wake
    wake("range change in window", 1.6e6, 20e-12, 256, 0);
    wait_windows(2, 2000);
    change_range(100, 1'b1);
    wait_windows(6, 2000);
    range_mean = mean_count(4, 6);
    check("range change in window, windows 4 to 6", $sformatf("%.2f per window as in range 0 (within 5 %%)",
          range0_mean), $sformatf("%.2f", range_mean), range_mean > 0.95 * range0_mean &&
          range_mean < 1.05 * range0_mean);
    repeat (10) @(posedge clk);
    power_down(40);
    check("range change in window, after power-down", "range_sel 0 held", $sformatf("%b", range_sel),
          range_sel === 1'b0);

    // Take range 1 at the next wake
    wake("range 1", 1.6e6, 20e-12, 256, 0);
    wait_windows(4, 2000);
    repeat (10) @(posedge clk);
    power_down(40);
    range_mean = mean_count(1, 4);
    check("range 1 range_sel on", $sformatf("with bias_en, edge +%0d", bias_on_edge - rise_edge),
          $sformatf("+%0d", range_on_edge - rise_edge), bias_on_edge >= 0 && range_on_edge == bias_on_edge);
    check("range 1 count", $sformatf("4 times %.2f per window of range 0 (within 3 %%)", range0_mean),
          $sformatf("%.2f, %.3f times", range_mean, range_mean / range0_mean),
          range_mean > 3.88 * range0_mean && range_mean < 4.12 * range0_mean);
    check("range 1 after power-down", "range_sel 1 held", $sformatf("%b", range_sel), range_sel === 1'b1);

    // Clear the range with a reset while en is low and range is 1
    @(negedge clk);
    $display("logic_bench: reset with range_sel %b", range_sel);
    rst_n = 1'b0;
    #10;
    check("reset range_sel", "0 at once", $sformatf("%b", range_sel), range_sel === 1'b0);
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #2;
    check("after reset range_sel", "0 with en low", $sformatf("%b", range_sel), range_sel === 1'b0);

    $display("logic_bench: %0d checks, %0d failed, %0d draws, %0d windows", checks, failures, front_end.draws,
             dones_total);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #50_000_000;
    $fatal(1, "logic_bench: the run did not finish");
  end

endmodule

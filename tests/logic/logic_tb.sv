`timescale 1ns / 1ps

module logic_tb;

  localparam int WarmUpBits = 16;
  localparam int CounterTop = 255;
  localparam int ReportedMismatches = 20;

  logic clk = 0;
  logic dout;
  logic rail_ok;
  logic test_en;
  logic scan_en = 0;
  logic scan_in = 0;
  logic scan_out, inj_p, inj_n;

  biax_logic dut (.*);

  always #2 clk = ~clk;

  // outputs as the amplifier and the comparison see them
  // a 1 ps delay puts a change made on a rising edge after that edge's sample,
  // which zero-delay cell models in the gate netlist would otherwise race
  logic inj_p_seen, inj_n_seen, scan_out_seen;

  assign #0.001 inj_p_seen = inj_p;
  assign #0.001 inj_n_seen = inj_n;
  assign #0.001 scan_out_seen = scan_out;

  // run settings
  string selected;
  real   default_delay;
  int    cycle_limit;
  int    cycles;

  // case settings
  string case_name = "power-up";
  int    stuck;
  int    idle;
  real   delay;
  int    flips[$];
  int    planted;

  // tallies
  int checks;
  int failures;
  int unknown_outputs;
  int case_failures;

  // reference model
  // generator and checker are kept as bit sequences: x[n] = x[n-6] ^ x[n-7]
  logic       gate_open;
  bit         reference_valid;
  int         rise_edges;
  int         fall_edges;
  int         injected;
  logic       generated[$];
  logic       expected_inj_p;
  logic       expected_inj_n;
  logic       sampled;
  logic       received[$];
  bit         mismatch;
  int         checked;
  int         counted;
  int         counter;
  logic [15:0] chain;
  int         chain_checks;

  function automatic void reference_reset();
    rise_edges     = 0;
    fall_edges     = 0;
    injected       = 0;
    generated      = '{1, 1, 1, 1, 1, 1, 1};
    expected_inj_p = 0;
    expected_inj_n = 0;
    sampled        = 0;
    received.delete();
    mismatch       = 0;
    checked        = 0;
    counted        = 0;
    counter        = 0;
    chain          = 16'd0;
    chain_checks   = 0;
  endfunction

  function automatic bit check_fails();
    int   last = received.size() - 1;
    logic predicted = received[last - 6] ^ received[last - 7];
    bit   all_zero = 1;
    for (int age = 1; age <= 7; age++) if (received[last - age] !== 1'b0) all_zero = 0;
    return (received[last] !== predicted) || all_zero;
  endfunction

  // generator, on the rising edge
  function automatic void reference_rise();
    logic next = generated[generated.size() - 7] ^ generated[generated.size() - 6];
    generated.push_back(next);
    void'(generated.pop_front());
    injected++;
    expected_inj_p = next;
    expected_inj_n = ~next;
  endfunction

  // check, count and scan copy, on the falling edge
  function automatic logic [7:0] saturate(int count);
    return (count > CounterTop) ? 8'(CounterTop) : 8'(count);
  endfunction

  function automatic void reference_fall();
    if (scan_en) chain = {chain[14:0], scan_in};
    else begin
      chain        = {saturate(counter), saturate(counted)};
      chain_checks = counted;
    end

    // a check reaches the counter one edge after it is made
    if (mismatch) counter++;
    counted  = checked;
    mismatch = 0;
    if (received.size() >= WarmUpBits) begin
      checked++;
      mismatch = check_fails();
    end
    received.push_back(sampled);
  endfunction

  // amplifier
  // decides the injected difference on the rising edge and shows it on dout
  // after the case's delay; an equal pair is the idle baseline
  function automatic bit flipped(int bit_number);
    foreach (flips[index]) if (flips[index] == bit_number) return 1;
    return 0;
  endfunction

  task automatic amplify();
    logic decision;
    if (stuck >= 0) decision = stuck[0];
    else if (inj_p_seen === inj_n_seen) decision = idle[0];
    else begin
      decision = inj_p_seen;
      if (flipped(injected)) begin
        decision = ~decision;
        planted++;
      end
    end
    dout <= #(delay) decision;
  endtask

  // comparison, every output on every rising edge from the first reset
  task automatic compare(string name, logic actual, logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      case_failures++;
      if (failures <= ReportedMismatches)
        $display("mismatch in case %s at %0t ps: %s is %b, reference %b", case_name, $time, name, actual,
                 expected);
    end
  endtask

  task automatic compare_outputs();
    if ($isunknown(scan_out_seen)) unknown_outputs++;
    if ($isunknown(inj_p_seen)) unknown_outputs++;
    if ($isunknown(inj_n_seen)) unknown_outputs++;
    compare("inj_p", inj_p_seen, expected_inj_p);
    compare("inj_n", inj_n_seen, expected_inj_n);
    compare("scan_out", scan_out_seen, chain[15]);
  endtask

  // reset is asynchronous, and an unknown input counts as not yet released
  always @(test_en or rail_ok) begin
    if (test_en !== 1'b1 || rail_ok !== 1'b1) reference_reset();
    if (test_en === 1'b0 || rail_ok === 1'b0) reference_valid = 1;
  end

  // the clock gate passes a pulse when test_en was high as the pulse began,
  // and each edge domain leaves reset on its own second edge
  // the amplifier and the comparison see the state before the rising edge, so
  // the reference steps last
  always @(posedge clk) begin
    gate_open = test_en;
    amplify();
    if (reference_valid) compare_outputs();
    if (test_en === 1'b1 && rail_ok === 1'b1) begin
      rise_edges++;
      if (rise_edges > 2) begin
        reference_rise();
        sampled = dout;
      end
    end
  end

  always @(negedge clk) begin
    if (test_en === 1'b1 && rail_ok === 1'b1 && gate_open === 1'b1) begin
      fall_edges++;
      if (fall_edges > 2) reference_fall();
    end
  end

  // cycle limit
  always @(posedge clk) begin
    cycles++;
    if (cycles > cycle_limit) begin
      $display("logic bench stopped at its limit of %0d cycles", cycle_limit);
      $fatal(1);
    end
  end

  // case steps
  task automatic start(string name);
    @(posedge clk);
    #1;
    test_en = 0;
    rail_ok = 0;
    case_name     = name;
    case_failures = 0;
    stuck         = -1;
    idle          = 0;
    delay         = default_delay;
    planted       = 0;
    flips.delete();
    repeat (3) @(posedge clk);
  endtask

  // release one input, then the other two cycles later; a phase of 1 ns
  // changes them in the high half of the clock, 3 ns in the low half
  task automatic release_reset(bit rail_first, real phase);
    @(posedge clk);
    #(phase);
    if (rail_first) rail_ok = 1;
    else test_en = 1;
    repeat (2) @(posedge clk);
    #(phase);
    if (rail_first) test_en = 1;
    else rail_ok = 1;
  endtask

  // one input low for a few cycles in the middle of a run
  task automatic drop(bit rail, real phase, int cycles);
    @(posedge clk);
    #(phase);
    if (rail) rail_ok = 0;
    else test_en = 0;
    repeat (cycles) @(posedge clk);
    #(phase);
    if (rail) rail_ok = 1;
    else test_en = 1;
  endtask

  // checks that have reached the scan copy
  task automatic run_checks(int number);
    while (chain_checks < number) @(posedge clk);
  endtask

  // scan read-out, error count and then check count, each most significant bit
  // first, shifting a pattern in behind them from the rising edge the caller
  // waited for; held, the shift runs on into the next read instead of reloading
  task automatic scan(input logic [15:0] pattern, input bit hold, output logic [15:0] read);
    for (int position = 15; position >= 0; position--) begin
      if (position < 15) @(posedge clk);
      read[position] = scan_out;
      #1;
      scan_en = 1;
      scan_in = pattern[position];
    end
    @(posedge clk);
    if (!hold) begin
      #1;
      scan_en = 0;
      scan_in = 0;
      @(posedge clk);
    end
  endtask

  task automatic read_out(input logic [15:0] pattern, input bit hold);
    logic [15:0] read;
    logic [15:0] expected = chain;
    int          covered = chain_checks;
    scan(pattern, hold, read);
    $display("case %s read %0d %0d expected %0d %0d checked %0d planted %0d mismatches %0d", case_name,
             read[15:8], read[7:0], expected[15:8], expected[7:0], covered, planted, case_failures);
  endtask

  string case_names[$] = '{"all", "clean", "idle_low", "idle_high", "stuck_low", "stuck_high", "stuck_low_long",
                           "stuck_high_long", "saturated", "long", "planted", "planted_burst", "late",
                           "scan", "reset_mid_run"};

  function automatic bit known(string name);
    foreach (case_names[index]) if (case_names[index] == name) return 1;
    return 0;
  endfunction

  function automatic bit chosen(string name);
    return selected == "all" || selected == name;
  endfunction

  task automatic loopback(string name, int number, int stuck_level, int idle_level, bit rail_first, real phase);
    start(name);
    stuck = stuck_level;
    idle  = idle_level;
    release_reset(rail_first, phase);
    run_checks(number);
    read_out(16'h0000, 0);
  endtask

  // planted errors at the chosen bits, or at +flips=A,B,... when given
  task automatic parse_flips(string text);
    int value;
    int start_index = 0;
    for (int index = 0; index <= text.len(); index++) begin
      if (index == text.len() || text[index] == ",") begin
        if ($sscanf(text.substr(start_index, index - 1), "%d", value) != 1) begin
          $display("logic bench: cannot read +flips=%s", text);
          $fatal(1);
        end
        flips.push_back(value);
        start_index = index + 1;
      end
    end
  endtask

  initial begin
    string flip_text;
    int    delay_ps;

    if (!$value$plusargs("case=%s", selected)) selected = "all";
    if (!$value$plusargs("cycle_limit=%d", cycle_limit)) cycle_limit = 20000;
    if (!$value$plusargs("delay_ps=%d", delay_ps)) delay_ps = 600;
    if (!$value$plusargs("flips=%s", flip_text)) flip_text = "";

    if (!known(selected)) begin
      $display("logic bench: no case is named %s", selected);
      $fatal(1);
    end

    // dout must not change on the capturing edge
    if (delay_ps <= 0 || delay_ps >= 4000) begin
      $display("logic bench: +delay_ps=%0d is not between 0 and 4000 ps", delay_ps);
      $fatal(1);
    end
    default_delay = delay_ps / 1000.0;
    delay = default_delay;
    stuck = -1;

    // power-up: reset applied from unknown inputs
    #1;
    test_en = 0;
    rail_ok = 0;

    if (chosen("clean")) loopback("clean", 127, -1, 0, 0, 1);
    if (chosen("idle_low")) loopback("idle_low", 127, -1, 0, 1, 1);
    if (chosen("idle_high")) loopback("idle_high", 127, -1, 1, 0, 3);
    if (chosen("stuck_low")) loopback("stuck_low", 127, 0, 0, 0, 1);
    if (chosen("stuck_high")) loopback("stuck_high", 127, 1, 1, 1, 3);
    if (chosen("stuck_low_long")) loopback("stuck_low_long", 300, 0, 0, 0, 3);
    if (chosen("stuck_high_long")) loopback("stuck_high_long", 300, 1, 0, 1, 1);

    // a count past 255 reads 255, also once the counter itself has wrapped twice
    if (chosen("saturated")) begin
      start("saturated");
      stuck = 1;
      release_reset(1, 1);
      run_checks(255);
      read_out(16'h0000, 0);
      run_checks(300);
      read_out(16'h0000, 0);
      run_checks(530);
      read_out(16'h0000, 0);
    end

    if (chosen("long")) loopback("long", 1016, -1, 1, 0, 1);

    if (chosen("planted")) begin
      start("planted");
      if (flip_text != "") parse_flips(flip_text);
      else flips = '{40, 77, 120};
      release_reset(0, 1);
      run_checks(127);
      read_out(16'h0000, 0);
    end

    if (chosen("planted_burst")) begin
      start("planted_burst");
      flips = '{50, 51, 53, 90};
      release_reset(1, 3);
      run_checks(127);
      read_out(16'h0000, 0);
    end

    if (chosen("late")) begin
      start("late");
      delay = 3.6;
      release_reset(0, 1);
      run_checks(127);
      read_out(16'h0000, 0);
    end

    // scan: a count read while a pattern shifts in, the pattern read back by a
    // held second shift, then the counter's own count, which went on through
    // the scan and ignores what was shifted in
    if (chosen("scan")) begin
      start("scan");
      flips = '{30, 60};
      release_reset(0, 1);
      run_checks(100);

      // a flip decided during the shift, counted while the chain is busy
      flips.push_back(injected + 3);
      read_out(16'ha5c3, 1);
      read_out(16'hffff, 0);
      run_checks(160);
      read_out(16'h0000, 0);
    end

    // a count under way is cleared by either input alone
    if (chosen("reset_mid_run")) begin
      start("reset_mid_run");
      stuck = 0;
      release_reset(0, 1);
      run_checks(100);
      drop(1, 3, 2);
      run_checks(127);
      read_out(16'h0000, 0);
      run_checks(60);
      drop(0, 1, 3);
      run_checks(127);
      read_out(16'h0000, 0);
    end

    @(posedge clk);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

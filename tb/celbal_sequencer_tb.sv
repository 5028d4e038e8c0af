// Celbal sequencer testbench

`timescale 1ns / 1ps

module celbal_sequencer_tb;

  localparam realtime HALF_PERIOD = 10_000;
  localparam realtime SETTLE = 1;

  // Interval names, also the coverage index
  localparam int PRE = 0;
  localparam int CATH = 1;
  localparam int GAP = 2;
  localparam int ANOD = 3;
  localparam int FIRST_IDLE = 4;
  localparam int REST = 5;
  localparam int INTERVALS = 6;

  // Inputs from bit 0: stim_en, bal_en, test_en, test_leg, code[4:0],
  // idle[5:0], cmp_hi, cmp_lo
  localparam int INPUTS = 17;

  // Outputs in reset: every switch open, leg_dn on
  localparam logic [16:0] RESET_OUTPUTS = 17'b00_0000_010_00000_01_0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_lost = 1'b0;
  logic       stim_en = 1'b0;
  logic       bal_en = 1'b0;
  logic       test_en = 1'b0;
  logic       test_leg = 1'b0;
  logic [4:0] code = '0;
  logic [5:0] idle = '0;
  logic       cmp_hi = 1'b0;
  logic       cmp_lo = 1'b0;

  logic dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on;
  logic [4:0] dac_code;
  logic leg_up, leg_dn, strobe;

  celbal_sequencer dut (
      .clk, .rst_n, .clk_lost, .stim_en, .bal_en, .test_en, .test_leg, .code, .idle, .cmp_hi,
      .cmp_lo, .dec_hi, .dec_lo, .swp_w, .swp_r, .swn_w, .swn_r, .swh, .park, .dac_on, .dac_code,
      .leg_up, .leg_dn, .strobe
  );

  logic [5:0] idle_values[7] = '{6'd0, 6'd1, 6'd2, 6'd3, 6'd5, 6'd39, 6'd63};

  int failures = 0;
  int checks = 0;
  int seed = 20261220;

  // Clock that can be stopped at either level
  logic clock_run = 1'b0;

  always begin
    #HALF_PERIOD;
    if (clock_run) clk = !clk;
  end

  // Reference model

  // Slots count from the pre-run start (0): cathodic 1..5, gap 6,
  // anodic 7..11, first idle 12, rest of idle up to 10 + IDLE.
  bit         model_running;
  int         slot;
  int         idle_periods;
  bit         model_stim, model_bal, model_test, model_leg;
  logic [4:0] model_code;
  bit         model_dec_hi, model_dec_lo;
  bit         expect_swh;

  function automatic int effective_idle(logic [5:0] value);
    return (value < 3) ? 3 : int'(value);
  endfunction

  function automatic int interval_of(int position);
    if (position == 0) return PRE;
    if (position <= 5) return CATH;
    if (position == 6) return GAP;
    if (position <= 11) return ANOD;
    if (position == 12) return FIRST_IDLE;
    return REST;
  endfunction

  function automatic string interval_name(int where);
    case (where)
      PRE: return "pre-run";
      CATH: return "cathodic phase";
      GAP: return "gap";
      ANOD: return "anodic phase";
      FIRST_IDLE: return "first idle period";
      default: return "rest of idle";
    endcase
  endfunction

  function automatic int model_interval();
    if (!model_running) return FIRST_IDLE;
    if (slot == 0 && !model_stim) return REST;
    return interval_of(slot);
  endfunction

  task automatic model_reset();
    model_running = 0;
    slot = 12;
    idle_periods = 3;
    model_stim = 0;
    model_bal = 0;
    model_test = 0;
    model_leg = 0;
    model_code = '0;
    model_dec_hi = 0;
    model_dec_lo = 0;
    expect_swh = 0;
  endtask

  always @(negedge rst_n) model_reset();
  always @(posedge clk_lost) model_reset();

  // Leg choices seen at the gap: balance with none, raise, lower, both;
  // balance off with a decision; test mode with each leg
  bit leg_cases[7];

  task automatic cover_legs();
    if (model_test) leg_cases[model_leg ? 5 : 6] = 1;
    else if (!model_bal) begin
      if (model_dec_hi || model_dec_lo) leg_cases[4] = 1;
    end else leg_cases[{model_dec_hi, model_dec_lo}] = 1;
  endtask

  always @(posedge clk)
    if (rst_n && !clk_lost) begin
      if (!model_running) begin
        model_running = 1;
        slot = 12;
      end else if (slot == 0 && !model_stim) begin
        slot = 12;
      end else if (slot == 10 + idle_periods) begin
        slot = 0;
      end else begin
        slot++;
      end

      if (slot == 6) cover_legs();

      if (slot == 0) begin
        model_stim = stim_en;
        model_bal = bal_en;
        model_test = test_en;
        model_leg = test_leg;
        model_code = code;
        idle_periods = effective_idle(idle);
      end
    end

  always @(negedge clk)
    if (rst_n && !clk_lost) begin
      if (model_running) expect_swh = (slot >= 12) || (slot == 0 && !model_stim);
      if (model_running && slot == 13) begin
        model_dec_hi = cmp_hi;
        model_dec_lo = cmp_lo;
      end
    end

  // Expected outputs: {dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on,
  // dac_code[4:0], leg_up, leg_dn, strobe}
  function automatic logic [16:0] expected();
    int  where;
    bit  raise, lower, dac;
    bit  cathodic, anodic, legs_set;
    where = model_interval();
    cathodic = model_running && where == CATH;
    anodic = model_running && where == ANOD;
    legs_set = model_running && (where == GAP || where == ANOD);
    dac = model_running && (where == PRE || where == CATH || where == GAP || where == ANOD);
    raise = 0;
    lower = 0;
    if (model_test) begin
      raise = model_leg;
      lower = !model_leg;
    end else if (model_bal) begin
      raise = model_dec_lo && !model_dec_hi;
      lower = model_dec_hi && !model_dec_lo;
    end
    return {model_dec_hi, model_dec_lo, anodic, cathodic, cathodic, anodic, expect_swh,
            !cathodic && !anodic, dac, model_code,
            legs_set && raise, !(legs_set && lower), model_running && slot == 13};
  endfunction

  function automatic logic [16:0] observed();
    return {dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on, dac_code,
            leg_up, leg_dn, strobe};
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL %0t ns: %s", $realtime, what);
  endtask

  task automatic compare(string when);
    logic [16:0] want, have;
    want = expected();
    have = observed();
    checks++;
    if (have !== want)
      fail($sformatf("%s, slot %0d: outputs %b, model %b", when, slot, have, want));
  endtask

  // Compare every output after every clock edge
  always @(posedge clk) #SETTLE compare("rising edge");
  always @(negedge clk) #SETTLE compare("falling edge");

  // Pulse monitors, independent of the model

  // Every cathodic phase must be followed by a gap and an anodic phase of the
  // same length and code; only a reset may cut a pulse.
  bit         pulse_open = 0;
  int         cathodic_periods, anodic_periods, gap_periods;
  logic [4:0] pulse_code;
  int         pulses_seen = 0;

  always @(negedge rst_n) pulse_open = 0;
  always @(posedge clk_lost) pulse_open = 0;

  always @(posedge clk) begin
    #SETTLE;
    if (rst_n && !clk_lost) begin
      if ((swp_w || swn_r) && (swp_r || swn_w)) fail("both bridge diagonals on");
      if ((swp_w || swp_r || swn_w || swn_r) && (swh || park)) fail("hold or park on with the bridge");

      if (swp_r && swn_w) begin
        if (!pulse_open) begin
          pulse_open = 1;
          pulse_code = dac_code;
          cathodic_periods = 0;
          gap_periods = 0;
          anodic_periods = 0;
        end
        if (anodic_periods != 0 || gap_periods != 0) fail("cathodic current after the gap");
        cathodic_periods++;
        if (dac_code !== pulse_code) fail("code changed in the cathodic phase");
      end else if (swp_w && swn_r) begin
        if (!pulse_open) fail("anodic phase without a cathodic phase");
        anodic_periods++;
        if (dac_code !== pulse_code) fail("anodic phase carries another code");
      end else if (pulse_open) begin
        if (anodic_periods == 0) begin
          gap_periods++;
          if (!dac_on) fail("DAC off in the gap");
        end else begin
          pulse_open = 0;
          pulses_seen++;
          if (cathodic_periods != 5 || gap_periods != 1 || anodic_periods != 5)
            fail($sformatf("pulse of %0d, %0d, %0d periods", cathodic_periods, gap_periods,
                           anodic_periods));
        end
        if (gap_periods > 1) fail("pulse cut after the cathodic phase");
      end
    end
  end

  // Coverage of input toggles by interval
  bit toggled[INTERVALS][INPUTS];

  function automatic logic [16:0] input_bits();
    return {cmp_lo, cmp_hi, idle, code, test_leg, test_en, bal_en, stim_en};
  endfunction

  task automatic apply_inputs(logic [16:0] value);
    logic [16:0] change;
    int where;
    change = value ^ input_bits();
    where = model_interval();
    for (int i = 0; i < INPUTS; i++) if (change[i]) toggled[where][i] = 1;
    {cmp_lo, cmp_hi, idle, code, test_leg, test_en, bal_en, stim_en} = value;
  endtask

  // Clock helpers
  task automatic wait_rising(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_for_slot(int target);
    do begin
      @(posedge clk);
      #SETTLE;
    end while (slot != target);
  endtask

  task automatic start_clock();
    clock_run = 1;
  endtask

  // Run whole stimulation periods, counted at each pre-run
  task automatic run_periods(int count);
    repeat (count) wait_for_slot(0);
  endtask

  task automatic set_decision(bit high, bit low);
    cmp_hi = high;
    cmp_lo = low;
  endtask

  // Stop the clock in an interval and pulse RST_N
  bit [INTERVALS-1:0] reset_covered[2];

  task automatic reset_in(int target, int offset_periods, bit clock_level);
    logic [16:0] open_state;
    int where;
    do begin
      @(posedge clk);
      #SETTLE;
    end while (model_interval() != target || !model_stim);
    repeat (offset_periods) @(posedge clk);
    if (clock_level == 0) @(negedge clk);
    #(HALF_PERIOD / 2);
    clock_run = 0;
    where = model_interval();
    #(HALF_PERIOD * 3);
    compare("clock stopped");

    rst_n = 0;
    #SETTLE;
    open_state = observed();
    checks++;
    if (open_state !== RESET_OUTPUTS)
      fail($sformatf("reset in the %s, clock %0d: outputs %b", interval_name(where), clock_level,
                     open_state));
    reset_covered[clock_level][where] = 1;

    // Hold with the clock stopped
    #(HALF_PERIOD * 20);
    compare("reset held");
    rst_n = 1;
    #(HALF_PERIOD * 3);
    compare("reset released");
    start_clock();
  endtask

  // Assert the clock-lost reset in an interval
  localparam int STOPPED_LOW = 0;
  localparam int STOPPED_HIGH = 1;
  localparam int RUNNING = 2;
  localparam int LOST_MODES = 3;
  localparam realtime TRIP = 30_000;

  bit [INTERVALS-1:0] lost_covered[LOST_MODES];
  bit                 lost_hold = 0;

  function automatic string mode_name(int mode);
    case (mode)
      STOPPED_LOW: return "clock stopped low";
      STOPPED_HIGH: return "clock stopped high";
      default: return "clock running";
    endcase
  endfunction

  // Fail on any output change while the clock-lost reset holds
  logic [16:0] outputs;

  assign outputs = {dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on, dac_code,
                    leg_up, leg_dn, strobe};

  always @(outputs)
    if (lost_hold) fail($sformatf("outputs moved to %b under the clock-lost reset", outputs));

  task automatic lost_in(int target, int offset_periods, int mode);
    logic [16:0] open_state;
    int where;
    int pulses_before;
    do begin
      @(posedge clk);
      #SETTLE;
    end while (model_interval() != target || !model_stim);
    repeat (offset_periods) @(posedge clk);
    if (mode == STOPPED_LOW) @(negedge clk);
    #(HALF_PERIOD / 2);
    where = model_interval();

    // Stop the clock until the timer trips
    if (mode != RUNNING) begin
      clock_run = 0;
      #TRIP;
      compare("clock stopped");
    end

    // Every switch must open at once
    clk_lost = 1;
    #SETTLE;
    open_state = observed();
    checks++;
    if (open_state !== RESET_OUTPUTS)
      fail($sformatf("clock-lost reset in the %s, %s: outputs %b", interval_name(where),
                     mode_name(mode), open_state));
    lost_covered[mode][where] = 1;
    lost_hold = 1;

    // Hold with the clock stopped, then with the clock back
    if (mode != RUNNING) begin
      #(HALF_PERIOD * 20);
      compare("clock-lost reset held");
      start_clock();
    end
    wait_rising(40);

    // Clear it with an RST_N pulse between clock edges
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 0;
    #(HALF_PERIOD / 4);
    clk_lost = 0;
    #(HALF_PERIOD / 8);
    compare("clock-lost reset cleared under RST_N");
    rst_n = 1;
    #SETTLE;
    lost_hold = 0;
    compare("reset released after the clock-lost reset");

    // A whole pulse must follow from reset
    pulses_before = pulses_seen;
    wait (pulses_seen > pulses_before);
  endtask

  function automatic int random_below(int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // Random stimulus: flip a few inputs at random points between edges
  task automatic random_periods(int count, int idle_limit);
    logic [16:0] value;
    int target = pulses_seen + count;
    while (pulses_seen < target) begin
      @(clk);
      #(1000 + random_below(8000));
      value = input_bits() ^ 17'($random(seed) & $random(seed) & $random(seed));
      if (value[14:9] > idle_limit) value[14:9] = value[14:9] % (idle_limit + 1);
      if (!value[0] && random_below(2) == 0) value[0] = 1;
      apply_inputs(value);
    end
  endtask

  // Reset test from unknown state
  logic       unknown_clk = 1'b0;
  logic       unknown_rst_n = 1'b1;
  logic       unknown_lost = 1'b0;
  logic       unknown_clock_run = 1'b0;
  logic [16:0] unknown_inputs = 'x;
  logic [16:0] unknown_out;
  logic [16:0] ever_unknown = '0;
  bit          reset_test_done = 0;

  celbal_sequencer reset_dut (
      .clk(unknown_clk), .rst_n(unknown_rst_n), .clk_lost(unknown_lost),
      .stim_en(unknown_inputs[0]), .bal_en(unknown_inputs[1]), .test_en(unknown_inputs[2]),
      .test_leg(unknown_inputs[3]), .code(unknown_inputs[8:4]), .idle(unknown_inputs[14:9]),
      .cmp_hi(unknown_inputs[15]), .cmp_lo(unknown_inputs[16]),
      .dec_hi(unknown_out[16]), .dec_lo(unknown_out[15]), .swp_w(unknown_out[14]),
      .swp_r(unknown_out[13]), .swn_w(unknown_out[12]), .swn_r(unknown_out[11]),
      .swh(unknown_out[10]), .park(unknown_out[9]), .dac_on(unknown_out[8]),
      .dac_code(unknown_out[7:3]), .leg_up(unknown_out[2]), .leg_dn(unknown_out[1]),
      .strobe(unknown_out[0])
  );

  // Second copy held by the clock-lost reset from power-up, with RST_N high.
  // Icarus runs no edge-triggered process for a level already present at time
  // zero, so clk_lost starts unknown and rises 1 ns in.
  logic        lost_rst_n = 1'b1;
  logic        lost_flag;
  logic [16:0] lost_out;
  logic [16:0] lost_ever_unknown = '0;

  celbal_sequencer lost_dut (
      .clk(unknown_clk), .rst_n(lost_rst_n), .clk_lost(lost_flag),
      .stim_en(unknown_inputs[0]), .bal_en(unknown_inputs[1]), .test_en(unknown_inputs[2]),
      .test_leg(unknown_inputs[3]), .code(unknown_inputs[8:4]), .idle(unknown_inputs[14:9]),
      .cmp_hi(unknown_inputs[15]), .cmp_lo(unknown_inputs[16]),
      .dec_hi(lost_out[16]), .dec_lo(lost_out[15]), .swp_w(lost_out[14]),
      .swp_r(lost_out[13]), .swn_w(lost_out[12]), .swn_r(lost_out[11]),
      .swh(lost_out[10]), .park(lost_out[9]), .dac_on(lost_out[8]),
      .dac_code(lost_out[7:3]), .leg_up(lost_out[2]), .leg_dn(lost_out[1]),
      .strobe(lost_out[0])
  );

  always begin
    #HALF_PERIOD;
    if (unknown_clock_run) unknown_clk = !unknown_clk;
  end

  task automatic check_known();
    for (int i = 0; i < 17; i++) begin
      if (unknown_out[i] === 1'bx || unknown_out[i] === 1'bz) ever_unknown[i] = 1;
      if (lost_out[i] === 1'bx || lost_out[i] === 1'bz) lost_ever_unknown[i] = 1;
    end
  endtask

  always @(unknown_clk) if (!reset_test_done && unknown_clock_run) #SETTLE check_known();

  initial begin : reset_test
    #SETTLE;
    lost_flag = 1;
    #(HALF_PERIOD - SETTLE);
    $display("reset test: outputs before reset %b", unknown_out);
    $display("reset test: outputs under the clock-lost reset %b", lost_out);

    // Assert reset with every input unknown and the clock stopped
    unknown_rst_n = 0;
    #SETTLE;
    check_known();
    #(HALF_PERIOD * 4);
    check_known();

    // Run the clock under reset, then release with known inputs
    unknown_clock_run = 1;
    #(HALF_PERIOD * 6);
    unknown_inputs = 17'b0_0_000101_10011_0_0_1_1;
    #(HALF_PERIOD * 3 + 1000);
    check_known();

    // Clear the clock-lost reset with an RST_N pulse, then release both
    lost_rst_n = 0;
    #500;
    lost_flag = 0;
    #1000;
    check_known();
    unknown_rst_n = 1;
    lost_rst_n = 1;
    #SETTLE;
    check_known();
    #(HALF_PERIOD * 2 * 40);
    reset_test_done = 1;
  end

  // Main sequence
  initial begin : main
    #SETTLE;
    rst_n = 0;
    #(HALF_PERIOD * 3 + 500);
    rst_n = 1;
    start_clock();

    $display("normal operation, IDLE 5, balance on");
    apply_inputs({1'b0, 1'b0, 6'd5, 5'd31, 1'b0, 1'b0, 1'b1, 1'b1});
    run_periods(3);

    $display("decisions: none, raise, lower, both");
    set_decision(0, 0);
    run_periods(2);
    set_decision(0, 1);
    run_periods(2);
    set_decision(1, 0);
    run_periods(2);
    set_decision(1, 1);
    run_periods(2);
    set_decision(0, 1);
    run_periods(1);
    set_decision(0, 0);
    run_periods(1);

    $display("IDLE values 0, 1, 2, 3, 5, 39, 63");
    foreach (idle_values[i]) begin
      idle = idle_values[i];
      code = 5'(i * 7 + 3);
      run_periods(3);
    end
    idle = 6'd5;

    $display("balance off");
    bal_en = 0;
    set_decision(0, 1);
    run_periods(3);
    set_decision(1, 0);
    run_periods(3);
    bal_en = 1;

    $display("test mode, both legs");
    test_en = 1;
    test_leg = 1;
    set_decision(1, 0);
    run_periods(3);
    test_leg = 0;
    set_decision(0, 1);
    run_periods(3);
    set_decision(0, 0);
    run_periods(2);
    test_en = 0;

    $display("STIM_EN low, then high");
    stim_en = 0;
    run_periods(4);
    stim_en = 1;
    run_periods(3);

    $display("reset with the clock stopped in every interval");
    for (int level = 0; level < 2; level++)
      for (int target = 0; target < INTERVALS; target++)
        reset_in(target, (target == CATH || target == ANOD) ? 2 : 0, level[0]);

    $display("clock-lost reset in every interval, clock stopped low, stopped high and running");
    for (int mode = 0; mode < LOST_MODES; mode++)
      for (int target = 0; target < INTERVALS; target++)
        lost_in(target, (target == CATH || target == ANOD) ? 2 : 0, mode);

    $display("random inputs");
    random_periods(150, 7);
    random_periods(30, 63);
    random_periods(150, 3);

    // Leave a clean state so the last pulse completes
    apply_inputs({1'b0, 1'b0, 6'd3, 5'd9, 1'b0, 1'b0, 1'b1, 1'b1});
    run_periods(3);

    wait (reset_test_done);
    report();
    $finish;
  end

  task automatic report();
    int missing = 0;
    int unknown = 0;
    for (int where = 0; where < INTERVALS; where++) begin
      for (int i = 0; i < INPUTS; i++)
        if (!toggled[where][i]) begin
          missing++;
          fail($sformatf("input bit %0d never toggled in the %s", i, interval_name(where)));
        end
      for (int level = 0; level < 2; level++)
        if (!reset_covered[level][where])
          fail($sformatf("no reset in the %s with the clock at %0d", interval_name(where), level));
      for (int mode = 0; mode < LOST_MODES; mode++)
        if (!lost_covered[mode][where])
          fail($sformatf("no clock-lost reset in the %s, %s", interval_name(where), mode_name(mode)));
    end
    for (int i = 0; i < 7; i++) if (!leg_cases[i]) fail($sformatf("leg case %0d not run", i));
    if (pulses_seen < 100) fail($sformatf("only %0d pulses", pulses_seen));
    for (int i = 0; i < 17; i++) unknown += ever_unknown[i] + lost_ever_unknown[i];
    $display("bench: %0d checks over %0d pulses, %0d input cases not toggled", checks, pulses_seen, missing);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
  endtask

endmodule

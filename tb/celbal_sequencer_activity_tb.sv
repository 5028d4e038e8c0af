// Celbal sequencer activity for power

`timescale 1ns / 1ps

module celbal_sequencer_activity_tb;

  localparam realtime HALF_PERIOD = 10_000;
  localparam realtime FIRST_EDGE = 10_000;
  localparam realtime ASSERT = 1_000;
  localparam realtime RELEASE = 15_000;
  localparam realtime COMPARATOR_DELAY = 20;

  // Residual steps of the loop bench at code 31 on 47 nF, in mV
  localparam real EXCESS_STEP = -5.3;
  localparam real LEG_STEP = 15.8;
  localparam real THRESHOLD = 25.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_lost = 1'b0;
  logic       stim_en = 1'b1;
  logic       bal_en = 1'b1;
  logic       test_en = 1'b0;
  logic       test_leg = 1'b0;
  logic [4:0] code = 5'd31;
  logic [5:0] idle = 6'd5;
  logic       cmp_hi = 1'b1;
  logic       cmp_lo = 1'b1;

  logic dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on;
  logic [4:0] dac_code;
  logic leg_up, leg_dn, strobe;

  celbal_sequencer dut (
      .clk, .rst_n, .clk_lost, .stim_en, .bal_en, .test_en, .test_leg, .code, .idle, .cmp_hi,
      .cmp_lo, .dec_hi, .dec_lo, .swp_w, .swp_r, .swn_w, .swn_r, .swh, .park, .dac_on, .dac_code,
      .leg_up, .leg_dn, .strobe
  );

  int     periods = 30;
  int     warmup = 6;
  string  vcd_file = "activity.vcd";
  int     idle_value = 5;
  int     failures = 0;
  int     strobes = 0;
  int     raises = 0;
  int     lowers = 0;
  real    residual = 0.0;
  logic   raise_seen = 1'b0;
  logic   lower_seen = 1'b0;

  // Clock from the first rising edge at 10 us
  initial begin
    #FIRST_EDGE;
    forever begin
      clk = 1'b1;
      #HALF_PERIOD;
      clk = 1'b0;
      #HALF_PERIOD;
    end
  end

  // Reset asserted after time 0, so that it has an edge, and released between clock edges
  initial begin
    #ASSERT rst_n = 1'b0;
    #(RELEASE - ASSERT) rst_n = 1'b1;
  end

  // Anodic leg seen during the phase
  always @(posedge swn_r or posedge leg_up or negedge leg_dn) begin
    if (swn_r && leg_up) raise_seen = 1'b1;
    if (swn_r && !leg_dn) lower_seen = 1'b1;
  end

  // Residual after each pulse: cathodic excess plus the anodic leg
  always @(negedge swn_r) begin
    residual += EXCESS_STEP;
    if (raise_seen) begin
      residual += LEG_STEP;
      raises++;
    end
    if (lower_seen) begin
      residual -= LEG_STEP;
      lowers++;
    end
    raise_seen = 1'b0;
    lower_seen = 1'b0;
  end

  // Window comparator: both outputs high in reset, resolved on the strobe
  always @(posedge strobe) begin
    #COMPARATOR_DELAY;
    cmp_hi = residual > THRESHOLD;
    cmp_lo = residual < -THRESHOLD;
  end

  always @(negedge strobe) begin
    #COMPARATOR_DELAY;
    cmp_hi = 1'b1;
    cmp_lo = 1'b1;
  end

  // Outputs known once reset has acted
  always @(posedge clk)
    if (rst_n && ((^{dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on, dac_code,
                     leg_up, leg_dn, strobe}) === 1'bx)) begin
      failures++;
      if (failures <= 10) $display("FAIL %t: unknown output", $realtime);
    end

  // Signature of the outputs, sampled in the middle of each clock half
  logic [31:0] signature = '0;

  initial begin
    #(FIRST_EDGE + HALF_PERIOD / 2);
    forever begin
      signature = {signature[30:0], signature[31] ^ signature[21] ^ signature[1] ^ signature[0]}
          ^ {15'd0, dec_hi, dec_lo, swp_w, swp_r, swn_w, swn_r, swh, park, dac_on, dac_code,
             leg_up, leg_dn, strobe};
      #HALF_PERIOD;
    end
  end

  // Dump whole periods, from one strobe to another
  initial begin
    $timeformat(-9, 0, " ns", 12);
    void'($value$plusargs("idle=%d", idle_value));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("warmup=%d", warmup));
    void'($value$plusargs("vcd=%s", vcd_file));
    idle = idle_value[5:0];
    $display("activity: IDLE %0d, %0d periods dumped to %s", idle_value, periods, vcd_file);

    repeat (warmup) @(posedge strobe);
    $dumpfile(vcd_file);
    $dumpvars(2, dut);
    repeat (periods) @(posedge strobe);
    $dumpflush;

    if (raises == 0) begin
      failures++;
      $display("FAIL: no raised anodic phase, so the decisions never changed");
    end
    $display("activity: %0d raised and %0d lowered anodic phases, residual %.1f mV", raises,
             lowers, residual);
    $display("activity: output signature %h", signature);
    $display("activity_failures = %0d", failures);
    $finish;
  end

  // Stop a run whose strobe never comes
  initial begin
    #((warmup + periods + 2) * 80 * 2 * HALF_PERIOD);
    $display("FAIL: strobe stopped");
    $display("activity_failures = %0d", failures + 1);
    $finish;
  end

endmodule

// Celbal pulse sequencer

`timescale 1ns / 1ps

module celbal_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk_lost,
    input  logic       stim_en,
    input  logic       bal_en,
    input  logic       test_en,
    input  logic       test_leg,
    input  logic [4:0] code,
    input  logic [5:0] idle,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       dec_hi,
    output logic       dec_lo,
    output logic       swp_w,
    output logic       swp_r,
    output logic       swn_w,
    output logic       swn_r,
    output logic       swh,
    output logic       park,
    output logic       dac_on,
    output logic [4:0] dac_code,
    output logic       leg_up,
    output logic       leg_dn,
    output logic       strobe
);

  typedef enum logic [2:0] {
    START,
    IDLE_FIRST,
    IDLE_REST,
    PRERUN,
    CATHODIC,
    GAP,
    ANODIC
  } phase_t;

  localparam logic [5:0] PHASE_LAST = 6'd4;
  localparam logic [5:0] IDLE_MIN = 6'd3;

  phase_t     phase;
  logic [5:0] count;

  // Asynchronous reset from RST_N or a lost clock
  logic reset_n;

  assign reset_n = rst_n && !clk_lost;

  // Pulse settings, held for one period
  logic [4:0] code_q;
  logic [5:0] idle_q;
  logic       stim_q;
  logic       bal_q;
  logic       test_q;
  logic       test_leg_q;

  phase_t     phase_next;
  logic [5:0] count_next;
  logic [5:0] rest_last;
  logic       load;
  logic       stim_next;

  // Settings are taken as the pre-run starts
  assign rest_last = (idle_q < IDLE_MIN) ? 6'd0 : idle_q - IDLE_MIN;
  assign load      = (phase == IDLE_REST) && (count == rest_last);
  assign stim_next = load ? stim_en : stim_q;

  // Next phase
  always_comb begin
    phase_next = phase;
    count_next = count + 6'd1;

    case (phase)
      START: begin
        phase_next = IDLE_FIRST;
        count_next = '0;
      end
      IDLE_FIRST: begin
        phase_next = IDLE_REST;
        count_next = '0;
      end
      IDLE_REST:
        if (load) begin
          phase_next = PRERUN;
          count_next = '0;
        end
      PRERUN: begin
        if (stim_q) phase_next = CATHODIC;
        else phase_next = IDLE_FIRST;
        count_next = '0;
      end
      CATHODIC:
        if (count == PHASE_LAST) begin
          phase_next = GAP;
          count_next = '0;
        end
      GAP: begin
        phase_next = ANODIC;
        count_next = '0;
      end
      ANODIC:
        if (count == PHASE_LAST) begin
          phase_next = IDLE_FIRST;
          count_next = '0;
        end
      default: begin
        phase_next = IDLE_FIRST;
        count_next = '0;
      end
    endcase
  end

  // Anodic leg choice
  logic raise;
  logic lower;

  always_comb begin
    if (test_q) begin
      raise = test_leg_q;
      lower = !test_leg_q;
    end else if (bal_q && (dec_hi != dec_lo)) begin
      raise = dec_lo;
      lower = dec_hi;
    end else begin
      raise = 1'b0;
      lower = 1'b0;
    end
  end

  // Phase and settings registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase      <= START;
      count      <= '0;
      code_q     <= '0;
      idle_q     <= '0;
      stim_q     <= 1'b0;
      bal_q      <= 1'b0;
      test_q     <= 1'b0;
      test_leg_q <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      if (load) begin
        code_q     <= code;
        idle_q     <= idle;
        stim_q     <= stim_en;
        bal_q      <= bal_en;
        test_q     <= test_en;
        test_leg_q <= test_leg;
      end
    end

  // Switch registers, set from the phase being entered so that no output glitches
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      swp_w  <= 1'b0;
      swp_r  <= 1'b0;
      swn_w  <= 1'b0;
      swn_r  <= 1'b0;
      park   <= 1'b1;  // holds SNK up, so the sink's output node never collapses
      dac_on <= 1'b0;
      leg_up <= 1'b0;
      leg_dn <= 1'b1;
      strobe <= 1'b0;
    end else begin
      swp_r  <= (phase_next == CATHODIC);
      swn_w  <= (phase_next == CATHODIC);
      swp_w  <= (phase_next == ANODIC);
      swn_r  <= (phase_next == ANODIC);
      park   <= !(phase_next == CATHODIC || phase_next == ANODIC);
      dac_on <= (phase_next == PRERUN && stim_next) || phase_next == CATHODIC
                || phase_next == GAP || phase_next == ANODIC;
      leg_up <= (phase_next == GAP || phase_next == ANODIC) && raise;
      leg_dn <= !((phase_next == GAP || phase_next == ANODIC) && lower);
      strobe <= (phase == IDLE_FIRST);
    end

  // Hold switch and decision, on the falling edge
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      swh    <= 1'b0;
      dec_hi <= 1'b0;
      dec_lo <= 1'b0;
    end else begin
      swh <= (phase == IDLE_FIRST || phase == IDLE_REST || (phase == PRERUN && !stim_q));
      if (strobe) begin
        dec_hi <= cmp_hi;
        dec_lo <= cmp_lo;
      end
    end

  assign dac_code = code_q;

endmodule

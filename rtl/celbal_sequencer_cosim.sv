// Celbal sequencer for d_cosim

`timescale 1ns / 1ps

// The co-simulation interface sees one input and one output vector, in the
// order of the celbal_logic ports (element 0 is the first listed pin).
module celbal_sequencer_cosim (
    input  logic [0:19] pins_in,
    output logic [0:16] pins_out
);

  celbal_sequencer sequencer (
      .clk     (pins_in[0]),
      .rst_n   (pins_in[1]),
      .clk_lost(pins_in[2]),
      .stim_en (pins_in[3]),
      .bal_en  (pins_in[4]),
      .test_en (pins_in[5]),
      .test_leg(pins_in[6]),
      .code    ({pins_in[11], pins_in[10], pins_in[9], pins_in[8], pins_in[7]}),
      .idle    ({pins_in[17], pins_in[16], pins_in[15], pins_in[14], pins_in[13], pins_in[12]}),
      .cmp_hi  (pins_in[18]),
      .cmp_lo  (pins_in[19]),
      .dec_hi  (pins_out[0]),
      .dec_lo  (pins_out[1]),
      .swp_w   (pins_out[2]),
      .swp_r   (pins_out[3]),
      .swn_w   (pins_out[4]),
      .swn_r   (pins_out[5]),
      .swh     (pins_out[6]),
      .park    (pins_out[7]),
      .dac_on  (pins_out[8]),
      .dac_code({pins_out[13], pins_out[12], pins_out[11], pins_out[10], pins_out[9]}),
      .leg_up  (pins_out[14]),
      .leg_dn  (pins_out[15]),
      .strobe  (pins_out[16])
  );

endmodule

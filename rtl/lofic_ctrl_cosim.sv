// Flat-vector wrapper of lofic_ctrl for the ngspice d_cosim model.
module lofic_ctrl_cosim (
  input  logic [11:0] in_bits,
  output logic [24:0] out_bits
);

  // The vlnggen shim hands over ports in its own order, so the pins travel as two vectors.
  // Its output vector carries at most 32 bits; a 33rd came out wrong, so the pass codes
  // stay inside and the cal bench rebuilds them from CMP.
  lofic_ctrl controller (
    .CLK        (in_bits[0]),
    .RST_N      (in_bits[1]),
    .PGOOD      (in_bits[2]),
    .CAL_REQ    (in_bits[3]),
    .IDLE       (in_bits[4]),
    .T_RST      (in_bits[5]),
    .T_TG       (in_bits[6]),
    .T_SG       (in_bits[7]),
    .T_SEL      (in_bits[8]),
    .T_FBEN     (in_bits[9]),
    .T_FBOFF    (in_bits[10]),
    .CMP        (in_bits[11]),
    .RST        (out_bits[0]),
    .TG         (out_bits[1]),
    .SG         (out_bits[2]),
    .SEL        (out_bits[3]),
    .FBEN       (out_bits[4]),
    .FBOFF      (out_bits[5]),
    .FE         (out_bits[9:6]),
    .INJ5       (out_bits[10]),
    .INJ8       (out_bits[11]),
    .SA         (out_bits[12]),
    .SB         (out_bits[13]),
    .AZA        (out_bits[14]),
    .AZB        (out_bits[15]),
    .AZO        (out_bits[23]),
    .XFER       (out_bits[24]),
    .LATCH      (out_bits[16]),
    .BUSY       (out_bits[17]),
    .CODE       (out_bits[21:18]),
    .CAL_FAIL   (out_bits[22]),
    .PASS1_CODE (),
    .PASS2_CODE ()
  );

endmodule

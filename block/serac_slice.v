// serac_slice: one pixel's digital slice of the SERAC column, first form (plan step 3).
// Structural Verilog: every instance is a SERAC cell, named here and kept by the flow
// (dont_touch, own footprints); the flow may add only kit buffers, tie and fill cells.
//
// DISC is the discriminator output: it idles low and rises for each hit. The front end
// serac_stinv_r1_1 inverts it, so HIT_N idles high and falls on a hit (README, polarity in the
// column). The other Schmitt cells each sit on a path of their own between block pins, so that
// the block uses every row cell (SERAC architecture, section 8). EN is a block pin with no load
// until the enable gate (serac_stnand2_1) exists.
module serac_slice (
    input  wire DISC,
    input  wire EN,
    output wire HIT_N,
    input  wire SPARE0_A,
    output wire SPARE0_Y,
    input  wire SPARE1_A,
    output wire SPARE1_Y
);

    // Front end: I1/I2 = 1.
    serac_stinv_r1_1 u_fe (.A(DISC), .Y(HIT_N));

    // Wide loop, I1/I2 = 1/4, on its own path.
    serac_stinv_r0p25_1 u_spare0 (.A(SPARE0_A), .Y(SPARE0_Y));

    // Narrow loop, I1/I2 = 4, on its own path.
    serac_stinv_r4_1 u_spare1 (.A(SPARE1_A), .Y(SPARE1_Y));

endmodule

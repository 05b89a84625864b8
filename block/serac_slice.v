// serac_slice: one pixel's digital slice of the SERAC column (SERAC architecture, section 8),
// with the central cells (plan step 4). Structural Verilog: every instance is a SERAC cell, named
// here and kept by the flow (dont_touch, own footprints); the flow may add only kit fill cells.
// The flow does not synthesise it (SYNTH_NETLIST_FILES in block/config.mk): it is structural.
//
// DISC is the discriminator output: it idles low and rises for each hit. The front end
// serac_stinv_r1_1 inverts it, so hit_n idles high and falls on a hit (README, polarity in the
// column). hit_n sets the hit latch (HIT_N, active low) and clocks the first counter bit, which
// counts on its rising edge, at the end of the hit. Eight serac_tcnt_1 form a ripple counter:
// each Q_N clocks the next bit. RST clears the latch and CLR the counter, each from a block pin.
// Nine serac_tbuf_2, enabled together by SEL, put the latch's Q on BUS[8] and the count Q[7:0] on
// BUS[7:0], the column bus. The counter bits switch from VDDC and VSSC, which block/pdn.tcl brings
// in on Metal5; they are supply nets and no port of this netlist. EN is a block pin with no load
// until the enable gate (serac_stnand2_1) exists. The two other Schmitt cells each sit on a path
// of their own between block pins, so that the block uses every row cell.
module serac_slice (
    input  wire       DISC,
    input  wire       EN,
    input  wire       RST,
    input  wire       CLR,
    input  wire       SEL,
    output wire [8:0] BUS,
    input  wire       SPARE0_A,
    output wire       SPARE0_Y,
    input  wire       SPARE1_A,
    output wire       SPARE1_Y
);

    wire       hit_n;
    wire       hit;
    wire [7:0] q;
    wire [8:1] clk;

    // Front end: I1/I2 = 1.
    serac_stinv_r1_1 u_fe (.A(DISC), .Y(hit_n));

    // Hit latch: set by hit_n low, cleared by RST.
    serac_hitlatch_1 u_latch (.HIT_N(hit_n), .RST(RST), .Q(hit));

    // Ripple counter: bit 0 is clocked by hit_n, bit k + 1 by bit k's Q_N (clk[k + 1]).
    serac_tcnt_1 u_cnt0 (.CLK(hit_n), .CLR(CLR), .Q(q[0]), .Q_N(clk[1]));
    serac_tcnt_1 u_cnt1 (.CLK(clk[1]), .CLR(CLR), .Q(q[1]), .Q_N(clk[2]));
    serac_tcnt_1 u_cnt2 (.CLK(clk[2]), .CLR(CLR), .Q(q[2]), .Q_N(clk[3]));
    serac_tcnt_1 u_cnt3 (.CLK(clk[3]), .CLR(CLR), .Q(q[3]), .Q_N(clk[4]));
    serac_tcnt_1 u_cnt4 (.CLK(clk[4]), .CLR(CLR), .Q(q[4]), .Q_N(clk[5]));
    serac_tcnt_1 u_cnt5 (.CLK(clk[5]), .CLR(CLR), .Q(q[5]), .Q_N(clk[6]));
    serac_tcnt_1 u_cnt6 (.CLK(clk[6]), .CLR(CLR), .Q(q[6]), .Q_N(clk[7]));
    serac_tcnt_1 u_cnt7 (.CLK(clk[7]), .CLR(CLR), .Q(q[7]), .Q_N(clk[8]));

    // Read-out drivers, enabled by SEL.
    serac_tbuf_2 u_drv0 (.A(q[0]), .OE(SEL), .Z(BUS[0]));
    serac_tbuf_2 u_drv1 (.A(q[1]), .OE(SEL), .Z(BUS[1]));
    serac_tbuf_2 u_drv2 (.A(q[2]), .OE(SEL), .Z(BUS[2]));
    serac_tbuf_2 u_drv3 (.A(q[3]), .OE(SEL), .Z(BUS[3]));
    serac_tbuf_2 u_drv4 (.A(q[4]), .OE(SEL), .Z(BUS[4]));
    serac_tbuf_2 u_drv5 (.A(q[5]), .OE(SEL), .Z(BUS[5]));
    serac_tbuf_2 u_drv6 (.A(q[6]), .OE(SEL), .Z(BUS[6]));
    serac_tbuf_2 u_drv7 (.A(q[7]), .OE(SEL), .Z(BUS[7]));
    serac_tbuf_2 u_drv8 (.A(hit), .OE(SEL), .Z(BUS[8]));

    // Wide loop, I1/I2 = 1/4, on its own path.
    serac_stinv_r0p25_1 u_spare0 (.A(SPARE0_A), .Y(SPARE0_Y));

    // Narrow loop, I1/I2 = 4, on its own path.
    serac_stinv_r4_1 u_spare1 (.A(SPARE1_A), .Y(SPARE1_Y));

endmodule

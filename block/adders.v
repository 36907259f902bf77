// The 4-bit adders of the comparison, over generic cells that block/techmap.v maps onto grapl's.
//
// A ripple-carry adder chains four full adders; a carry-select adder runs two chains, one with a
// carry-in of 0 and one of 1, and picks each sum bit and the carry-out with a 2:1 multiplexer
// driven by the carry-in. The generic cells carry their behaviour here, so this file is also the
// Verilog model that the block's 0.5 V run is checked against. A top names each style with a
// STYLE parameter; styles of cells not drawn yet stand behind a define of the cell's name.
`default_nettype none

// full adder; STYLE picks the cells: "fa_1" is gr_fa_1, "fa_dpl_1" gr_fa_dpl_1, "xm" two
// gr_xor2_1 for the sum and gr_maj3_1 for the carry
module grapl_fa #(parameter STYLE = "fa_1") (input wire a, b, ci, output wire s, co);
    assign s = a ^ b ^ ci;
    assign co = (a & b) | (a & ci) | (b & ci);
endmodule

// half adder, gr_ha_1
module grapl_ha (input wire a, b, output wire s, co);
    assign s = a ^ b;
    assign co = a & b;
endmodule

// 2:1 multiplexer, x = a0 when sel is 0, as x = a0 ^ (sel & (a0 ^ a1)): two gr_xor2_1 and the
// COUT of a gr_ha_1, because the kit's mux2_1 does not switch at ss -40 C and 0.5 V
module grapl_mux2 (input wire a0, a1, sel, output wire x);
    assign x = a0 ^ (sel & (a0 ^ a1));
endmodule

// 4-bit ripple-carry adder of one full-adder style
module rca4 #(parameter STYLE = "fa_1") (
    input wire [3:0] a, b, input wire ci, output wire [3:0] s, output wire co
);
    wire [4:0] c;
    assign c[0] = ci;
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g
            grapl_fa #(.STYLE(STYLE)) fa (.a(a[i]), .b(b[i]), .ci(c[i]), .s(s[i]), .co(c[i + 1]));
        end
    endgenerate
    assign co = c[4];
endmodule

// 4-bit ripple-carry adder with a half adder on bit 0, so no carry-in
module rca4_ha #(parameter STYLE = "xm") (
    input wire [3:0] a, b, output wire [3:0] s, output wire co
);
    wire [4:0] c;
    grapl_ha ha (.a(a[0]), .b(b[0]), .s(s[0]), .co(c[1]));
    genvar i;
    generate
        for (i = 1; i < 4; i = i + 1) begin : g
            grapl_fa #(.STYLE(STYLE)) fa (.a(a[i]), .b(b[i]), .ci(c[i]), .s(s[i]), .co(c[i + 1]));
        end
    endgenerate
    assign co = c[4];
endmodule

// 4-bit carry-select adder: chains for carry-in 0 and 1, then a multiplexer per sum bit and for
// the carry-out
module csa4 #(parameter STYLE = "fa_1") (
    input wire [3:0] a, b, input wire ci, output wire [3:0] s, output wire co
);
    wire [3:0] s0, s1;
    wire co0, co1;
    rca4 #(.STYLE(STYLE)) chain0 (.a(a), .b(b), .ci(1'b0), .s(s0), .co(co0));
    rca4 #(.STYLE(STYLE)) chain1 (.a(a), .b(b), .ci(1'b1), .s(s1), .co(co1));
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g
            grapl_mux2 mux (.a0(s0[i]), .a1(s1[i]), .sel(ci), .x(s[i]));
        end
    endgenerate
    grapl_mux2 muxc (.a0(co0), .a1(co1), .sel(ci), .x(co));
endmodule

// The central block of CI's first stage: the ripple-carry adders of gr_fa_1, of gr_fa_dpl_1 and
// of gr_xor2_1 with gr_maj3_1 and gr_ha_1 on bit 0, and one carry-select adder of gr_fa_1.
// Each adder has its own ports, so that a bench can drive one at a time.
module central (
    input wire [3:0] fa_a, fa_b, input wire fa_ci, output wire [3:0] fa_s, output wire fa_co,
`ifdef GR_FA_DPL_1
    input wire [3:0] dpl_a, dpl_b, input wire dpl_ci, output wire [3:0] dpl_s, output wire dpl_co,
`endif
    input wire [3:0] xm_a, xm_b, output wire [3:0] xm_s, output wire xm_co,
    input wire [3:0] csfa_a, csfa_b, input wire csfa_ci, output wire [3:0] csfa_s,
    output wire csfa_co
);
    rca4 #(.STYLE("fa_1")) rca_fa (.a(fa_a), .b(fa_b), .ci(fa_ci), .s(fa_s), .co(fa_co));
`ifdef GR_FA_DPL_1
    rca4 #(.STYLE("fa_dpl_1")) rca_dpl (.a(dpl_a), .b(dpl_b), .ci(dpl_ci), .s(dpl_s), .co(dpl_co));
`endif
    rca4_ha #(.STYLE("xm")) rca_xm (.a(xm_a), .b(xm_b), .s(xm_s), .co(xm_co));
    csa4 #(.STYLE("fa_1")) csa_fa (.a(csfa_a), .b(csfa_b), .ci(csfa_ci), .s(csfa_s), .co(csfa_co));
endmodule

// The full block of CI's second stage: a ripple-carry and a carry-select adder of every
// full-adder cell that is drawn, and the ripple-carry adder of gr_xor2_1, gr_maj3_1 and gr_ha_1.
module block (
    input wire [3:0] fa_a, fa_b, input wire fa_ci, output wire [3:0] fa_s, output wire fa_co,
    input wire [3:0] csfa_a, csfa_b, input wire csfa_ci, output wire [3:0] csfa_s,
    output wire csfa_co,
`ifdef GR_FA_DPL_1
    input wire [3:0] dpl_a, dpl_b, input wire dpl_ci, output wire [3:0] dpl_s, output wire dpl_co,
    input wire [3:0] csdpl_a, csdpl_b, input wire csdpl_ci, output wire [3:0] csdpl_s,
    output wire csdpl_co,
`endif
`ifdef GR_FA_2
    input wire [3:0] fa2_a, fa2_b, input wire fa2_ci, output wire [3:0] fa2_s, output wire fa2_co,
    input wire [3:0] csfa2_a, csfa2_b, input wire csfa2_ci, output wire [3:0] csfa2_s,
    output wire csfa2_co,
`endif
`ifdef GR_FA_TG_1
    input wire [3:0] tg_a, tg_b, input wire tg_ci, output wire [3:0] tg_s, output wire tg_co,
    input wire [3:0] cstg_a, cstg_b, input wire cstg_ci, output wire [3:0] cstg_s,
    output wire cstg_co,
`endif
`ifdef GR_FA_CPL_1
    input wire [3:0] cpl_a, cpl_b, input wire cpl_ci, output wire [3:0] cpl_s, output wire cpl_co,
    input wire [3:0] cscpl_a, cscpl_b, input wire cscpl_ci, output wire [3:0] cscpl_s,
    output wire cscpl_co,
`endif
    input wire [3:0] xm_a, xm_b, output wire [3:0] xm_s, output wire xm_co
);
    rca4 #(.STYLE("fa_1")) rca_fa (.a(fa_a), .b(fa_b), .ci(fa_ci), .s(fa_s), .co(fa_co));
    csa4 #(.STYLE("fa_1")) csa_fa (.a(csfa_a), .b(csfa_b), .ci(csfa_ci), .s(csfa_s), .co(csfa_co));
`ifdef GR_FA_DPL_1
    rca4 #(.STYLE("fa_dpl_1")) rca_dpl (.a(dpl_a), .b(dpl_b), .ci(dpl_ci), .s(dpl_s), .co(dpl_co));
    csa4 #(.STYLE("fa_dpl_1")) csa_dpl (.a(csdpl_a), .b(csdpl_b), .ci(csdpl_ci), .s(csdpl_s),
                                        .co(csdpl_co));
`endif
`ifdef GR_FA_2
    rca4 #(.STYLE("fa_2")) rca_fa2 (.a(fa2_a), .b(fa2_b), .ci(fa2_ci), .s(fa2_s), .co(fa2_co));
    csa4 #(.STYLE("fa_2")) csa_fa2 (.a(csfa2_a), .b(csfa2_b), .ci(csfa2_ci), .s(csfa2_s),
                                    .co(csfa2_co));
`endif
`ifdef GR_FA_TG_1
    rca4 #(.STYLE("fa_tg_1")) rca_tg (.a(tg_a), .b(tg_b), .ci(tg_ci), .s(tg_s), .co(tg_co));
    csa4 #(.STYLE("fa_tg_1")) csa_tg (.a(cstg_a), .b(cstg_b), .ci(cstg_ci), .s(cstg_s),
                                      .co(cstg_co));
`endif
`ifdef GR_FA_CPL_1
    rca4 #(.STYLE("fa_cpl_1")) rca_cpl (.a(cpl_a), .b(cpl_b), .ci(cpl_ci), .s(cpl_s), .co(cpl_co));
    csa4 #(.STYLE("fa_cpl_1")) csa_cpl (.a(cscpl_a), .b(cscpl_b), .ci(cscpl_ci), .s(cscpl_s),
                                        .co(cscpl_co));
`endif
    rca4_ha #(.STYLE("xm")) rca_xm (.a(xm_a), .b(xm_b), .s(xm_s), .co(xm_co));
endmodule

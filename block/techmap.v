// Techmap from the generic cells of block/adders.v onto grapl's cells, one STYLE each.
`default_nettype none

module grapl_fa #(parameter STYLE = "fa_1") (input wire a, b, ci, output wire s, co);
    generate
        case (STYLE)
            "fa_1": begin : m
                gr_fa_1 u (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT(co));
            end
            "fa_dpl_1": begin : m
                gr_fa_dpl_1 u (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT(co));
            end
            "fa_2": begin : m
                gr_fa_2 u (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT(co));
            end
            "fa_tg_1": begin : m
                gr_fa_tg_1 u (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT(co));
            end
            "fa_cpl_1": begin : m
                gr_fa_cpl_1 u (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT(co));
            end
            "xm": begin : m
                wire p;
                gr_xor2_1 x1 (.A(a), .B(b), .X(p));
                gr_xor2_1 x2 (.A(p), .B(ci), .X(s));
                gr_maj3_1 mj (.A(a), .B(b), .C(ci), .X(co));
            end
            default: begin : m
                // an unknown style stops synthesis: no module of this name exists
                grapl_unknown_style fail (.a(a));
            end
        endcase
    endgenerate
endmodule

module grapl_ha (input wire a, b, output wire s, co);
    gr_ha_1 u (.A(a), .B(b), .SUM(s), .COUT(co));
endmodule

module grapl_mux2 (input wire a0, a1, sel, output wire x);
    wire d, t, unused;
    gr_xor2_1 x1 (.A(a0), .B(a1), .X(d));
    gr_ha_1 h (.A(sel), .B(d), .COUT(t), .SUM(unused));
    gr_xor2_1 x2 (.A(a0), .B(t), .X(x));
endmodule

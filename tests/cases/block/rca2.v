// Two-bit ripple of gr_fa_1 with a tie, as block/synth.tcl writes a netlist
module rca2(a, b, s, co);
  input [1:0] a;
  wire [1:0] a;
  input [1:0] b;
  wire [1:0] b;
  output [1:0] s;
  wire [1:0] s;
  output co;
  wire co;
  wire _0_;
  wire \c [1] ;
  sky130_fd_sc_hd__conb_1 _1_ (
    .LO(_0_)
  );
  gr_fa_1 \g[0].fa.m.u  (
    .A(a[0]),
    .B(b[0]),
    .CIN(_0_),
    .COUT(\c [1] ),
    .SUM(s[0])
  );
  gr_fa_1 \g[1].fa.m.u  (
    .A(a[1]),
    .B(b[1]),
    .CIN(\c [1] ),
    .COUT(co),
    .SUM(s[1])
  );
endmodule

// Port list of the central block as our synthesis declares it, for the block run's model tests
module central(fa_a, fa_b, fa_ci, fa_s, fa_co, xm_a, xm_b, xm_s, xm_co, csfa_a, csfa_b, csfa_ci, csfa_s, csfa_co);
  input [3:0] fa_a;
  input [3:0] fa_b;
  input fa_ci;
  output [3:0] fa_s;
  output fa_co;
  input [3:0] xm_a;
  input [3:0] xm_b;
  output [3:0] xm_s;
  output xm_co;
  input [3:0] csfa_a;
  input [3:0] csfa_b;
  input csfa_ci;
  output [3:0] csfa_s;
  output csfa_co;
endmodule

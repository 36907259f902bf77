// The test layout's ports and one more, z, which the layout does not label
module tiny(a, y, z);
  input a;
  output y;
  output [1:0] z;
endmodule

// Ports of the one-device test layout that the extraction tests draw
module tiny(a, y);
  input a;
  output y;
endmodule

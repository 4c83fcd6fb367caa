module gate(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = a;
endmodule

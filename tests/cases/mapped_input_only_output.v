module gate(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  sg13g2_nand2_2 _0_ (
    .A(a),
    .B(y),
    .Y(z)
  );
endmodule

module gate(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(z)
  );
endmodule

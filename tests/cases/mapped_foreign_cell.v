module gate(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  sg13g2_and2_1 _0_ (
    .A(a),
    .B(b),
    .X(y)
  );
endmodule

module gate(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  \$_AND_  _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule

// 4-to-1 multiplexer and an and-or-invert busy flag
module mux4 (
  input  [3:0] d,
  input  [1:0] s,
  input  [4:0] r,
  output       y,
  output       busy
);
  assign y = s[1] ? (s[0] ? d[3] : d[2]) : (s[0] ? d[1] : d[0]);
  assign busy = ~((r[0] & r[1]) | (r[2] & r[3]) | r[4]);
endmodule

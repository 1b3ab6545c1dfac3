// two registers in series with no logic between them; the second one's hold is the test
module shift2 (
  input  clk,
  input  d,
  input  e,
  output q,
  output r
);
  reg a, b, c;

  always @(posedge clk) begin
    a <= d;
    b <= a;
    c <= ~(a & e) | b;
  end

  assign q = b;
  assign r = c;
endmodule

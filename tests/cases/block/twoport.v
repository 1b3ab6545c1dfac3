module twoport (
  input  clk,
  input  d,
  output q,
  output r
);
  reg a;

  always @(posedge clk)
    a <= d;

  assign q = a;
  assign r = a;
endmodule

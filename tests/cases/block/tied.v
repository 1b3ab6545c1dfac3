module tied (
  input  clk,
  input  d,
  output q,
  output z
);
  reg a;

  always @(posedge clk)
    a <= d;

  assign q = a;
  assign z = 1'b0;
endmodule

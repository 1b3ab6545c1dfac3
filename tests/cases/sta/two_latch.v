// no VDD or VSS connections, since the Liberty cells carry no pg_pin groups
module two_latch (clk, din, qout);
  input clk;
  input din;
  output qout;
  wire din_b;
  wire q1;
  wire q1_b;

  hvinv_x1 invert_din (.A(din), .Y(din_b));
  hvdptpl_x1 u1 (.CLK(clk), .D(din), .DB(din_b), .Q(q1));

  hvinv_x1 invert_q1 (.A(q1), .Y(q1_b));
  hvdptpl_x1 u2 (.CLK(clk), .D(q1), .DB(q1_b), .Q(qout));
endmodule

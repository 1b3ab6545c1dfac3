module latches (clk, d, db, q);
  input clk;
  input [7:0] d;
  input [7:0] db;
  output [7:0] q;

  hvdptpl_x1 r0 (.CLK(clk), .D(d[0]), .DB(db[0]), .Q(q[0]));
  hvdptpl_x1 r1 (.CLK(clk), .D(d[1]), .DB(db[1]), .Q(q[1]));
  hvdptpl_x1 r2 (.CLK(clk), .D(d[2]), .DB(db[2]), .Q(q[2]));
  hvdptpl_x1 r3 (.CLK(clk), .D(d[3]), .DB(db[3]), .Q(q[3]));
  hvdptpl_x1 r4 (.CLK(clk), .D(d[4]), .DB(db[4]), .Q(q[4]));
  hvdptpl_x1 r5 (.CLK(clk), .D(d[5]), .DB(db[5]), .Q(q[5]));
  hvdptpl_x1 r6 (.CLK(clk), .D(d[6]), .DB(db[6]), .Q(q[6]));
  hvdptpl_x1 r7 (.CLK(clk), .D(d[7]), .DB(db[7]), .Q(q[7]));
endmodule

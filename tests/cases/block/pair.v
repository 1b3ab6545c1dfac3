// pair
module pair (clk, d, e, q);
  input clk;
  input d;
  input e;
  output [1:0] q;
  wire n7;
  wire mid_net;
  wire n_9lives;

  hvdptpl_x1 r_q_0 (.CLK(clk), .D(d), .DB(n7), .Q(q[0]));
  hvinv_x1 r_q_0_db (.A(d), .Y(n7));
  hvaoi21_x1 u2 (.A1(q[0]), .A2(e), .B1(d), .Y(mid_net));
  hvdptpl_x1 r_q_1 (.CLK(clk), .D(mid_net), .DB(n_9lives), .Q(q[1]));
  hvinv_x1 r_q_1_db (.A(mid_net), .Y(n_9lives));
endmodule

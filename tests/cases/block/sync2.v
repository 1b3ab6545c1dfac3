module sync2 (clk, a, d, q, s);
  input clk;
  input a;
  input d;
  output q;
  output s;
  wire ab;
  wire s1;
  wire s1b;
  wire db;

  hvinv_x1 r_s1_db (.A(a), .Y(ab));
  hvdptpl_x1 r_s1 (.CLK(clk), .D(a), .DB(ab), .Q(s1));
  hvinv_x1 r_s_db (.A(s1), .Y(s1b));
  hvdptpl_x1 r_s (.CLK(clk), .D(s1), .DB(s1b), .Q(s));
  hvinv_x1 r_q_db (.A(d), .Y(db));
  hvdptpl_x1 r_q (.CLK(clk), .D(d), .DB(db), .Q(q));
endmodule

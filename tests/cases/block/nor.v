module nor (clk, a, b, c, q, r);
  input clk;
  input a;
  input b;
  input c;
  output q;
  output r;
  wire n1;
  wire n2;
  wire d1;
  wire d1b;
  wire d2;
  wire d2b;

  hvaoi21_x1 u_nor (.A1(a), .A2(a), .B1(b),
    .Y(n1));
  hvaoi21_x1 u_aoi (.A1(a), .A2(c), .B1(b), .Y(n2));
  hvinv_x1 u_d1 (.A(n1), .Y(d1));
  hvinv_x1 u_d2 (.A(n2), .Y(d2));
  hvinv_x1 r_q_db (.A(d1), .Y(d1b));
  hvdptpl_x1 r_q (.CLK(clk), .D(d1), .DB(d1b), .Q(q));
  hvinv_x1 r_r_db (.A(d2), .Y(d2b));
  hvdptpl_x1 r_r (.CLK(clk), .D(d2), .DB(d2b), .Q(r));
endmodule

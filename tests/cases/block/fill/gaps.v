module gaps (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  hvinv_x1 inv0 (.A(a), .Y(n1));
  hvinv_x1 inv1 (.A(n1), .Y(n2));
  hvinv_x1 inv2 (.A(n2), .Y(n3));
  hvinv_x1 inv3 (.A(n3), .Y(y));
endmodule

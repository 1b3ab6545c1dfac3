// techmap onto the central cells: abc leaves $_AOI3_, $_NOR_ and $_NOT_, and every flop is
// legalised to $_DFF_P_ first

module \$_AOI3_ (input A, input B, input C, output Y);
  hvaoi21_x1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
  hvaoi21_x1 _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B1(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  hvinv_x1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// DB is made from D beside each latch; keep stops opt_clean from merging these inverters
module \$_DFF_P_ (input D, input C, output Q);
  wire db;
  (* keep *) hvinv_x1 dbinv (.A(D), .Y(db));
  hvdptpl_x1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .DB(db), .Q(Q), .QB());
endmodule

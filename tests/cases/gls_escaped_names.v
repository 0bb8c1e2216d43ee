// tests/test_block_gls.py: a netlist with escaped names (the SDF/netlist rewrite for Icarus)
module lu_clkblock (a, y);
 input a;
 output y;
 wire \g_r[0].n ;
 sg13g2_buf_1 \g_r[0].u_b  (.A(a), .X(\g_r[0].n ));
 sg13g2_buf_1 plain (.A(\g_r[0].n ), .X(y));
endmodule

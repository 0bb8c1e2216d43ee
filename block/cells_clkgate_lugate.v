// CLKGATE_MAP_FILE for ORFS: the flow's clock-gate module mapped to lugate's lu_icg_x1
// (rising-edge integrated clock gate, pins CLK EN GCLK). Needs VERILOG_DEFINES += -D OPENROAD_CLKGATE.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
`ifdef OPENROAD_CLKGATE
  lu_icg_x1 latch (.CLK(CK), .EN(E), .GCLK(GCK));
`else
  assign GCK = CK;
`endif
endmodule

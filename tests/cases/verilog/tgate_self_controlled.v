// Deliberate test bug (tests/test_views_verilog.py::test_tgate_model_settles_with_equal_controls):
// lugate's transmission-gate model as views/verilog.py wrote it before issue 49, kept as a case.
// Its one-device switch reads its own terminals in its control: in the block's SDF simulation,
// with CLK and CLKB equal for 2.5 ps, Icarus never got past time 0. The test must name it.
`celldefine
module lu_tgate_x1 (A, Y, CLK, CLKB);
	inout A, Y;
	input CLK, CLKB;
	wire n_only = CLK & CLKB, p_only = ~CLK & ~CLKB;
	tranif1 (A, Y, CLK & ~CLKB);
	tranif1 (A, Y, (n_only & (A === 1'b0 | Y === 1'b0)) | (p_only & (A === 1'b1 | Y === 1'b1)));
	assign (weak0, weak1) Y = ((n_only & A === 1'b1) | (p_only & A === 1'b0)) ? 1'bx : 1'bz;
	assign (weak0, weak1) A = ((n_only & Y === 1'b1) | (p_only & Y === 1'b0)) ? 1'bx : 1'bz;
endmodule
`endcelldefine

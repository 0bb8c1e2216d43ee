// Kit-equivalent stand-ins for the lugate cells of lu_clkblock (BLOCK_VARIANT=kit, kit-small):
// the same block built from sg13g2_stdcell only, for comparison with the lugate build and to
// exercise the sign-off chain. Module names are lugate's so that the RTL is unchanged; synthesis
// flattens them, so the routed block holds kit cells only.
//   lu_dff_sg_x1, lu_dgff_x1 -> sg13g2_dfrbp_1 (RESET_B tied high; the self-gating of lu_dgff is
//                               not reproduced)
//   lu_dlat_sg_x1            -> sg13g2_dlhq_1
//   lu_dlatn_sg_x1           -> sg13g2_dllrq_1 (RESET_B tied high)
//   lu_icg_x1                -> sg13g2_lgcp_1
//   lu_icgn_x1               -> sg13g2_dlhq_1 latch (open while CLK high) + OR of CLK and !latch
//   lu_gfmux2_x2             -> a plain 2:1 mux (synthesis picks the kit cell; NOT glitch-free:
//                               the kit has no glitch-free clock mux)
//   lu_clkblock_aux          -> the same function (rtl/lu_clkblock_aux.v) from kit cells: the
//                               flip-flops sg13g2_dfrbp_1, the latches sg13g2_dlhq_1 and (reset)
//                               sg13g2_dlhrq_1, the clock gates sg13g2_slgcp_1 (with SE) and
//                               sg13g2_lgcp_1, the clock mux as lu_gfmux2_x2 above; the
//                               combinational part as expressions (the kit has no transmission
//                               gate, clocked inverter or MOS stack cell to map it cell by cell)
module lu_dff_sg_x1 (input D, input CLK, output Q);
    sg13g2_dfrbp_1 u (.D(D), .CLK(CLK), .RESET_B(1'b1), .Q(Q), .Q_N());
endmodule
module lu_dgff_x1 (input D, input CLK, output Q);
    sg13g2_dfrbp_1 u (.D(D), .CLK(CLK), .RESET_B(1'b1), .Q(Q), .Q_N());
endmodule
module lu_dlat_sg_x1 (input D, input GATE, output Q);
    sg13g2_dlhq_1 u (.D(D), .GATE(GATE), .Q(Q));
endmodule
module lu_dlatn_sg_x1 (input D, input GATE_N, output Q);
    sg13g2_dllrq_1 u (.D(D), .GATE_N(GATE_N), .RESET_B(1'b1), .Q(Q));
endmodule
module lu_icg_x1 (input CLK, input EN, output GCLK);
    sg13g2_lgcp_1 u (.CLK(CLK), .GATE(EN), .GCLK(GCLK));
endmodule
module lu_icgn_x1 (input CLK, input EN, output GCLK);
    wire q;
    sg13g2_dlhq_1 u_lat (.D(EN), .GATE(CLK), .Q(q));
    sg13g2_or2_1 u_or (.A(CLK), .B(~q), .X(GCLK));
endmodule
module lu_gfmux2_x2 (input CLK0, input CLK1, input S, output CLK_OUT);
    assign CLK_OUT = S ? CLK1 : CLK0;
endmodule
module lu_clkblock_aux (
    input clk0, input clk1, input clk_sel, input [1:0] aux_en, input scan_en, input rst_n,
    input we, input re, input wa0, input ra0, input wd0, input wd1, input snap_en,
    input shadow_en, output [4:0] aux, output mix
);
    wire t_n = re ? wd0 : wd1;
    wire c = we ? ~wd0 : t_n;
    wire k = ~c;
    assign mix = ~k;
    wire nd = ~(~wd1 & ra0);
    wire nr = ~(~wd1 | wa0);
    wire ao = ~((nd & snap_en) | nr);
    wire oa = ~((nd | shadow_en) & ao);
    wire aux_clk, g0, g1, g2, g3;
    lu_gfmux2_x2 u_auxmux (.CLK0(clk0), .CLK1(clk1), .S(clk_sel), .CLK_OUT(aux_clk));
    sg13g2_slgcp_1 u_cg0 (.CLK(aux_clk), .GATE(aux_en[0]), .SCE(scan_en), .GCLK(g0));
    sg13g2_slgcp_1 u_cg1 (.CLK(aux_clk), .GATE(aux_en[1]), .SCE(scan_en), .GCLK(g1));
    sg13g2_lgcp_1  u_cg2 (.CLK(aux_clk), .GATE(aux_en[0]), .GCLK(g2));
    sg13g2_lgcp_1  u_cg3 (.CLK(aux_clk), .GATE(aux_en[1]), .GCLK(g3));
    sg13g2_dfrbp_1 u_a0 (.D(ao), .CLK(g0), .RESET_B(1'b1), .Q(aux[0]), .Q_N());
    sg13g2_dfrbp_1 u_a1 (.D(oa), .CLK(g1), .RESET_B(1'b1), .Q(aux[1]), .Q_N());
    sg13g2_dlhq_1  u_a2 (.D(aux[0]), .GATE(g2), .Q(aux[2]));
    sg13g2_dlhq_1  u_a3 (.D(aux[1]), .GATE(g3), .Q(aux[3]));
    sg13g2_dlhrq_1 u_a4 (.D(aux[0]), .GATE(g3), .RESET_B(rst_n), .Q(aux[4]));
endmodule

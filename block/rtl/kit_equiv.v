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

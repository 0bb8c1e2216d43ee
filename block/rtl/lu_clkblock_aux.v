// lu_clkblock_aux: the part of lu_clkblock that places the lugate cells the register file does not
// use, so that the block holds every row cell of the library (block/README.md). Every cell is
// instantiated by hand; block/dont_touch.tcl keeps the flow from removing or resizing them.
//
// Combinational, in two parts. The transmission gates, the clocked inverter's CLK/CLKB and the
// MOS stacks have no timing arcs in the Liberty (inout pins), so STA times no path through them:
// neither setup nor hold, and the flow's hold repair does not see them. They feed only the
// output mix, which the gate-level simulation compares at the end of each cycle, never a
// flip-flop or latch (an earlier version of this file fed aux[1] through them: the slow-corner
// SDF simulation found it captured the next cycle's value, a hold failure STA could not report).
//   untimed, to mix (the two selects are re and we):
//   wd0_n, wd1_n  = !wd0, !wd1                                      lu_inv_x1
//   t             = re ? wd0_n : wd1_n     two transmission gates onto one node (lu_tgate_x1)
//   t_n           = !t                                              lu_inv_x2
//   c             = we ? !wd0 : t_n        a clocked inverter (lu_cinv_x1, on while we) and a
//                                          transmission gate (on while !we) onto one node
//   k             = !c                     a pull-up stack and a pull-down stack, both gates of
//                                          each on c (lu_pstack2_x1, lu_nstack2_x1)
//   mix           = !k                                              lu_inv_x4
//   timed (every cell with arcs), to the flip-flops:
//   nd = !(wd1_n & ra0)  nr = !(wd1_n | wa0)                        lu_nand2_x1, lu_nor2_x1
//   ao = !((nd & snap_en) | nr)   oa = !((nd | shadow_en) & ao)     lu_aoi21_x1, lu_oai21_x1
//   a load on oa, output open                                       lu_inv_tap_x1
//
// Sequential, on aux_clk = lu_gfmux2_x1(clk0, clk1, S = clk_sel), in parallel with the core clock
// mux of lu_clkblock (lu_gfmux2_x2 on the same clocks and select):
//   aux[0]  lu_dff_sgb_x1  D = ao       clock gated by lu_icgs_x1 (EN = aux_en[0], SE = scan_en)
//   aux[1]  lu_dff_tg_x1   D = oa       clock gated by lu_icgs_x2 (EN = aux_en[1], SE = scan_en)
//   aux[2]  lu_dlat_sg_x2  D = aux[0]   open in the high phase let through by lu_icg_x2 (EN = aux_en[0])
//   aux[3]  lu_dlat_tg_x1  D = aux[1]   open in the high phase let through by lu_icg_x4 (EN = aux_en[1])
//   aux[4]  lu_dlatr_sg_x1 D = aux[0]   the same gate as aux[3]; cleared while rst_n = 0
//
// BLOCK_VARIANT kit / kit-small replace this module as a whole (rtl/kit_equiv.v): the kit has no
// transmission gate, clocked inverter or MOS stack cell.
module lu_clkblock_aux (
    input  wire       clk0,
    input  wire       clk1,
    input  wire       clk_sel,
    input  wire [1:0] aux_en,
    input  wire       scan_en,
    input  wire       rst_n,
    input  wire       we,
    input  wire       re,
    input  wire       wa0,
    input  wire       ra0,
    input  wire       wd0,
    input  wire       wd1,
    input  wire       snap_en,
    input  wire       shadow_en,
    output wire [4:0] aux,
    output wire       mix
);
    // ---------------------------------------------------------------- combinational
    wire re_n, we_n, wd0_n, wd1_n, t, t_n, c, k, nd, nr, ao, oa;
    lu_inv_x1     u_re_n  (.A(re),  .Y(re_n));
    lu_inv_x1     u_we_n  (.A(we),  .Y(we_n));
    lu_inv_x1     u_wd0_n (.A(wd0), .Y(wd0_n));
    lu_inv_x1     u_wd1_n (.A(wd1), .Y(wd1_n));
    lu_tgate_x1   u_tg_a  (.A(wd0_n), .Y(t), .CLK(re),   .CLKB(re_n));
    lu_tgate_x1   u_tg_b  (.A(wd1_n), .Y(t), .CLK(re_n), .CLKB(re));
    lu_inv_x2     u_t_n   (.A(t),   .Y(t_n));
    lu_cinv_x1    u_ci    (.A(wd0), .CLK(we), .CLKB(we_n), .Y(c));
    lu_tgate_x1   u_tg_c  (.A(t_n), .Y(c), .CLK(we_n), .CLKB(we));
    lu_pstack2_x1 u_ps    (.G1(c), .G2(c), .D(k));
    lu_nstack2_x1 u_ns    (.G1(c), .G2(c), .D(k));
    lu_nand2_x1   u_nd    (.A(wd1_n), .B(ra0), .Y(nd));
    lu_nor2_x1    u_nr    (.A(wd1_n), .B(wa0), .Y(nr));
    lu_aoi21_x1   u_ao    (.A1(nd), .A2(snap_en), .B1(nr), .Y(ao));
    lu_oai21_x1   u_oa    (.A1(nd), .A2(shadow_en), .B1(ao), .Y(oa));
    lu_inv_x4     u_mix   (.A(k),   .Y(mix));
    // the tapped inverter as a load on oa, its output open: its LEF class is CORE WELLTAP, which
    // ORFS counts as physical-only and leaves out of 6_final.v, so it drives nothing here
    (* keep *)
    lu_inv_tap_x1 u_tap (.A(oa), .Y());

    // ---------------------------------------------------------------- sequential
    wire aux_clk, g0, g1, g2, g3;
    lu_gfmux2_x1   u_auxmux (.CLK0(clk0), .CLK1(clk1), .S(clk_sel), .CLK_OUT(aux_clk));
    lu_icgs_x1     u_cg0 (.CLK(aux_clk), .EN(aux_en[0]), .SE(scan_en), .GCLK(g0));
    lu_icgs_x2     u_cg1 (.CLK(aux_clk), .EN(aux_en[1]), .SE(scan_en), .GCLK(g1));
    lu_icg_x2      u_cg2 (.CLK(aux_clk), .EN(aux_en[0]), .GCLK(g2));
    lu_icg_x4      u_cg3 (.CLK(aux_clk), .EN(aux_en[1]), .GCLK(g3));
    lu_dff_sgb_x1  u_a0  (.D(ao), .CLK(g0), .Q(aux[0]));
    lu_dff_tg_x1   u_a1  (.D(oa), .CLK(g1), .Q(aux[1]));
    lu_dlat_sg_x2  u_a2  (.D(aux[0]), .GATE(g2), .Q(aux[2]));
    lu_dlat_tg_x1  u_a3  (.D(aux[1]), .GATE(g3), .Q(aux[3]));
    lu_dlatr_sg_x1 u_a4  (.D(aux[0]), .GATE(g3), .RESET_B(rst_n), .Q(aux[4]));
endmodule

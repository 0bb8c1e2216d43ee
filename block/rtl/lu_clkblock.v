// lu_clkblock: a small clock-gated register file, written so that the clock path matters.
//
//   * NREG registers of W bits, each clocked through its own clock gate (the flow's
//     OPENROAD_CLKGATE module, mapped to lu_icg_x1 by block/cells_clkgate_lugate.v);
//     register bits are lu_dff_sg_x1.
//   * a registered read port of lu_dgff_x1 (self-gating flip-flop: D holds Q while re = 0);
//   * a snapshot bank of lu_dlat_sg_x1 latches, open while a second gated clock is high;
//   * a shadow bank of lu_dlatn_sg_x1 latches behind lu_icgn_x1 (open while CLK is low and
//     shadow_en was high), i.e. the falling-edge clock-gate path;
//   * an ID constant (tie cells: lu_tiehi / lu_tielo through the flow's hilomap);
//   * the core clock: clk0 or clk1 through the glitch-free clock mux lu_gfmux2_x2 (S = clk_sel,
//     0 selects clk0);
//   * lu_clkblock_aux (rtl/lu_clkblock_aux.v): every other row cell of the library, a
//     combinational output (mix) and five state bits (aux) behind their own clock gates.
//
// Flip-flops: by default the lugate flip-flops are instantiated by hand. With
// `define LUGATE_MAP_FF (set by the block config when lib/ has a Liberty model of
// lu_dff_sg_x1) the register file is written behaviourally and synthesis maps it to
// lu_dff_sg_x1 (the kit's flip-flops are dont_use).
module lu_clkblock #(
    parameter W    = 8,
    parameter AW   = 2,
    parameter NREG = 4
) (
    input  wire          clk0,
    input  wire          clk1,
    input  wire          clk_sel,
    input  wire          we,
    input  wire [AW-1:0] waddr,
    input  wire [W-1:0]  wdata,
    input  wire          re,
    input  wire [AW-1:0] raddr,
    input  wire          snap_en,
    input  wire          shadow_en,
    input  wire [1:0]    aux_en,
    input  wire          scan_en,
    input  wire          rst_n,
    output wire [W-1:0]  rdata,
    output wire [W-1:0]  snap,
    output wire [W-1:0]  shadow,
    output wire [7:0]    id,
    output wire [4:0]    aux,
    output wire          mix
);
    wire core_clk;
    lu_gfmux2_x2 u_clkmux (.CLK0(clk0), .CLK1(clk1), .S(clk_sel), .CLK_OUT(core_clk));

    // ---------------------------------------------------------------- register file
    wire [W-1:0] r [0:NREG-1];
    genvar i, b;
    generate
        for (i = 0; i < NREG; i = i + 1) begin : g_reg
            wire gclk;
            OPENROAD_CLKGATE u_cg (.CK(core_clk), .E(we & (waddr == i)), .GCK(gclk));
`ifdef LUGATE_MAP_FF
            reg [W-1:0] q;
            always @(posedge gclk) q <= wdata;
            assign r[i] = q;
`else
            for (b = 0; b < W; b = b + 1) begin : g_bit
                lu_dff_sg_x1 u_ff (.D(wdata[b]), .CLK(gclk), .Q(r[i][b]));
            end
`endif
        end
    endgenerate

    // ---------------------------------------------------------------- read port (lu_dgff)
    wire [W-1:0] rd_d = re ? r[raddr] : rdata;
    generate
        for (b = 0; b < W; b = b + 1) begin : g_rd
            lu_dgff_x1 u_ff (.D(rd_d[b]), .CLK(core_clk), .Q(rdata[b]));
        end
    endgenerate

    // ---------------------------------------------------------------- snapshot latches
    wire snap_gclk;
    OPENROAD_CLKGATE u_snap_cg (.CK(core_clk), .E(snap_en), .GCK(snap_gclk));
    generate
        for (b = 0; b < W; b = b + 1) begin : g_snap
            lu_dlat_sg_x1 u_lat (.D(rdata[b]), .GATE(snap_gclk), .Q(snap[b]));
        end
    endgenerate

    // ---------------------------------------------------------------- shadow latches (icgn)
    wire shadow_gclk_n;
    lu_icgn_x1 u_shadow_cg (.CLK(core_clk), .EN(shadow_en), .GCLK(shadow_gclk_n));
    generate
        for (b = 0; b < W; b = b + 1) begin : g_shadow
            lu_dlatn_sg_x1 u_lat (.D(snap[b]), .GATE_N(shadow_gclk_n), .Q(shadow[b]));
        end
    endgenerate

    // ---------------------------------------------------------------- constants (tie cells)
    assign id = 8'hA5;

    // ---------------------------------------------------------------- the other row cells
    lu_clkblock_aux u_aux (.clk0(clk0), .clk1(clk1), .clk_sel(clk_sel), .aux_en(aux_en),
        .scan_en(scan_en), .rst_n(rst_n), .we(we), .re(re), .wa0(waddr[0]), .ra0(raddr[0]),
        .wd0(wdata[0]), .wd1(wdata[W-1]), .snap_en(snap_en), .shadow_en(shadow_en),
        .aux(aux), .mix(mix));
endmodule

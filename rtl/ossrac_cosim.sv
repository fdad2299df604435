// ossrac_cosim: ossrac_ctrl with one input vector and one logical output vector, the shape that
// ngspice's d_cosim loads (Icarus Verilog, simulation="ivlng"; built with `make cosim`).
//   in[0] clk, in[1] rst_n, in[2] mode, in[3+i] cmp[i] (i = 0..14)
//   out[18*(k-1)+j]: line j of pair k (k = 1..3), j = 0..17 in the order
//     s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e x_o x_e f_e br
//   out[54] pdb_e, out[55] st_f, out[56+i] dout[i] (i = 0..7), out[64] valid
// The 65-bit out leaves through three ports of at most 32 bits: out_a = out[31:0],
// out_b = out[63:32], out_c = out[64]. With ngspice 45's ivlng a port wider than 32 bits does
// not work (33 bits hangs the transient, 64 bits never updates; see
// docs/failures/cosim_port_width.md). d_cosim takes the ports in this order and each port's
// nodes most significant bit first, so an instance lists
//   [cmp14 .. cmp0 mode rst_n clk] [out31 .. out0 out63 .. out32 out64].
// clk, rst_n, mode and cmp enter through adc_bridges with one threshold, in_low = in_high =
// vddd/2. With two thresholds an edge can reach the logic as two posedges (0 -> x -> 1), and
// flops fire twice (docs/failures/cosim_clock_double_edge.md).
// The time unit only sets how ngspice's time is read by Icarus; the logic has no delays.
`timescale 1ns/1ps

// PON_CONV, PON_HOLD, WAKE_CONV and HALF_CONV are ossrac_ctrl's own defaults (the benches read
// them there).
module ossrac_cosim (
    input  logic [17:0] in,
    output logic [31:0] out_a,
    output logic [31:0] out_b,
    output logic        out_c
);
    logic [2:0] s_o, sa_o, a_o, rst_o, cm_o, st_o;
    logic [2:0] s_e, sa_e, a_e, af_e, rst_e, cm_e, rf_e, st_e;
    logic [2:0] x_o, x_e, f_e, br;
    logic       pdb_e, st_f, valid;
    logic [7:0] dout;
    logic [64:0] out;

    ossrac_ctrl u_ctrl (
        .clk(in[0]), .rst_n(in[1]), .mode(in[2]), .cmp(in[17:3]),
        .s_o, .sa_o, .a_o, .rst_o, .cm_o, .st_o,
        .s_e, .sa_e, .a_e, .af_e, .rst_e, .cm_e, .rf_e, .st_e,
        .x_o, .x_e, .f_e, .br,
        .pdb_e, .st_f, .dout, .valid
    );

    for (genvar k = 0; k < 3; k++) begin : g_pair
        assign out[18*k +: 18] = {br[k], f_e[k], x_e[k], x_o[k], st_e[k], rf_e[k], cm_e[k],
                                  rst_e[k], af_e[k], a_e[k], sa_e[k], s_e[k],
                                  st_o[k], cm_o[k], rst_o[k], a_o[k], sa_o[k], s_o[k]};
    end
    assign out[54]    = pdb_e;
    assign out[55]    = st_f;
    assign out[63:56] = dout;
    assign out[64]    = valid;

    assign out_a = out[31:0];
    assign out_b = out[63:32];
    assign out_c = out[64];
endmodule

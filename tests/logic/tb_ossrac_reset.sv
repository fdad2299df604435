// Reset test of ossrac_ctrl: every output must be 0 or 1 (never x or z) from the moment reset
// is asserted, through reset and for 600 clock cycles after it, in both modes, across a mode
// change and a second, asynchronous reset. Every flop starts unknown (Icarus' power-up x),
// and cmp is unknown while reset is held, as it may be while the comparators power up.
// Prints `unknown_outputs = N`: how many of the 65 output bits were ever unknown.
`timescale 1ns/1ps

module tb_ossrac_reset;
    logic        clk = 1'b0, rst_n, mode = 1'b0;
    logic [14:0] cmp = 'x;
    logic [2:0]  s_o, sa_o, a_o, rst_o, cm_o, st_o;
    logic [2:0]  s_e, sa_e, a_e, af_e, rst_e, cm_e, rf_e, st_e;
    logic [2:0]  x_o, x_e, f_e, br;
    logic        pdb_e, st_f, valid;
    logic [7:0]  dout;

    ossrac_ctrl dut (.*);

    always #3.125 clk = ~clk;

    wire [64:0] outs = {s_o, sa_o, a_o, rst_o, cm_o, st_o, s_e, sa_e, a_e, af_e, rst_e, cm_e,
                        rf_e, st_e, x_o, x_e, f_e, br, pdb_e, st_f, dout, valid};
    logic [64:0] seen_x = '0;
    bit checking = 1'b0;
    int seed = 7;
    int nchk = 0;

    task automatic look();
        if (checking) begin
            for (int i = 0; i < 65; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_x[i] = 1'b1;
            nchk++;
        end
    endtask
    always @(posedge clk) begin #0.5 look(); end
    always @(negedge clk) look();

    initial begin
        rst_n = 1'bx;                 // power-up: nothing known
        #10 rst_n = 1'b0;
        #0.1 checking = 1'b1;
        look();
        repeat (10) @(posedge clk);
        #1.3 rst_n = 1'b1;            // release between edges
        cmp = '0;
        for (int c = 0; c < 600; c++) begin
            @(negedge clk);
            cmp = $random(seed);
            if (c == 200) mode = 1'b1;
            if (c == 400) begin #0.7 rst_n = 1'b0; #5 rst_n = 1'b1; end   // asynchronous reset
        end
        if (nchk < 1000) seen_x = '1;  // the check itself did not run
        $display("tb: %0d looks, unknown bits %b", nchk, seen_x);
        $display("unknown_outputs = %0d", $countones(seen_x));
        $finish;
    end
endmodule

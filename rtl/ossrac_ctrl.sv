// ossrac_ctrl: conversion control of the OSSRAC pipelined ADC (six 1.5-bit stages in three
// odd/even pairs, a 2-bit flash). Synthesisable SystemVerilog.
//
// Clock and ticks. clk is the master clock at 16 x fs (160 MHz at full rate, 80 MHz at half
// rate). One 4-bit counter `tick` counts the 16 ticks of a conversion; tick t lasts from the
// clk rise that loads tick = t to the next rise. Every output is a register loaded at that same
// rise from the next tick value and the mode, so a line "high in [a,b)" rises at the edge that
// starts tick a and falls at the edge that starts tick b (edge to edge, glitch free).
//
// Slots (the architecture's tick table):
//   full rate (mode 0): A [1,8)  B [9,16); advanced sample (sa) low one tick early: [1,7) [9,15)
//   half rate (mode 1): S0 [1,6) S1 [7,11) S2 [12,16); sa: [1,5) [7,10) [12,15)
// Per pair k (output bit k-1 of each line vector):
//   full: s_o A, a_o B, s_e B, a_e A (every pair).
//   half: the odd sample slot is S0, S2, S1 for pairs 1, 2, 3; amp1 (a_o) is the next slot,
//         phase 3 (a_e = x_e = f_e, the even caps on OTA_o) the one after; s_e = amp1.
//         s_o and sa_o of pairs 2 and 3 rise a tick before their slot, in the gap tick of the
//         pair before (its OTA_o reset, its outputs shorted and joined to its pair output by
//         br): the odd caps then leave the previous conversion's charge there, not at the start
//         of that pair's phase 3, where it threw amp2 up to 270 mV away from its target, about
//         1.8 mV of the 2.5 mV settle_half missed at slow_cold (docs/failures/settle_states.md,
//         cause 4). Pair 1 samples the converter input, with no pair before it: its lines keep
//         the slot.
//   rst_o: from the odd sample slot's start until amp1 starts (the gap tick included), and at
//         half rate the gap tick between amp1 and phase 3 (review R1): no OTA is left open loop
//         without reset in the tick before an amplify phase (review R18). Full rate [1,9).
//   cm_o : the CMFB's share phase: inside each amplify slot of OTA_o, one tick clear of rst_o
//         (rst_o is the CMFB's refresh phase, ph_r), so refresh and share never meet on an
//         edge (break before make): full rate [10,16); half rate amp1 [lo+1, hi-1) and phase
//         3 [lo+1, hi). The sense caps hold the CM loop closed all the time; share only
//         tops up their charge, so a shorter share costs nothing.
//   rst_e: full rate from s_e's start until a_e starts, tick 0 included: [9,1) (R18); low at
//         half rate. rf_e = rst_e at full rate, high at half rate. cm_e: full rate [2,8), low
//         at half rate. af_e = a_e at full rate, low at half rate.
//   x_o: high, except at half rate from the gap tick before phase 3 to one tick after it, so
//         x_o opens a tick before x_e closes and closes a tick after x_e opens (the odd and
//         the even caps never share the summing node). x_e, f_e: phase 3 (half rate only).
//         br: high at half rate.
//   Strobes: st_o (st_e) rises with sa_o's (sa_e's) fall and stays high to the end of that
//         stage's amplify slot, so the comparator's decision is still held at the amplify
//         line's rise, where subadc15 latches it; it falls with the amplify line.
//   st_f: flash strobe, high [7,11) at full rate and [5,9) at half rate (the flash latches at
//         the rise and holds f until the next rise).
//   pdb_e: even OTAs on. High at full rate, low at half rate; it changes at the conversion
//         boundary where the mode changes, the edge at which br opens or closes, so a waking
//         even OTA never pulls on the pair output through a closed br (review R12).
// Never overlapping: a_o with a_e or x_e (ticks 0 and 8 at full rate, the gap ticks at half
// rate); a sampling line with the amplify line of the same caps; rst_o with cm_o; x_o with x_e.
//
// Mode. `mode` is synchronised by two flops and takes effect at a conversion boundary (the
// counter's wrap from 15 to 0). After reset the controller runs at full rate; a mode input of
// 1 then counts as a change at the first boundary.
//
// Decisions. Each sub-ADC latches its decision at the rise of its stage's amplify line (a_o for
// odd stages, a_e for even stages) and holds it to the next such rise; the logic captures
// cmp two ticks after that rise. The flash holds f from st_f's rise; it is captured two ticks
// later. Capture ticks (the edge that starts the tick):
//   full: odd stages 11, even stages 3, flash 9.
//   half: stage 1: 9, 2: 14, 3: 3, 4: 9, 5: 14, 6: 3, flash 7.
// Digit d_i = D_i + 1: 2 if d_hi, 0 if d_lo, 1 if neither or (illegal) both.
// Align: at tick 10 every conversion the captured digits shift into a two-deep delay line;
// stage i's digit is taken DLY_i conversions back (full: 2 2 1 1 0 0, flash 0;
// half: 2 1 1 1 0 0, flash 0), so all digits of one input sample meet. Then
//   code = sum_{i=1..6} d_i 2^(7-i) + (f0 + f1 + f2), saturated to 0..255,
// registered into dout at the edge that starts tick 10.
//
// Latency. The sample instant is the fall of stage 1's sa_o (bottom-plate sampling: the top
// plates open there; s_o falls one tick later): tick 7 at full rate, tick 5 at half rate, of
// conversion n. dout for that sample is loaded at tick 10 of conversion n+3 (full rate: 51
// ticks = 318.75 ns after the sample instant) or of conversion n+2 (half rate: 37 ticks =
// 462.5 ns), and holds for one conversion.
//
// CMFB preset. For about PON_CONV x 100 ns after reset (PON_CONV full-rate conversions, or half
// as many at half rate), while the bias settles, every
// CMFB has its refresh and share lines high together and every OTA is held in reset: each
// sense cap is then put between vcm and vbcm through the refresh caps' switches, so the CMFBs
// start from their steady state (vcm - vbcm) instead of correcting the power-on state by about
// 10 % a conversion (review R12). rst_e goes with rf_e at full rate only (at half rate the pair
// output is OTA_o's, through br). The preset ends at a conversion boundary, where share and
// reset fall together; the normal windows follow.
//
// valid. Low after reset until the preset has ended, the stage CMs have settled and the
// pipeline has filled, and after a mode change until the CMs of the new mode have settled and
// its pipeline has filled (fill: 3 conversions at full rate, 2 at half rate):
//   power-on, preset ending at full rate: PON_HOLD + 3 conversions after the preset (the
//     preset leaves the stage CMs 14 to 42 mV high; they then settle by about a quarter a
//     conversion in normal operation, faster than in the preset);
//   power-on, preset ending at half rate: 2 (the stage CMs are within about 1 mV at its end);
//   change to full rate: WAKE_CONV + 3 (the even OTAs wake from power-down);
//   change to half rate: HALF_CONV + 2 (OTA_o now also drives the even caps and, through br,
//     the pair output: each stage CM drops about 10 mV to its half-rate level, undershoots by
//     8 mV and settles in about 6 conversions).
// The first valid code is then that of the sample taken in the conversion after the hold.
// The holds are parameters set from the transistor power-on and mode-change runs at tt
// (benches/power.py, each stage's CM at the end of each amplify phase; review R6, R12): each is
// the number of samples whose stage CMs are more than 2 mV from the mode's steady CM
// (docs/failures/valid_cm_settling.md). valid changes only with dout, at tick 10.
//
// Reference: "Design Approaches for Low-Power Reconfigurable Analog-to-Digital Converters"
// (2004), section 4.3 (capacitor reuse between consecutive stages at the lower rate).

`timescale 1ns/1ps

module ossrac_ctrl #(
    parameter int PON_CONV  = 14,  // conversions of CMFB preset while the bias settles (power run)
    parameter int PON_HOLD  = 9,   // full-rate conversions of CM settling after the preset
                                   // (power run: samples 0-8 after it have a stage CM > 2 mV off)
    parameter int WAKE_CONV = 4,   // conversions for the even OTAs to wake (half -> full)
    parameter int HALF_CONV = 6    // half-rate conversions of CM settling after a change to half
                                   // rate (power run: samples 0-5 have a stage CM > 2 mV off)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,      // 0: full rate 10 MS/s; 1: half rate 5 MS/s
    input  logic [14:0] cmp,       // [2k-2] d_lo, [2k-1] d_hi of stage k; [12..14] f0 f1 f2
    // phase lines, bit k-1 = pair k
    output logic [2:0]  s_o,
    output logic [2:0]  sa_o,
    output logic [2:0]  a_o,
    output logic [2:0]  rst_o,
    output logic [2:0]  cm_o,
    output logic [2:0]  st_o,
    output logic [2:0]  s_e,
    output logic [2:0]  sa_e,
    output logic [2:0]  a_e,
    output logic [2:0]  af_e,
    output logic [2:0]  rst_e,
    output logic [2:0]  cm_e,
    output logic [2:0]  rf_e,
    output logic [2:0]  st_e,
    output logic [2:0]  x_o,
    output logic [2:0]  x_e,
    output logic [2:0]  f_e,
    output logic [2:0]  br,
    output logic        pdb_e,
    output logic        st_f,
    output logic [7:0]  dout,
    output logic        valid
);

    localparam logic [3:0] T_OUT = 4'd10;   // tick at which dout and valid are loaded

    // ---------------------------------------------------------------- tick windows
    // Circular window [lo, hi) on the 16 ticks; hi = 16 means the end of the conversion.
    function automatic logic win(input logic [3:0] t, input int lo, input int hi);
        int ti;
        ti = int'(t);
        if (lo < hi) return (ti >= lo) && (ti < hi);
        else         return (ti >= lo) || (ti < hi);
    endfunction

    // half-rate slot j (0..2): start, end (exclusive) and advanced-sample end
    function automatic int hs_lo(input int j);
        return (j == 0) ? 1 : (j == 1) ? 7 : 12;
    endfunction
    function automatic int hs_hi(input int j);
        return (j == 0) ? 6 : (j == 1) ? 11 : 16;
    endfunction
    function automatic int hs_sa(input int j);
        return (j == 0) ? 5 : (j == 1) ? 10 : 15;
    endfunction
    // half rate: the slot in which pair k's odd caps sample (pair 1 S0, pair 2 S2, pair 3 S1)
    function automatic int hs_samp(input int k);
        return (k == 1) ? 0 : (k == 2) ? 2 : 1;
    endfunction

    // The 18 lines of pair k at tick t, bit j in the interface order:
    localparam int S_O = 0, SA_O = 1, A_O = 2, RST_O = 3, CM_O = 4, ST_O = 5, S_E = 6,
                   SA_E = 7, A_E = 8, AF_E = 9, RST_E = 10, CM_E = 11, RF_E = 12, ST_E = 13,
                   X_O = 14, X_E = 15, F_E = 16, BR = 17;

    function automatic logic [17:0] pair_lines(input logic [3:0] t, input logic half,
                                               input int k);
        logic [17:0] l;
        int j0, j1, j2;
        l = '0;
        if (!half) begin
            l[S_O]   = win(t, 1, 8);
            l[SA_O]  = win(t, 1, 7);
            l[A_O]   = win(t, 9, 16);
            l[RST_O] = win(t, 1, 9);       // sampling and the gap tick before amp (R18)
            l[CM_O]  = win(t, 10, 16);     // share, a tick clear of rst_o
            l[ST_O]  = win(t, 7, 16);      // sa_o's fall to a_o's fall
            l[S_E]   = win(t, 9, 16);
            l[SA_E]  = win(t, 9, 15);
            l[A_E]   = win(t, 1, 8);
            l[AF_E]  = l[A_E];
            l[RST_E] = win(t, 9, 1);       // sampling and the gap tick 0 before amp (R18)
            l[CM_E]  = win(t, 2, 8);       // share, a tick clear of rst_e (= rf_e)
            l[RF_E]  = l[RST_E];
            l[ST_E]  = win(t, 15, 8);      // sa_e's fall to a_e's fall (across the wrap)
            l[X_O]   = 1'b1;
        end else begin
            j0 = hs_samp(k);               // odd sample
            j1 = (j0 + 1) % 3;             // amp1: odd caps on OTA_o; even caps sample it
            j2 = (j0 + 2) % 3;             // phase 3: even caps on OTA_o through x_e, f_e
            // pairs 2 and 3: from the gap tick of the pair before (its outputs shorted)
            l[S_O]   = win(t, hs_lo(j0) - ((k == 1) ? 0 : 1), hs_hi(j0));
            l[SA_O]  = win(t, hs_lo(j0) - ((k == 1) ? 0 : 1), hs_sa(j0));
            l[A_O]   = win(t, hs_lo(j1), hs_hi(j1));
            // sampling up to amp1's start, and the gap tick before phase 3 (R1, R18)
            l[RST_O] = win(t, hs_lo(j0), hs_lo(j1)) | win(t, hs_hi(j1) % 16, hs_lo(j2));
            l[S_E]   = l[A_O];
            l[SA_E]  = win(t, hs_lo(j1), hs_sa(j1));
            l[A_E]   = win(t, hs_lo(j2), hs_hi(j2));
            l[X_E]   = l[A_E];
            l[F_E]   = l[A_E];
            // x_o: open from the gap tick before phase 3 to a tick after it (break before make)
            l[X_O]   = ~win(t, hs_lo(j2) - 1, (hs_hi(j2) + 1) % 16);
            // share: a tick clear of rst_o on both sides
            l[CM_O]  = win(t, hs_lo(j1) + 1, hs_hi(j1) - 1) | win(t, hs_lo(j2) + 1, hs_hi(j2));
            l[ST_O]  = win(t, hs_sa(j0) % 16, hs_hi(j1));
            l[ST_E]  = win(t, hs_sa(j1) % 16, hs_hi(j2));
            l[RF_E]  = 1'b1;
            l[BR]    = 1'b1;
        end
        return l;
    endfunction

    // ---------------------------------------------------------------- counter and mode
    logic [3:0] tick;
    logic [3:0] tick_n;
    logic [1:0] mode_sync;           // two-flop synchroniser of the mode input
    logic       mode_req;            // synchronised request
    logic       mode_q;              // mode in force (changes at a wrap only)
    logic       mode_n;
    logic       switch_n;            // a mode change happens at this edge

    assign tick_n   = tick + 4'd1;
    assign mode_req = mode_sync[1];
    assign switch_n = (tick_n == 4'd0) && (mode_req != mode_q);
    assign mode_n   = (tick_n == 4'd0) ? mode_req : mode_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick      <= 4'd0;
            mode_sync <= 2'b00;
            mode_q    <= 1'b0;
        end else begin
            tick      <= tick_n;
            mode_sync <= {mode_sync[0], mode};
            mode_q    <= mode_n;
        end
    end

    // ---------------------------------------------------------------- phase lines
    logic [17:0] ln_n [3];           // next value of each pair's lines
    // preset time left in full-rate conversions (100 ns), the current conversion included: a
    // full-rate conversion takes 1 off at its end, a half-rate one 2, so the preset lasts about
    // PON_CONV x 100 ns in either mode
    localparam int PRE_W = $clog2(PON_CONV + 1) + 1;
    logic [PRE_W-1:0] pre_cnt;
    logic [PRE_W-1:0] pre_step;      // what the conversion now ending takes off
    logic             pre_n;         // the next tick lies in the CMFB preset
    logic             pre_end_n;     // the preset ends at this edge
    assign pre_step  = mode_q ? PRE_W'(2) : PRE_W'(1);
    assign pre_n     = (tick_n == 4'd0) ? (pre_cnt > pre_step) : (pre_cnt != '0);
    assign pre_end_n = (tick_n == 4'd0) && (pre_cnt != '0) && (pre_cnt <= pre_step);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                     pre_cnt <= PRE_W'(PON_CONV);
        else if (tick_n == 4'd0)        pre_cnt <= (pre_cnt > pre_step) ? pre_cnt - pre_step : '0;
    end
    for (genvar k = 0; k < 3; k++) begin : g_lines
        assign ln_n[k] = pair_lines(tick_n, mode_n, k + 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {s_o, sa_o, a_o, st_o}                                  <= '0;
            // the lines of tick 0 at full rate, so the first edge makes no strobe rise
            {s_e, sa_e, a_e, af_e}                                  <= '0;
            // the CMFB preset (if any) from reset on
            rst_o <= (PON_CONV > 0) ? 3'b111 : 3'b000;
            cm_o  <= (PON_CONV > 0) ? 3'b111 : 3'b000;
            cm_e  <= (PON_CONV > 0) ? 3'b111 : 3'b000;
            rst_e <= 3'b111;             // tick 0 at full rate: the even OTAs held in reset
            rf_e  <= 3'b111;
            {x_e, f_e, br}                                          <= '0;
            st_e  <= 3'b111;
            x_o   <= 3'b111;
            pdb_e <= 1'b1;
            st_f  <= 1'b0;
        end else begin
            for (int k = 0; k < 3; k++) begin
                s_o[k]   <= ln_n[k][S_O];
                sa_o[k]  <= ln_n[k][SA_O];
                a_o[k]   <= ln_n[k][A_O];
                rst_o[k] <= ln_n[k][RST_O];
                cm_o[k]  <= ln_n[k][CM_O];
                st_o[k]  <= ln_n[k][ST_O];
                s_e[k]   <= ln_n[k][S_E];
                sa_e[k]  <= ln_n[k][SA_E];
                a_e[k]   <= ln_n[k][A_E];
                af_e[k]  <= ln_n[k][AF_E];
                rst_e[k] <= ln_n[k][RST_E];
                cm_e[k]  <= ln_n[k][CM_E];
                rf_e[k]  <= ln_n[k][RF_E];
                st_e[k]  <= ln_n[k][ST_E];
                x_o[k]   <= ln_n[k][X_O];
                x_e[k]   <= ln_n[k][X_E];
                f_e[k]   <= ln_n[k][F_E];
                br[k]    <= ln_n[k][BR];
                if (pre_n) begin
                    rst_o[k] <= 1'b1;
                    cm_o[k]  <= 1'b1;
                    rf_e[k]  <= 1'b1;
                    cm_e[k]  <= 1'b1;
                    rst_e[k] <= ~mode_n;
                end
            end
            // even OTAs: on at full rate, changing with br at the mode boundary (R12)
            pdb_e <= ~mode_n;
            st_f  <= mode_n ? win(tick_n, 5, 9) : win(tick_n, 7, 11);
        end
    end

    // ---------------------------------------------------------------- decision capture
    // capture tick of stage i (1..6), index 0 = the flash
    function automatic logic [3:0] cap_tick(input int i, input logic half);
        if (!half) begin
            if (i == 0)          return 4'd9;
            else if (i % 2 == 1) return 4'd11;
            else                 return 4'd3;
        end else begin
            case (i)
                0:       return 4'd7;
                1:       return 4'd9;
                2:       return 4'd14;
                3:       return 4'd3;
                4:       return 4'd9;
                5:       return 4'd14;
                default: return 4'd3;
            endcase
        end
    endfunction

    // alignment delay of stage i (1..6) in conversions, index 0 = the flash
    function automatic int dly(input int i, input logic half);
        if (i == 1)                return 2;
        else if (i == 2)           return half ? 1 : 2;
        else if (i == 3 || i == 4) return 1;
        else                       return 0;
    endfunction

    // digit d = D + 1 from the latched pair (d_lo, d_hi); both high is illegal and counts as 1
    function automatic logic [1:0] digit(input logic lo, input logic hi);
        return (hi && !lo) ? 2'd2 : (lo && !hi) ? 2'd0 : 2'd1;
    endfunction

    logic [1:0] cap  [7];            // [0] flash f (0..3), [1..6] stage digits
    logic [1:0] dl1  [7];            // one conversion back
    logic [1:0] dl2  [7];            // two conversions back
    logic [8:0] sum_n;

    always_comb begin
        logic [1:0] d;
        sum_n = '0;
        for (int i = 0; i < 7; i++) begin
            case (dly(i, mode_q))
                0:       d = cap[i];
                1:       d = dl1[i];
                default: d = dl2[i];
            endcase
            if (i == 0) sum_n = sum_n + 9'(d);
            else        sum_n = sum_n + (9'(d) << (7 - i));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 7; i++) begin
                cap[i] <= 2'd1;
                dl1[i] <= 2'd1;
                dl2[i] <= 2'd1;
            end
        end else begin
            if (tick_n == cap_tick(0, mode_q))
                cap[0] <= 2'(cmp[12]) + 2'(cmp[13]) + 2'(cmp[14]);
            for (int i = 1; i < 7; i++)
                if (tick_n == cap_tick(i, mode_q))
                    cap[i] <= digit(cmp[2*i-2], cmp[2*i-1]);
            if (tick_n == T_OUT) begin
                for (int i = 0; i < 7; i++) begin
                    dl1[i] <= cap[i];
                    dl2[i] <= dl1[i];
                end
            end
        end
    end

    // ---------------------------------------------------------------- output and valid
    // valid waits for the preset's end, then for the CMs to settle and the pipeline to fill in
    // the mode in force, as after a mode change (out ticks, one a conversion)
    localparam int FIL_PON  = 3 + PON_HOLD;    // after a preset ending at full rate
    localparam int FIL_FULL = 3 + WAKE_CONV;   // after a change to full rate
    localparam int FIL_HALF = 2 + HALF_CONV;   // after a change to half rate
    localparam int FIL_MAX  = (FIL_PON > FIL_FULL) ? ((FIL_PON > FIL_HALF) ? FIL_PON : FIL_HALF)
                                                   : ((FIL_FULL > FIL_HALF) ? FIL_FULL : FIL_HALF);
    localparam int FIL_W = $clog2(FIL_MAX + 1) + 1;
    logic [FIL_W-1:0] fill_cnt;      // out ticks left of a fill

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fill_cnt <= '0;
            dout     <= 8'd0;
            valid    <= 1'b0;
        end else begin
            if (switch_n)
                fill_cnt <= mode_req ? FIL_W'(FIL_HALF) : FIL_W'(FIL_FULL);
            else if (pre_end_n)
                fill_cnt <= mode_n ? FIL_W'(2) : FIL_W'(FIL_PON);
            else if (tick_n == T_OUT && fill_cnt != 0)
                fill_cnt <= fill_cnt - 1'b1;
            if (tick_n == T_OUT) begin
                dout  <= (sum_n > 9'd255) ? 8'd255 : sum_n[7:0];
                valid <= (pre_cnt == 0) && (fill_cnt == 0);
            end
        end
    end

endmodule

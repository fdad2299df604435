// Self-checking bench of ossrac_ctrl around a behavioural model of the analog pipeline.
//
// The model reacts to the controller's own phase lines, one step a clock edge (every line is a
// register on clk, so nothing happens between edges). Voltages are in units of VR (0.32 V).
//   sampling: a stage's caps take the value of their source node at the fall of their sa line
//     (bottom-plate sampling), with s still high; the source must be driven by a settled
//     amplifier (or be the bench input) and the caps must have tracked it for 37.5 ns.
//   sub-ADC: decides at its strobe's rise (d_hi: v > +1/4, d_lo: v < -1/4) and latches the
//     decision at the rise of the stage's amplify line, as subadc15 does (strobe low there:
//     D = 0); the latched pair is on cmp from that rise to the next.
//   amplify: residue 2 v - D; an odd residue drives OTA_o's output while a_o is high; an even
//     residue drives the pair output while a_e is high (full rate: OTA_e with af_e, powered and
//     woken; half rate: OTA_o through x_e, f_e and br).
//   flash: at st_f's rise it takes pair 3's output, f = [v >= -1/2] + [v >= 0] + [v >= 1/2],
//     held on cmp[14:12] until the next rise.
//   bias: ready PON_CONV x 100 ns after reset's release; even OTAs ready WAKE_CONV x 100 ns
//     after pdb_e rises; stage CMs settled PON_HOLD x 100 ns after a preset ends at full rate
//     (where rst_o and cm_o stop being high together) and HALF_CONV x 200 ns after br rises
//     outside a preset (a preset that ends at half rate leaves them settled). A sample that
//     touches anything not ready or not settled is corrupt.
// Checks (each counted as a failure): every valid dout equals the ideal code
// floor(128 (vin/VR + 1)) clipped to 0..255 of the sample it belongs to (the controller's
// stated latency: 51 ticks at full rate, 37 at half rate, from the sample instant); valid is
// never high for a corrupt sample; valid comes back within the stated delays; the model's own
// code agrees with the ideal code; the phase rules below, at every tick; and known answers for
// valid's delay (rule 26), worked out by hand from the tick table, not from the controller's
// formulas: the ticks from reset's release (both modes), from br's rise (full to half) and from
// br's fall (half to full) to valid's next rise.
// Stimulus: edge inputs (zero, the sub-ADC and flash thresholds, full scale and just inside
// and outside it, over-range to 3 VR) then seeded random inputs; both modes, changes both ways,
// a short mode request, and a reset at half rate.
// Prints `failures = N`; details go to the log lines starting with "tb:".
`timescale 1ns/1ps

module tb_ossrac_ctrl;
    localparam int PON_CONV  = 14;
    localparam int PON_HOLD  = 9;
    localparam int WAKE_CONV = 4;
    localparam int HALF_CONV = 6;
    // Known answers of valid's delay in ticks (edges of clk), for PON_CONV 14, PON_HOLD 9,
    // WAKE_CONV 4, HALF_CONV 6. The edge that releases the counter from tick 0 is the first.
    //  - reset's release at full rate: the preset's 14 conversions (224 edges; the 16th edge
    //    starts conversion 1), the hold of 9 and the fill of 3 (192), then tick 10: 426;
    //  - reset's release at half rate: one conversion at full rate (16 edges; the preset counter
    //    14 -> 13), the preset's 7 half-rate conversions (13 -> 11 ... 1 -> 0: 112), the fill
    //    of 2 (32), tick 10: 170;
    //  - br's rise (the first edge at half rate): the hold of 6 and the fill of 2 (128), tick
    //    10: 138;
    //  - br's fall (the first edge at full rate): the even OTAs' wake of 4 and the fill of 3
    //    (112), tick 10: 122.
    localparam int KA_PON_FULL = 426;
    localparam int KA_PON_HALF = 170;
    localparam int KA_TO_HALF  = 138;
    localparam int KA_TO_FULL  = 122;
    localparam real T_CONV_FULL = 100.0;       // ns, one full-rate conversion
    localparam real T_SETTLE    = 37.5 - 0.01; // ns, settling window of the plan
    localparam int  LAT_FULL = 51, LAT_HALF = 37;   // ticks, sample instant to dout
    localparam int  NS = 4096;                  // sample records

    // ------------------------------------------------------------------ DUT
    logic        clk = 1'b0, rst_n = 1'b0, mode = 1'b0;
    logic [14:0] cmp = '0;
    logic [2:0]  s_o, sa_o, a_o, rst_o, cm_o, st_o;
    logic [2:0]  s_e, sa_e, a_e, af_e, rst_e, cm_e, rf_e, st_e;
    logic [2:0]  x_o, x_e, f_e, br;
    logic        pdb_e, st_f, valid;
    logic [7:0]  dout;

    ossrac_ctrl #(.PON_CONV(PON_CONV), .PON_HOLD(PON_HOLD), .WAKE_CONV(WAKE_CONV),
                  .HALF_CONV(HALF_CONV)) dut (.*);

    real tclk = 6.25;                          // 160 MHz full rate, 80 MHz half rate
    always #(tclk / 2.0) clk = ~clk;

    // ------------------------------------------------------------------ failure bookkeeping
    localparam int NR = 28;
    int rule_cnt [NR];
    int failures = 0;
    function automatic string rule_name(input int r);
        case (r)
            0:  return "a_o overlaps a_e or x_e";
            1:  return "sampling line overlaps amplify line of the same caps";
            2:  return "sa high while s low";
            3:  return "s fell without sa low a tick before";
            4:  return "rst_o with cm_o, or rf_e with cm_e";
            5:  return "x_o with x_e";
            6:  return "full-rate static lines wrong";
            7:  return "half-rate static lines wrong";
            8:  return "no rst_o in the tick before phase 3";
            9:  return "strobe rise not at sa fall, or strobe with sa";
            10: return "strobe low at the amplify line's rise";
            11: return "amplify configuration wrong while amplifying";
            12: return "pairs disagree on the mode (br)";
            13: return "sample taken from an unsettled or undriven node";
            14: return "dout differs from the ideal code";
            15: return "valid high for a corrupt sample";
            16: return "dout or valid changed off its tick";
            17: return "model code differs from the ideal code";
            18: return "valid late (too few checked codes in a segment)";
            19: return "sa fell while s low";
            20: return "unknown output";
            21: return "flash strobe while pair 3 not driving";
            22: return "amplify line rose without the OTA's reset in the tick before (R18)";
            23: return "break before make: x_o and x_e, or CMFB refresh and share, meet on an edge";
            24: return "pdb_e high while br closed (R12)";
            25: return "CMFB preset missing in the first PON_CONV conversions after reset (R12)";
            26: return "valid's delay differs from its known answer";
            default: return "other";
        endcase
    endfunction
    task automatic fail(input int r, input string what);
        if (rule_cnt[r] < 5) $display("tb: FAIL t=%0.2f ns [%s] %s", $realtime, rule_name(r), what);
        rule_cnt[r]++;
        failures++;
    endtask

    // ------------------------------------------------------------------ sample records
    real vin_s   [NS];
    int  edge_s  [NS];
    bit  half_s  [NS];
    bit  bad_s   [NS];
    bit  done_s  [NS];
    int  code_s  [NS];
    int  nsamp = 0;

    function automatic int ideal_code(input real v);
        real c;
        c = $floor(128.0 * (v + 1.0));
        if (c < 0.0)   c = 0.0;
        if (c > 255.0) c = 255.0;
        return int'(c);
    endfunction

    // ------------------------------------------------------------------ model state
    // node 0 of pair k: OTA_o output (odd residue); node 1: the pair output (even residue)
    real node_v    [3][2];
    int  node_id   [3][2];
    bit  node_bad  [3][2];
    int  node_acc  [3][2];     // code accumulated so far by the sample on this node
    bit  node_on   [3][2];     // driven in the tick that just ended
    real node_t0   [3][2];     // since when it has been driven

    // held samples on each stage's caps: stage index 2k (odd) and 2k+1 (even)
    real held_v   [6];
    int  held_id  [6];
    bit  held_bad [6];
    int  held_acc [6];
    real track_t0 [6];          // since when the caps track their source (sa and s high)
    bit  dec_hi   [6], dec_lo [6];   // comparator decision (at the strobe's rise)
    bit  dec_ok   [6];
    int  D_lat    [6];
    real res_v    [6];

    real vin = 0.0;            // bench input, in VR
    int  edge_no = 0;
    real t_rst_rise = 0.0;
    real t_pdb_rise = 0.0;
    bit  pdb_prev = 1'b0;
    real t_pre_full = -1.0e9;  // the last preset end at full rate
    real t_half_cm = -1.0e9;   // br's last rise outside a preset
    int  ka_from = -1;         // edge number that a known-answer delay counts from (-1: none)
    int  ka_want = 0;          // the known answer, in ticks
    string ka_what = "";
    int  ka_seen = 0;          // known-answer delays checked
    int  edge_rst = 0;         // the last edge before reset's release
    bit  pon_pending = 1'b0;   // no preset has ended since reset's release

    // previous state of every line
    logic [2:0] p_s_o, p_sa_o, p_a_o, p_rst_o, p_cm_o, p_st_o;
    logic [2:0] p_s_e, p_sa_e, p_a_e, p_af_e, p_rst_e, p_cm_e, p_rf_e, p_st_e;
    logic [2:0] p_x_o, p_x_e, p_f_e, p_br;
    logic       p_st_f, p_valid;
    logic [7:0] p_dout;

    function automatic bit bias_ok();
        return rst_n && ($realtime - t_rst_rise >= PON_CONV * T_CONV_FULL);
    endfunction
    // CMFB preset (R12): surely on within PON_CONV full-rate conversions of reset, a tick of
    // margin; possibly on up to PON_CONV half-rate conversions (the mode may change at the first
    // wrap). Rules 4, 7 and 11 (refresh with share, share and reset in amplify) wait for its end.
    function automatic bit pre_sure();
        return !rst_n || ($realtime - t_rst_rise < PON_CONV * T_CONV_FULL - 6.25);
    endfunction
    function automatic bit pre_maybe();
        return !rst_n || ($realtime - t_rst_rise < 2 * PON_CONV * T_CONV_FULL + 12.5);
    endfunction
    function automatic bit even_ok();
        return pdb_e && ($realtime - t_pdb_rise >= WAKE_CONV * T_CONV_FULL);
    endfunction
    // the stage CMs: settling for PON_HOLD full-rate conversions after a preset ends at full
    // rate, and for HALF_CONV half-rate conversions after a change to half rate
    function automatic bit cm_ok();
        if (br[0]) return $realtime - t_half_cm >= HALF_CONV * 2.0 * T_CONV_FULL;
        else       return $realtime - t_pre_full >= PON_HOLD * T_CONV_FULL;
    endfunction

    // ------------------------------------------------------------------ stimulus values
    real edge_list [$];
    int  seed = 20240611;
    function automatic real next_input();
        real v;
        if (edge_list.size() > 0) begin
            v = edge_list.pop_front();
        end else begin
            v = (real'($unsigned($random(seed)) % 32'd16777216) / 16777216.0) * 2.6 - 1.3;
        end
        return v;
    endfunction

    // ------------------------------------------------------------------ one model step a clock edge
    task automatic model_step();
        bit half;
        int k, st, src_pair;
        real t;
        t = $realtime;
        half = br[0];

        // --- rules on the current tick -------------------------------------------------
        if (br[0] !== br[1] || br[0] !== br[2]) fail(12, "br differs between pairs");
        // entering a mode: br's edges outside a preset, and the preset's end (rst_o and cm_o
        // stop being high together); the known answers of valid's delay count from these edges
        if (br[0] !== p_br[0] && !(rst_o[0] && cm_o[0])) begin
            if (br[0]) begin
                t_half_cm = t;
                ka_from = edge_no; ka_want = KA_TO_HALF; ka_what = "br's rise";
            end else begin
                ka_from = edge_no; ka_want = KA_TO_FULL; ka_what = "br's fall";
            end
        end
        if (p_rst_o[0] && p_cm_o[0] && !(rst_o[0] && cm_o[0])) begin
            if (!br[0]) t_pre_full = t;
            if (pon_pending) begin
                ka_from = edge_rst; ka_want = br[0] ? KA_PON_HALF : KA_PON_FULL;
                ka_what = br[0] ? "reset's release at half rate" : "reset's release at full rate";
            end
            pon_pending = 1'b0;
        end
        if (valid && !p_valid && ka_from >= 0) begin
            ka_seen++;
            $display("tb: valid rose %0d ticks after %s (known answer %0d)", edge_no - ka_from,
                     ka_what, ka_want);
            if (edge_no - ka_from != ka_want)
                fail(26, $sformatf("%0d ticks after %s, known answer %0d", edge_no - ka_from,
                                   ka_what, ka_want));
            ka_from = -1;
        end
        // a sample whose processing straddles a mode change is corrupt by definition
        if (br[0] !== p_br[0])
            for (int i = 0; i < nsamp; i++) if (!done_s[i]) bad_s[i] = 1'b1;
        for (k = 0; k < 3; k++) begin
            if (a_o[k] && (a_e[k] || x_e[k])) fail(0, $sformatf("pair %0d", k + 1));
            if (((s_o[k] || sa_o[k]) && a_o[k]) || ((s_e[k] || sa_e[k]) && a_e[k]))
                fail(1, $sformatf("pair %0d", k + 1));
            if ((sa_o[k] && !s_o[k]) || (sa_e[k] && !s_e[k])) fail(2, $sformatf("pair %0d", k + 1));
            if ((p_s_o[k] && !s_o[k] && p_sa_o[k]) || (p_s_e[k] && !s_e[k] && p_sa_e[k]))
                fail(3, $sformatf("pair %0d", k + 1));
            if (pre_sure() && !(rst_o[k] && cm_o[k] && rf_e[k] && cm_e[k] && (rst_e[k] === !half)))
                fail(25, $sformatf("pair %0d", k + 1));
            if (!pre_maybe() && ((rst_o[k] && cm_o[k]) || (rf_e[k] && cm_e[k])))
                fail(4, $sformatf("pair %0d", k + 1));
            if (x_o[k] && x_e[k]) fail(5, $sformatf("pair %0d", k + 1));
            // R18: each OTA held in reset through the tick before its amplify phase (not at a
            // mode change, where the phase set jumps and the data is discarded)
            if (br[k] === p_br[k]) begin
                if (!p_a_o[k] && a_o[k] && !p_rst_o[k]) fail(22, $sformatf("pair %0d a_o", k + 1));
                if (!half && !p_a_e[k] && a_e[k] && !p_rst_e[k]) fail(22, $sformatf("pair %0d a_e", k + 1));
                if (half && !p_x_e[k] && x_e[k] && !p_rst_o[k]) fail(22, $sformatf("pair %0d phase 3", k + 1));
                // break before make: x_o open a tick before x_e closes and until a tick after it
                // opens; a CMFB's share never starts on the edge its refresh ends, nor the reverse
                if ((!p_x_e[k] && x_e[k] && p_x_o[k]) || (p_x_e[k] && !x_e[k] && x_o[k]))
                    fail(23, $sformatf("pair %0d x_o/x_e", k + 1));
                if ((p_rst_o[k] && !rst_o[k] && !p_cm_o[k] && cm_o[k])
                    || (p_cm_o[k] && !cm_o[k] && !p_rst_o[k] && rst_o[k])
                    || (p_rf_e[k] && !rf_e[k] && !p_cm_e[k] && cm_e[k])
                    || (p_cm_e[k] && !cm_e[k] && !p_rf_e[k] && rf_e[k]))
                    fail(23, $sformatf("pair %0d cmfb", k + 1));
            end
            if (pdb_e && br[k]) fail(24, $sformatf("pair %0d", k + 1));
            if (!half) begin
                if (!x_o[k] || x_e[k] || f_e[k] || br[k] || !pdb_e || rf_e[k] !== rst_e[k]
                    || af_e[k] !== a_e[k])
                    fail(6, $sformatf("pair %0d", k + 1));
            end else begin
                if (rst_e[k] || (cm_e[k] && !pre_maybe()) || af_e[k] || !rf_e[k] || x_e[k] !== a_e[k]
                    || f_e[k] !== a_e[k])
                    fail(7, $sformatf("pair %0d", k + 1));
                if (!p_x_e[k] && x_e[k] && !p_rst_o[k]) fail(8, $sformatf("pair %0d", k + 1));
            end
            // strobes rise with their sa's fall, and are low while sa is high
            if ((st_o[k] && sa_o[k]) || (st_e[k] && sa_e[k])) fail(9, $sformatf("pair %0d", k + 1));
            // (not at a mode change: the phase set jumps there, and that data is discarded)
            if (br[k] === p_br[k] && (!p_st_o[k] && st_o[k]) !== (p_sa_o[k] && !sa_o[k])
                || br[k] === p_br[k] && (!p_st_e[k] && st_e[k]) !== (p_sa_e[k] && !sa_e[k]))
                fail(9, $sformatf("pair %0d rise", k + 1));
            if ((!p_a_o[k] && a_o[k] && !st_o[k]) || (!p_a_e[k] && a_e[k] && !st_e[k]))
                fail(10, $sformatf("pair %0d", k + 1));
            // amplify configurations
            // (the CMFB's share phase lies inside the amplify slots, a tick clear of reset)
            if (a_o[k] && !(x_o[k] && !x_e[k] && (!rst_o[k] || pre_maybe()) && !s_o[k] && !sa_o[k]))
                fail(11, $sformatf("pair %0d odd", k + 1));
            if (a_e[k]) begin
                if (!half && !(af_e[k] && (!rst_e[k] || pre_maybe()) && !x_e[k] && !f_e[k] && pdb_e))
                    fail(11, $sformatf("pair %0d even full", k + 1));
                if (half && !(x_e[k] && f_e[k] && !x_o[k] && !a_o[k] && (!rst_o[k] || pre_maybe()) && br[k]))
                    fail(11, $sformatf("pair %0d even half", k + 1));
            end
            if (!pre_maybe() && ((cm_o[k] && !(a_o[k] || (half && a_e[k]))) || (cm_e[k] && !(a_e[k] && !half))))
                fail(11, $sformatf("pair %0d share outside amplify", k + 1));
        end

        // --- sampling at sa's fall (from the state of the tick that just ended) ------------
        for (st = 0; st < 6; st++) begin : samp
            bit pfall, s_now, ok;
            real src_v, tstart;
            int src_id, src_acc;
            bit src_bad;
            k = st / 2;
            pfall = (st % 2 == 0) ? (p_sa_o[k] && !sa_o[k]) : (p_sa_e[k] && !sa_e[k]);
            s_now = (st % 2 == 0) ? s_o[k] : s_e[k];
            if (!pfall) continue;
            if (!s_now) fail(19, $sformatf("stage %0d", st + 1));
            ok = 1'b1;
            if (st == 0) begin
                // the bench input: a new sample
                src_v = vin; src_id = nsamp; src_bad = 1'b0; src_acc = 0;
                tstart = track_t0[st];
                if (nsamp < NS) begin
                    vin_s[nsamp]  = vin;
                    edge_s[nsamp] = edge_no;
                    half_s[nsamp] = half;
                    bad_s[nsamp]  = 1'b0;
                    done_s[nsamp] = 1'b0;
                    nsamp++;
                end
                vin = next_input();
            end else begin
                // odd stage k samples pair k-1's output; even stage samples OTA_o of its pair
                int pk, nd;
                pk = (st % 2 == 0) ? k - 1 : k;
                nd = (st % 2 == 0) ? 1 : 0;
                src_v = node_v[pk][nd]; src_id = node_id[pk][nd];
                src_bad = node_bad[pk][nd]; src_acc = node_acc[pk][nd];
                tstart = (node_t0[pk][nd] > track_t0[st]) ? node_t0[pk][nd] : track_t0[st];
                if (!node_on[pk][nd]) ok = 1'b0;
            end
            if (t - tstart < T_SETTLE) ok = 1'b0;
            if (!bias_ok()) src_bad = 1'b1;
            if (!ok) begin
                src_bad = 1'b1;
                // corrupt data after a reset or a mode change is expected; count only if the
                // controller claims the phases of a steady mode (checked through valid later)
            end
            held_v[st] = src_v; held_id[st] = src_id; held_bad[st] = src_bad;
            held_acc[st] = src_acc;
        end

        // --- tracking start times (caps follow their source while s and sa are high) -------
        for (st = 0; st < 6; st++) begin
            bit tr, ptr;
            k = st / 2;
            tr  = (st % 2 == 0) ? (s_o[k] && sa_o[k]) : (s_e[k] && sa_e[k]);
            ptr = (st % 2 == 0) ? (p_s_o[k] && p_sa_o[k]) : (p_s_e[k] && p_sa_e[k]);
            if (tr && !ptr) track_t0[st] = t;
        end

        // --- comparator decisions at the strobe's rise -----------------------------------
        for (st = 0; st < 6; st++) begin
            bit rise;
            k = st / 2;
            rise = (st % 2 == 0) ? (!p_st_o[k] && st_o[k]) : (!p_st_e[k] && st_e[k]);
            if (rise) begin
                dec_hi[st] = held_v[st] > 0.25;
                dec_lo[st] = held_v[st] < -0.25;
                dec_ok[st] = 1'b1;
            end
        end

        // --- latch at the amplify line's rise; residue --------------------------------------
        for (st = 0; st < 6; st++) begin
            bit rise, strobe;
            int dgt;
            k = st / 2;
            rise   = (st % 2 == 0) ? (!p_a_o[k] && a_o[k]) : (!p_a_e[k] && a_e[k]);
            strobe = (st % 2 == 0) ? st_o[k] : st_e[k];
            if (rise) begin
                bit hi, lo;
                hi = strobe && dec_ok[st] && dec_hi[st];
                lo = strobe && dec_ok[st] && dec_lo[st];
                D_lat[st] = hi ? 1 : lo ? -1 : 0;
                cmp[2 * st]     = lo;
                cmp[2 * st + 1] = hi;
                res_v[st] = 2.0 * held_v[st] - D_lat[st];
                dgt = D_lat[st] + 1;
                // the residue now drives its node
                node_v[k][st % 2]   = res_v[st];
                node_id[k][st % 2]  = held_id[st];
                node_bad[k][st % 2] = held_bad[st] || !bias_ok() || !cm_ok()
                                      || ((st % 2 == 1) && !half && !even_ok());
                node_acc[k][st % 2] = held_acc[st] + dgt * (1 << (6 - st));
            end
        end

        // --- flash at st_f's rise ------------------------------------------------------------
        if (!p_st_f && st_f) begin
            real v;
            int f, id;
            bit b;
            v = node_v[2][1]; id = node_id[2][1];
            b = node_bad[2][1] || !node_on[2][1] || (t - node_t0[2][1] < T_SETTLE) || !bias_ok();
            f = (v >= -0.5) + (v >= 0.0) + (v >= 0.5);
            cmp[14:12] = (f == 0) ? 3'b000 : (f == 1) ? 3'b001 : (f == 2) ? 3'b011 : 3'b111;
            if (id >= 0 && id < NS) begin
                code_s[id] = node_acc[2][1] + f;
                bad_s[id]  = bad_s[id] | b;
                done_s[id] = 1'b1;
            end
        end

        // --- which nodes are driven in the tick that starts now -----------------------------
        for (k = 0; k < 3; k++) begin
            bit on0, on1;
            on0 = a_o[k] && x_o[k] && !x_e[k] && !rst_o[k] && bias_ok();
            on1 = half ? (a_e[k] && x_e[k] && f_e[k] && br[k] && !x_o[k] && !a_o[k] && !rst_o[k]
                          && bias_ok())
                       : (a_e[k] && af_e[k] && !rst_e[k] && pdb_e && bias_ok());
            if (on0 && !node_on[k][0]) node_t0[k][0] = t;
            if (on1 && !node_on[k][1]) node_t0[k][1] = t;
            // an amplifier that is not ready taints the sample it carries
            if (on1 && !half && !even_ok()) node_bad[k][1] = 1'b1;
            node_on[k][0] = on0;
            node_on[k][1] = on1;
        end
    endtask

    // ------------------------------------------------------------------ output check
    int checked = 0;
    task automatic check_output();
        int id, exp_id;
        bit tick_out;
        exp_id = -1;
        for (id = (nsamp > 12 ? nsamp - 12 : 0); id < nsamp; id++)
            if (edge_s[id] + (half_s[id] ? LAT_HALF : LAT_FULL) == edge_no) exp_id = id;
        tick_out = (exp_id >= 0);
        if (!tick_out && rst_n && (dout !== p_dout || valid !== p_valid) && valid)
            fail(16, $sformatf("dout %0d valid %b", dout, valid));
        if (tick_out && valid) begin
            checked++;
            if (bad_s[exp_id] || !done_s[exp_id])
                fail(15, $sformatf("sample %0d (vin %f)", exp_id, vin_s[exp_id]));
            else if (code_s[exp_id] != ideal_code(vin_s[exp_id]))
                fail(17, $sformatf("sample %0d vin %f model %0d ideal %0d", exp_id,
                                   vin_s[exp_id], code_s[exp_id], ideal_code(vin_s[exp_id])));
            if (dout !== ideal_code(vin_s[exp_id]))
                fail(14, $sformatf("sample %0d vin %f dout %0d ideal %0d", exp_id,
                                   vin_s[exp_id], dout, ideal_code(vin_s[exp_id])));
        end
    endtask

    task automatic save_prev();
        {p_s_o, p_sa_o, p_a_o, p_rst_o, p_cm_o, p_st_o} = {s_o, sa_o, a_o, rst_o, cm_o, st_o};
        {p_s_e, p_sa_e, p_a_e, p_af_e, p_rst_e, p_cm_e, p_rf_e, p_st_e} =
            {s_e, sa_e, a_e, af_e, rst_e, cm_e, rf_e, st_e};
        {p_x_o, p_x_e, p_f_e, p_br} = {x_o, x_e, f_e, br};
        p_st_f = st_f; p_valid = valid; p_dout = dout;
    endtask

    always @(posedge clk) begin
        #0.01;
        edge_no++;
        if (^{s_o, sa_o, a_o, rst_o, cm_o, st_o, s_e, sa_e, a_e, af_e, rst_e, cm_e, rf_e, st_e,
              x_o, x_e, f_e, br, pdb_e, st_f, dout, valid} === 1'bx)
            fail(20, "an output is x or z");
        if (pdb_e && !pdb_prev) t_pdb_rise = $realtime;
        pdb_prev = pdb_e;
        if (rst_n) begin
            model_step();
            check_output();
        end
        save_prev();
    end

    // ------------------------------------------------------------------ segments
    int seg_start_checked;
    task automatic wait_samples(input int n);
        int target;
        target = nsamp + n;
        while (nsamp < target) @(posedge clk);
    endtask
    // run n conversions after a disturbance and demand valid codes for all but `blank` of them;
    // the short edge list goes in once the pipeline has refilled (random inputs until then, so
    // that no run of equal codes can hide a misaligned output)
    real seg_edges [$];
    task automatic segment(input string name, input int n, input int blank);
        int c0;
        c0 = checked;
        wait_samples(blank + 2);
        foreach (seg_edges[i]) edge_list.push_back(seg_edges[i]);
        wait_samples(n - blank - 2);
        $display("tb: segment %s: %0d conversions, %0d codes checked", name, n, checked - c0);
        if (checked - c0 < n - blank) fail(18, $sformatf("%s: %0d checked of %0d", name,
                                                          checked - c0, n));
    endtask
    task automatic set_mode(input logic m);
        mode = m;
        tclk = m ? 12.5 : 6.25;
    endtask

    initial begin
        real e;
        for (int r = 0; r < NR; r++) rule_cnt[r] = 0;
        for (int k = 0; k < 3; k++) for (int n = 0; n < 2; n++) begin
            node_on[k][n] = 1'b0; node_t0[k][n] = 0.0; node_v[k][n] = 0.0;
            node_id[k][n] = -1; node_bad[k][n] = 1'b1; node_acc[k][n] = 0;
        end
        for (int st = 0; st < 6; st++) begin
            held_v[st] = 0.0; held_id[st] = -1; held_bad[st] = 1'b1; held_acc[st] = 0;
            track_t0[st] = 0.0; dec_ok[st] = 1'b0; dec_hi[st] = 1'b0; dec_lo[st] = 1'b0;
        end
        save_prev();
        // edge inputs, in VR: zero, thresholds, full scale, just inside and outside, over-range
        e = 1.0 / 256.0;
        seg_edges = '{0.0, 0.25, -0.25, 0.25 + 1e-6, 0.25 - 1e-6, -0.25 + 1e-6, -0.25 - 1e-6,
                      0.5, -0.5, 1.0, -1.0, 1.0 - e, -1.0 + e, 1.0 + e, -1.0 - e,
                      1.0 - 1e-6, -1.0 + 1e-6, 1.5, -1.5, 3.0, -3.0,
                      1.0 / 128.0, -1.0 / 128.0, 127.0 / 128.0, -127.0 / 128.0,
                      0.5 / 128.0, -0.5 / 128.0, 64.5 / 128.0, -64.5 / 128.0,
                      0.125, -0.125, 0.375, -0.375, 0.625, -0.625, 0.875, -0.875};
        vin = 0.0;

        // power-on at full rate
        set_mode(1'b0);
        #20 rst_n = 1'b1; t_rst_rise = $realtime; edge_rst = edge_no; pon_pending = 1'b1;
        segment("power-on, full rate", 120, PON_CONV + PON_HOLD + 3 + 1);
        // to half rate (the request arrives mid-conversion)
        seg_edges = '{0.0, 0.25, -0.25, 1.0, -1.0, 1.0 - e, -1.0 + e, 1.0 + e, -1.0 - e,
                      0.5, -0.5, 3.0, -3.0};
        set_mode(1'b1);
        segment("full to half", 100, 2 + HALF_CONV + 2);
        // back to full rate: the even OTAs wake
        seg_edges = '{0.0, 0.25, -0.25, 1.0, -1.0, 1.0 - e, -1.0 + e, 0.5, -0.5};
        set_mode(1'b0);
        segment("half to full", 100, 3 + WAKE_CONV + 2);
        // a request for half rate shorter than the synchroniser and boundary: at most one change
        @(posedge clk); mode = 1'b1; @(posedge clk); mode = 1'b0;
        segment("short half request", 60, 3 + WAKE_CONV + 3 + 2);
        // half rate again, then a reset while at half rate
        set_mode(1'b1);
        segment("full to half, again", 60, 2 + HALF_CONV + 2);
        #3.3 rst_n = 1'b0;
        #40 rst_n = 1'b1; t_rst_rise = $realtime; edge_rst = edge_no; pon_pending = 1'b1;
        segment("reset at half rate", 120, PON_CONV + 3 + 3 + 2);
        set_mode(1'b0);
        segment("half to full, again", 60, 3 + WAKE_CONV + 2);

        for (int r = 0; r < NR; r++)
            if (rule_cnt[r] > 0) $display("tb: %0d x %s", rule_cnt[r], rule_name(r));
        $display("tb: %0d samples, %0d codes checked", nsamp, checked);
        // two resets, two changes each way: six known-answer delays
        if (ka_seen != 6) fail(26, $sformatf("%0d known-answer delays seen, 6 expected", ka_seen));
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs fails
    initial begin
        #2_000_000;
        $display("tb: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule

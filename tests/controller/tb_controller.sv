// Controller testbench

`timescale 1ns / 1ps

module tb_controller;

    localparam real PERIOD = 500.0;
    localparam real VDD = 3.3;
    localparam real BAND = 0.009;
    localparam real SHARE = 0.003;
    localparam int MAX_CYCLES = 8000;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        POL = 1'b0;
    logic        DEC = 1'b0;
    logic [2:0]  GEAR = 3'd3;
    wire  [13:0] E1, E2;
    wire  [2:0]  RATIO;
    wire         FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P, DIR;

    controller dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Plant state
    // The cell_voltage voltage is OUT - RET; a fire shares charge towards ratio x VDD at OUT.
    real cell_voltage = 0.0;
    real vref = 0.0;
    real drift = 0.0;
    real ret_voltage = 0.0;

    // Results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s", name);
        end
    endtask

    // Enable table
    function automatic int code_of(input logic [13:0] e1, input logic [13:0] e2);
        logic [27:0] rows [0:7];
        rows[0] = {14'b00000000000000, 14'b00000010001000};
        rows[1] = {14'b11100000000001, 14'b00010101111000};
        rows[2] = {14'b01001000000001, 14'b00000101011000};
        rows[3] = {14'b00000010000001, 14'b00000001001000};
        rows[4] = {14'b00001010000011, 14'b01000001010000};
        rows[5] = {14'b00101010000111, 14'b11000001100000};
        rows[6] = {14'b00000000000000, 14'b00000001000001};
        rows[7] = '0;
        if (^{e1, e2} === 1'bx) return 8;
        for (int code = 0; code < 8; code++)
            if ({e1, e2} === rows[code]) return code;
        // Only the parallel phase: precondition of a series ratio, coded 10 + ratio
        for (int code = 1; code < 6; code++)
            if ((code == 1 || code == 2) && {e1, e2} === {14'b0, rows[code][13:0]}) return 10 + code;
            else if ((code == 4 || code == 5) && {e1, e2} === {rows[code][27:14], 14'b0}) return 10 + code;
        return 8;
    endfunction

    function automatic real ratio_of(input int code);
        case (code)
            0: return 0.0;
            1: return 0.25;
            2: return 1.0 / 3.0;
            3: return 0.5;
            4: return 2.0 / 3.0;
            5: return 0.75;
            default: return 1.0;
        endcase
    endfunction

    // Comparator
    // DEC is unknown until 150 ns after the clock, as a real latch output would be undecided.
    logic dec_sampled = 1'b0;
    always @(posedge CMP_CLK) begin
        real offset;
        offset = (BAND_UP ? BAND : 0.0) - (BAND_DN ? BAND : 0.0);
        dec_sampled = cell_voltage < vref + offset;
        DEC <= 1'bx;
        DEC <= #150 dec_sampled;
    end

    // Power stage and return switch
    logic nocg_fire = 1'b0;
    always @(posedge CLK) nocg_fire <= FIRE;
    always @(negedge CLK) begin
        real out;
        if (RET_N === 1'b1) ret_voltage = 0.0;
        if (RET_P === 1'b1) ret_voltage = VDD;
        cell_voltage = cell_voltage - drift;
        if (nocg_fire) begin
            out = cell_voltage + ret_voltage;
            cell_voltage = cell_voltage + SHARE * (ratio_of(code_of(E1, E2) % 10) * VDD - out);
        end
    end

    // Cycle log
    // Every cycle is logged 200 ns after CLK rising, when the registers of both edges have settled.
    int          cycles = 0;
    bit          log_fired [MAX_CYCLES];
    bit          log_band_up [MAX_CYCLES];
    bit          log_band_dn [MAX_CYCLES];
    bit          log_dec [MAX_CYCLES];
    int          log_code [MAX_CYCLES];
    int          log_ratio [MAX_CYCLES];
    bit          log_dir [MAX_CYCLES];
    bit          log_ret_n [MAX_CYCLES];
    bit          log_ret_p [MAX_CYCLES];
    real         log_cell [MAX_CYCLES];

    int          consecutive_fires, early_enables, bad_codes, wrong_gear_fires, unknowns, double_ret;
    int          double_band, stray_flips, stray_shifts, missing_idles, reset_violations, fires_so_far, closed_at;

    task automatic clear_counts;
        consecutive_fires = 0;
        early_enables = 0;
        bad_codes = 0;
        wrong_gear_fires = 0;
        unknowns = 0;
        double_ret = 0;
        double_band = 0;
        stray_flips = 0;
        stray_shifts = 0;
        missing_idles = 0;
        reset_violations = 0;
        fires_so_far = 0;
        closed_at = 0;
    endtask

    always @(posedge CLK) begin
        #200;
        if (!RST_N) begin
            if ({E1, E2, FIRE, BAND_UP, BAND_DN, RET_N, RET_P} !== '0) reset_violations++;
        end else if (cycles < MAX_CYCLES) begin
            int n;
            n = cycles;
            if (^{E1, E2, FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P, RATIO, DIR} === 1'bx) begin
                if (unknowns == 0) $display("    unknown at cycle %0d: E1 %b E2 %b FIRE %b BAND %b%b CMP_CLK %b RET %b%b RATIO %b DIR %b", n, E1, E2, FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P, RATIO, DIR);
                unknowns++;
            end
            log_fired[n] = nocg_fire;
            log_band_up[n] = BAND_UP;
            log_band_dn[n] = BAND_DN;
            log_dec[n] = dec_sampled;
            log_code[n] = code_of(E1, E2);
            log_ratio[n] = RATIO;
            log_dir[n] = DIR;
            log_ret_n[n] = RET_N;
            log_ret_p[n] = RET_P;
            log_cell[n] = cell_voltage;
            if (log_code[n] == 8) bad_codes++;
            if (RET_N && RET_P) double_ret++;
            if ((RET_N || RET_P) && !(n > 0 && (log_ret_n[n - 1] || log_ret_p[n - 1]))) closed_at = n;
            if (BAND_UP && BAND_DN && n - closed_at > 6) double_band++;
            if (log_fired[n] && log_code[n] % 10 != log_ratio[n]) wrong_gear_fires++;
            fires_so_far += log_fired[n];
            if (n > 0) begin
                if (log_fired[n] && log_fired[n - 1]) consecutive_fires++;
                if (log_code[n] % 10 != log_code[n - 1] % 10 && (log_fired[n] || log_fired[n - 1])) early_enables++;
                if (log_dir[n] != log_dir[n - 1] && !(log_band_up[n - 1] || log_band_dn[n - 1])) stray_flips++;
                if (log_ratio[n] != log_ratio[n - 1] && log_ratio[n] != GEAR && log_ratio[n] != 0 && log_ratio[n] != 6
                    && log_ratio[n] != log_ratio[n - 1] + 1 && log_ratio[n] != log_ratio[n - 1] - 1)
                    stray_shifts++;
                if ((log_ratio[n] != log_ratio[n - 1] || log_dir[n] != log_dir[n - 1]) && log_fired[n])
                    missing_idles++;
            end
            cycles++;
        end
    end

    // Enables move only outside the phases
    int late_enables = 0;
    realtime last_rise = 0;
    always @(posedge CLK) last_rise = $realtime;
    // The precondition mask moves on CLK falling, so a change elsewhere counts only inside a fired cycle.
    always @(E1 or E2) if (RST_N && nocg_fire && $realtime - last_rise > 20.0) late_enables++;

    // No comparator clock in reset
    int reset_clocks = 0;
    always @(posedge CMP_CLK) if (!RST_N) reset_clocks++;

    task automatic start(input real start_cell, input real reference, input real load, input bit polarity,
                         input logic [2:0] gear);
        RST_N = 1'b0;
        GEAR = gear;
        POL = polarity;
        cell_voltage = start_cell;
        vref = reference;
        drift = load;
        repeat (4) @(posedge CLK);
        #97 RST_N = 1'b1;
        cycles = 0;
        clear_counts();
    endtask

    task automatic run(input int count);
        repeat (count) @(posedge CLK);
        #300;
    endtask

    // Print the cycle log with +dump
    task automatic dump(input int from, input int to);
        if ($test$plusargs("dump"))
            for (int n = from; n < to && n < cycles; n++)
                $display("    %4d fired %b code %2d ratio %0d dir %b band %b%b dec %b ret %b%b cell %.4f", n, log_fired[n],
                         log_code[n], log_ratio[n], log_dir[n], log_band_up[n], log_band_dn[n], log_dec[n], log_ret_n[n],
                         log_ret_p[n], log_cell[n]);
    endtask

    task automatic check_invariants(input string scenario);
        if (early_enables || late_enables) $display("    enables: early %0d late %0d", early_enables, late_enables);
        check(unknowns == 0, {scenario, ": no unknown output after reset"});
        check(consecutive_fires == 0, {scenario, ": no fire in consecutive cycles"});
        check(early_enables == 0 && late_enables == 0, {scenario, ": enables change only on idle rising edges"});
        check(bad_codes == 0 && wrong_gear_fires == 0, {scenario, ": enables follow the table and the gear"});
        check(double_ret == 0 && double_band == 0, {scenario, ": RET pair exclusive, BAND pair only while seeking"});
        check(stray_flips == 0 && stray_shifts == 0 && missing_idles == 0, {scenario, ": shifts and flips single steps with an idle cycle"});
        late_enables = 0;
    endtask

    function automatic int first_change(input int from, input int to_ratio);
        for (int n = from + 1; n < cycles; n++)
            if (log_ratio[n] != log_ratio[n - 1] && (to_ratio < 0 || log_ratio[n] == to_ratio)) return n;
        return -1;
    endfunction

    function automatic int fires_between(input int from, input int to);
        int count = 0;
        for (int n = from; n < to; n++) count += log_fired[n];
        return count;
    endfunction

    initial begin
        int shift, back, again, flip_at, n, last_up, accept_at, change_at, ok;

        // Reset
        // Assert reset at 1 ns, so that the asynchronous resets see an edge
        $display("reset");
        clear_counts();
        #1 RST_N = 1'b0;
        POL = 1'b0;
        repeat (6) @(posedge CLK);
        #(PERIOD / 4);
        check({E1, E2, FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P} === '0 && reset_violations == 0, "reset: switch outputs, bands and CMP_CLK low");
        check(reset_clocks == 0, "reset: no comparator clock");
        start(0.998, 1.0, 0.0, 1'b0, 3'd3);
        run(8);
        n = 0;
        while (n < cycles && !log_ret_n[n]) n++;
        check(n == 3 && !log_ret_p[n], "reset: RET_N closes one idle cycle after the synchronised release");
        check(log_ratio[n] == 3, "reset: starts at the host's gear");
        check(log_band_up[n + 1] && log_band_dn[n + 1], "reset: first sample with both bands armed");
        check(log_dir[n + 3] && log_ratio[n + 3] == 3, "reset: OUT below REF sets UP without a gear step");
        start(1.002, 1.0, 0.0, 1'b0, 3'd1);
        run(8);
        dump(0, 8);
        check(!log_dir[7] && log_ratio[7] == 1, "reset: OUT above REF sets DOWN without a gear step");
        start(1.002, 1.0, 0.0, 1'b0, 3'd6);
        run(12);
        check(log_dir[7] && log_ratio[7] == 6 && fires_between(0, 12) == 0, "reset: ratio 1 with OUT above REF sets UP and waits");
        start(0.998, 1.0, 0.0, 1'b0, 3'd0);
        run(12);
        check(!log_dir[7] && log_ratio[7] == 0 && fires_between(0, 12) == 0, "reset: ratio 0 with OUT below REF sets DOWN and waits");

        // Precondition a series start ratio
        $display("precondition");
        start(1.9, 2.0, 0.0002, 1'b0, 3'd4);
        run(30);
        n = 0;
        while (n < cycles && !log_fired[n]) n++;
        dump(0, 30);
        check(n < cycles && log_code[n] == 14, "precondition: first fire at 2/3 runs only its parallel phase");
        again = n + 1;
        while (again < cycles && !log_fired[again]) again++;
        check(again < cycles && log_code[again] == 4, "precondition: the next fire runs both phases");
        start(0.9, 1.0, 0.0002, 1'b0, 3'd2);
        run(30);
        n = 0;
        while (n < cycles && !log_fired[n]) n++;
        check(n < cycles && log_code[n] == 12, "precondition: first fire at 1/3 runs only its parallel phase");
        check_invariants("precondition");

        // Strong step to the end ratio after fifteen judged firing-side fires
        $display("strong step");
        start(1.95, 2.0, 0.0005, 1'b0, 3'd3);
        run(80);
        shift = first_change(3, -1);
        check(shift > 0 && log_ratio[shift] == 6, "strong: 1/2 steps to ratio 1");
        check(shift > 0 && fires_between(0, shift) == 16, "strong: after one unjudged and fifteen judged fires");
        check_invariants("strong");

        // Direction flip on the band sample
        $display("direction flip");
        start(0.999, 1.0, 0.0, 1'b0, 3'd3);
        run(12);
        n = cycles;
        vref = 0.95;
        run(20);
        flip_at = -1;
        for (int m = n; m < cycles; m++) if (flip_at < 0 && log_dir[m] != log_dir[m - 1]) flip_at = m;
        check(flip_at > 0 && log_band_up[flip_at - 1] && !log_dir[flip_at], "flip: BAND_UP sample above the band turns DOWN");
        check(flip_at > 0 && log_ratio[flip_at] == 2 && !log_fired[flip_at], "flip: steps to the neighbour 1/3 without a fire");
        check_invariants("flip");

        // Probe back to the home ratio that fails, returns and blocks
        $display("probe and block");
        start(1.99, 2.0, 0.0005, 1'b0, 3'd4);
        run(900);
        shift = first_change(3, 6);
        n = shift > 0 ? first_change(shift, 4) : -1;
        back = n > 0 ? first_change(n, 6) : -1;
        again = back > 0 ? first_change(back, 4) : -1;
        check(shift > 0 && n > 0 && back > 0, "probe: 2/3 steps to 1, probes 2/3 and returns to 1");
        check(back > 0 && fires_between(n, back) == 3, "probe: return after its precondition, one unjudged and one judged fire");
        check(again < 0 || again - back >= 256, "probe: probes blocked for 256 cycles");
        check(again > 0 && again - back <= 256 + 64, "probe: probes resume after the block");
        check_invariants("probe");

        // No step away from the home ratio without fires
        $display("no fires");
        start(0.9995, 1.0, 0.0, 1'b0, 3'd3);
        run(400);
        ok = 1;
        for (n = 4; n < cycles; n++) if (log_ratio[n] != log_ratio[n - 1]) ok = 0;
        check(ok, "idle: the gear holds the host's ratio");
        check(fires_between(0, cycles) == 1 && fires_between(20, cycles) == 0, "idle: one fire lifts OUT past REF, then none");
        check_invariants("idle");

        // POL change held until both band samples pass
        // The reference drops with the change while the output still holds the old voltage.
        $display("polarity change");
        start(0.3, 0.3, 0.00005, 1'b0, 3'd1);
        run(201);
        change_at = cycles;
        #(PERIOD * 0.37);
        POL = 1'b1;
        GEAR = 3'd5;
        vref = 0.05;
        run(3000);
        accept_at = -1;
        for (n = 1; n < cycles; n++) if (accept_at < 0 && log_ret_n[n - 1] && !log_ret_n[n]) accept_at = n;
        n = change_at + 1;
        while (n < cycles && !(log_band_up[n] || log_band_dn[n])) n++;
        check(log_band_dn[n] && !log_fired[n] && !log_dec[n], "polarity: first band sample is a BAND_DN pass above the band");
        check(accept_at > 0, "polarity: RET_N opens");
        check(accept_at > 0 && !log_ret_p[accept_at] && !log_ret_p[accept_at + 1] && log_ret_p[accept_at + 2],
              "polarity: RET_P closes once the polarity has moved with both switches open");
        check(accept_at > 0 && log_ratio[accept_at + 2] == 5 && log_band_up[accept_at + 3] && log_band_dn[accept_at + 3],
              "polarity: restarts at the host's gear, seeking");

        // Find the last two band samples before the accept
        n = accept_at - 1;
        while (n > 0 && !(log_band_up[n] || log_band_dn[n])) n--;
        last_up = n - 1;
        while (last_up > 0 && !(log_band_up[last_up] || log_band_dn[last_up])) last_up--;
        check(accept_at > 0 && log_band_dn[n] && !log_dec[n] && log_band_up[last_up] && log_dec[last_up],
              "polarity: accepted on a BAND_UP pass then a BAND_DN pass");
        check(accept_at > 0 && log_cell[n] > vref - BAND && log_cell[last_up] < vref + BAND,
              "polarity: OUT inside the band at both samples");
        ok = 1;
        for (int m = change_at + 4; m < accept_at - 6; m++) begin
            if (log_band_up[m] || log_band_dn[m]) begin
                int next;
                next = m + 1;
                while (next < accept_at && !(log_band_up[next] || log_band_dn[next])) next++;
                if (next < accept_at - 2 && log_band_up[m] == log_band_up[next]) ok = 0;
            end
        end
        check(ok, "polarity: band samples alternate while pending");
        check(accept_at > change_at + 40, "polarity: held while OUT was outside the band");
        check_invariants("polarity");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule

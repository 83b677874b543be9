// SAR logic testbench
`timescale 1ns / 1ps

module tb_sar_logic;

    localparam real LSB = 37.5e-3;
    localparam real STEP = 0.8e-3;
    localparam real RAMP_START = -1.25;
    localparam real RAMP_STEP = 0.02 * LSB;
    localparam integer RAMP_POINTS = 3334;
    localparam integer RANDOM_POINTS = 200;
    localparam integer FALLBACK_POINTS = 30;
    localparam real TIE = 1.0e-9;

    reg     clk;
    reg     rst;
    reg     enable;
    real    vin;
    real    offset;
    integer withhold;
    integer frame_cycle;
    integer phase_now;
    reg     held;
    reg     monitoring;

    wire        outp, outn, valid, track, term_p, term_n, code_valid;
    wire [4:0]  dac_p, dac_n, dac_en;
    wire [5:0]  decisions, code;
    wire [63:0] vtop;
    wire        hold_valid = withhold != 0 && frame_cycle == withhold + 1;

    comparator_model #(.STEP(STEP), .SEED(3)) comparator (
        .clk(clk), .trim(5'd16), .cal(1'b0), .vdiff(vtop), .offset($realtobits(offset)),
        .sigma($realtobits(0.0)), .hold_valid(hold_valid), .outp(outp), .outn(outn), .valid(valid));

    dac_model #(.LSB(LSB)) dac (
        .track(track), .cal(1'b0), .dac_p(dac_p), .dac_n(dac_n), .dac_en(dac_en), .term_p(term_p),
        .term_n(term_n), .vin($realtobits(vin)), .vtop(vtop));

    sar_logic dut (
        .clk(clk), .rst(rst), .enable(enable), .outp(outp), .valid(valid), .track(track),
        .dac_p(dac_p), .dac_n(dac_n), .dac_en(dac_en), .term_p(term_p), .term_n(term_n),
        .decisions(decisions), .code(code), .code_valid(code_valid));

    always #12.5 clk = ~clk;

    // count checks
    integer checks;
    integer failures;
    integer conversions;

    task score(input ok);
        begin
            checks = checks + 1;
            if (!ok)
                failures = failures + 1;
        end
    endtask

    function integer ideal_code(input real v);
        integer k;
        begin
            ideal_code = 0;
            for (k = 1; k < 64; k = k + 1)
                if (v > (k - 32) * LSB)
                    ideal_code = k;
        end
    endfunction

    // convert one input, called while track is high
    task convert(input real v, output integer result);
        begin
            vin = v;
            @(negedge track);
            @(negedge clk);
            while (!code_valid)
                @(negedge clk);
            result = code;
        end
    endtask

    always @(posedge code_valid)
        conversions = conversions + 1;

    // phase of the coming cycle, counted from the fall of track
    always @(negedge track)
        frame_cycle = 2;

    always @(negedge clk)
        if (!track)
            frame_cycle = frame_cycle + 1;

    always @(posedge clk) begin
        held <= hold_valid;
        phase_now <= frame_cycle;
    end

    // watch every DAC move
    reg      [14:0] dac_before;
    wire     [14:0] dac_state = {dac_en, dac_en & dac_p, dac_en & dac_n};
    realtime valid_rise;
    realtime clk_fall;
    integer  moves_valid;
    integer  moves_fall;
    integer  monitor_failures;

    task monitor_fail(input [8*48-1:0] what);
        begin
            monitor_failures = monitor_failures + 1;
            if (monitor_failures <= 10)
                $display("FAIL monitor at %0.3f ns: %0s (phase %0d, dac_en %b, dac_p %b, dac_n %b)",
                         $realtime, what, phase_now, dac_en, dac_p, dac_n);
        end
    endtask

    // a reset may send the DAC to vcm before track rises
    reg     resetting;
    integer resets_cleared;

    always @(posedge clk)
        if (rst)
            resetting <= 1'b1;

    always @(posedge track)
        resetting <= 1'b0;

    always @(posedge valid)
        valid_rise = $realtime;

    always @(negedge clk)
        clk_fall = $realtime;

    always @(dac_state) begin
        if (monitoring) begin
            if (track) begin
                if (dac_en !== 5'd0)
                    monitor_fail("DAC set while tracking");
            end else if (resetting && dac_en === 5'd0) begin
                resets_cleared = resets_cleared + 1;
            end else if (phase_now < 2 || phase_now > 6) begin
                monitor_fail("DAC moved outside phases 2 to 6");
            end else begin
                if (dac_en !== (dac_before[14:10] | (5'd1 << (6 - phase_now))))
                    monitor_fail("wrong group moved");
                if (((dac_state ^ dac_before) & {3{dac_before[14:10]}}) !== 15'd0)
                    monitor_fail("a set group changed");
                if (((dac_p ^ dac_n) & dac_en) !== dac_en)
                    monitor_fail("both sides of a group on one reference");
                if (valid && $realtime == valid_rise)
                    moves_valid = moves_valid + 1;
                else if (!clk && held && $realtime == clk_fall)
                    moves_fall = moves_fall + 1;
                else
                    monitor_fail("DAC moved away from the rising edge of valid");
            end
        end
        dac_before = dac_state;
    end

    always @(posedge clk)
        if (monitoring && track && dac_en !== 5'd0)
            monitor_fail("DAC set while tracking");

    always @(negedge track) begin
        #0.001;
        if (monitoring && dac_en !== 5'd0)
            monitor_fail("DAC not at vcm when tracking ends");
    end

    // watch the terminating units
    integer term_moves;
    integer term_moves_valid;
    integer term_failures;
    integer conversion_moves;
    integer term_positive;
    integer term_negative;
    integer term_withheld;
    integer term_missed;
    integer term_wrong_side;
    reg     moved_side;

    task term_fail(input [8*48-1:0] what);
        begin
            term_failures = term_failures + 1;
            if (term_failures <= 10)
                $display("FAIL terminating units at %0.3f ns: %0s (phase %0d, track %b, term_p %b, term_n %b)",
                         $realtime, what, phase_now, track, term_p, term_n);
        end
    endtask

    always @(term_p or term_n) begin
        if (monitoring) begin
            if (term_p === 1'b1 && term_n === 1'b1)
                term_fail("both sides at vrefn");
            if (track) begin
                if (term_p !== 1'b0 || term_n !== 1'b0)
                    term_fail("term set while tracking");
            end else if (term_p === 1'b1 || term_n === 1'b1) begin
                term_moves = term_moves + 1;
                conversion_moves = conversion_moves + 1;
                moved_side = term_p;
                if (phase_now != 7)
                    term_fail("term set before the sixth decision");
                else if (!(valid && $realtime == valid_rise))
                    term_fail("term set away from the rising edge of valid");
                else
                    term_moves_valid = term_moves_valid + 1;
                if (term_p !== outp)
                    term_fail("term on the side opposite to outp");
            end else if (!resetting) begin
                term_fail("term cleared before tracking");
            end
        end
    end

    always @(posedge clk)
        if (monitoring && track && (term_p !== 1'b0 || term_n !== 1'b0))
            term_fail("term set while tracking");

    always @(negedge track) begin
        #0.001;
        if (monitoring && (term_p !== 1'b0 || term_n !== 1'b0))
            term_fail("term set when tracking ends");
        conversion_moves = 0;
    end

    // side of each conversion
    always @(negedge clk)
        if (monitoring && code_valid === 1'b1) begin
            if (withhold == 6) begin
                if (conversion_moves == 0)
                    term_withheld = term_withheld + 1;
                else
                    $display("FAIL terminating units: %0d moves in the conversion to code %0d with valid withheld in decision 6",
                             conversion_moves, code);
            end else if (conversion_moves != 1) begin
                term_missed = term_missed + 1;
                if (term_missed <= 5)
                    $display("FAIL terminating units: %0d moves in the conversion to code %0d, expected 1",
                             conversion_moves, code);
            end else if (moved_side !== code[0]) begin
                term_wrong_side = term_wrong_side + 1;
                if (term_wrong_side <= 5)
                    $display("FAIL terminating units: term_%0s in the conversion to code %0d, whose LSB is %b",
                             moved_side ? "p" : "n", code, code[0]);
            end else if (moved_side) begin
                term_positive = term_positive + 1;
            end else begin
                term_negative = term_negative + 1;
            end
            conversion_moves = 0;
        end

    // residue 1 ns after the sixth decision
    real residue;
    reg  residue_taken;

    always @(posedge term_p or posedge term_n) begin
        #1;
        residue = $bitstoreal(vtop);
        residue_taken = 1'b1;
    end

    // stop a run that hangs
    initial begin
        #2_000_000;
        $display("FAIL watchdog: the bench did not finish in 2 ms of simulated time");
        $display("RESULT ABORT");
        $fatal(1);
    end

    integer n, k, c, expected, misses, before, seed;
    integer previous_code, nonmonotonic, worst_code, residues, residue_past, lowest_code, highest_code;
    real    v, previous_v, error, worst_error, residue_low, residue_high;
    real    transition [1:63];
    reg     found [1:63];
    reg     seen [0:63];
    reg     ok;

    initial begin
        clk = 1'b0;
        rst = 1'b1;
        enable = 1'b0;
        vin = 0.0;
        offset = 0.5 * STEP;
        withhold = 0;
        frame_cycle = 0;
        phase_now = 0;
        held = 1'b0;
        monitoring = 1'b0;
        checks = 0;
        failures = 0;
        conversions = 0;
        moves_valid = 0;
        moves_fall = 0;
        monitor_failures = 0;
        resetting = 1'b0;
        resets_cleared = 0;
        term_moves = 0;
        term_moves_valid = 0;
        term_failures = 0;
        conversion_moves = 0;
        term_positive = 0;
        term_negative = 0;
        term_withheld = 0;
        term_missed = 0;
        term_wrong_side = 0;
        moved_side = 1'b0;
        residue = 0.0;
        residue_taken = 1'b0;

        // idle after reset
        $display("running idle after reset");
        repeat (3) @(negedge clk);
        rst = 1'b0;
        monitoring = 1'b1;
        ok = 1'b1;
        repeat (24) begin
            @(negedge clk);
            if (track !== 1'b1 || dac_en !== 5'd0 || term_p !== 1'b0 || term_n !== 1'b0 || code_valid !== 1'b0)
                ok = 1'b0;
        end
        score(ok);
        $display("%0s idle with enable low: track high, DAC at vcm, no code for 24 cycles",
                 ok ? "PASS" : "FAIL");

        // first conversion after reset
        $display("running first conversion after reset");
        @(negedge clk);
        rst = 1'b1;
        @(negedge clk);
        rst = 1'b0;
        enable = 1'b1;
        before = conversions;
        convert(0.4321, c);
        expected = ideal_code(0.4321);
        score(c == expected && conversions == before + 1);
        $display("%0s first conversion after reset: 0.4321 V gives code %0d (expected %0d), %0d code strobes",
                 (c == expected && conversions == before + 1) ? "PASS" : "FAIL", c, expected,
                 conversions - before);

        // reset in the middle of a conversion
        vin = -0.9;
        @(negedge track);
        repeat (4) @(negedge clk);
        ok = dac_en != 5'd0;
        rst = 1'b1;
        @(negedge clk);
        rst = 1'b0;
        before = conversions;
        convert(-0.2718, c);
        expected = ideal_code(-0.2718);
        ok = ok && c == expected && conversions == before + 1 && resets_cleared == 1;
        score(ok);
        $display("%0s first conversion after a reset mid-conversion: -0.2718 V gives code %0d (expected %0d), DAC cleared %0d time(s)",
                 ok ? "PASS" : "FAIL", c, expected, resets_cleared);

        // end codes
        $display("running end codes");
        convert(1.2, c);
        score(c == 63);
        $display("%0s +1.2 V gives code %0d (expected 63)", c == 63 ? "PASS" : "FAIL", c);
        convert(1.3, c);
        score(c == 63);
        $display("%0s +1.3 V gives code %0d (expected 63)", c == 63 ? "PASS" : "FAIL", c);
        convert(-1.2, c);
        score(c == 0);
        $display("%0s -1.2 V gives code %0d (expected 0)", c == 0 ? "PASS" : "FAIL", c);
        convert(-1.3, c);
        score(c == 0);
        $display("%0s -1.3 V gives code %0d (expected 0)", c == 0 ? "PASS" : "FAIL", c);

        // random inputs
        $display("running %0d random inputs", RANDOM_POINTS);
        misses = 0;
        seed = 7;
        for (n = 0; n < RANDOM_POINTS; n = n + 1) begin
            v = ($random(seed) % 1000000) / 1000000.0 * 1.3;
            convert(v, c);
            expected = ideal_code(v);
            if (c != expected) begin
                misses = misses + 1;
                if (misses <= 5)
                    $display("FAIL random: %0.6f V gives code %0d, expected %0d", v, c, expected);
            end
        end
        score(misses == 0);
        $display("%0s random inputs: %0d of %0d codes wrong", misses == 0 ? "PASS" : "FAIL",
                 misses, RANDOM_POINTS);

        // slow ramp across full scale
        $display("running ramp, %0d points %0.3f mV apart", RAMP_POINTS, RAMP_STEP * 1e3);
        for (k = 0; k < 64; k = k + 1)
            seen[k] = 1'b0;
        for (k = 1; k < 64; k = k + 1)
            found[k] = 1'b0;
        nonmonotonic = 0;
        previous_code = -1;
        previous_v = 0.0;
        residues = 0;
        residue_past = 0;
        residue_low = 0.0;
        residue_high = 0.0;
        lowest_code = 63;
        highest_code = 0;
        for (n = 0; n < RAMP_POINTS; n = n + 1) begin
            v = RAMP_START + n * RAMP_STEP;
            residue_taken = 1'b0;
            convert(v, c);
            seen[c] = 1'b1;

            // residue of inputs within full scale
            if (v > -32 * LSB && v <= 32 * LSB) begin
                residues = residues + 1;
                error = residue - (v - (c - 31.5) * LSB);
                if (!residue_taken || (residue < 0.0 ? -residue : residue) > LSB / 2.0 + TIE
                        || (error < 0.0 ? -error : error) > TIE) begin
                    residue_past = residue_past + 1;
                    if (residue_past <= 5)
                        $display("FAIL ramp: %0.6f V gives code %0d and residue %0.4f LSB (%0s), expected %0.4f LSB",
                                 v, c, residue / LSB, residue_taken ? "taken" : "none",
                                 (v - (c - 31.5) * LSB) / LSB);
                end
                if (residue_taken) begin
                    if (residue / LSB < residue_low)
                        residue_low = residue / LSB;
                    if (residue / LSB > residue_high)
                        residue_high = residue / LSB;
                end
                if (c < lowest_code)
                    lowest_code = c;
                if (c > highest_code)
                    highest_code = c;
            end

            if (previous_code >= 0) begin
                if (c < previous_code) begin
                    nonmonotonic = nonmonotonic + 1;
                    if (nonmonotonic <= 5)
                        $display("FAIL ramp: code falls from %0d to %0d at %0.6f V", previous_code, c, v);
                end else begin
                    for (k = previous_code + 1; k <= c; k = k + 1) begin
                        transition[k] = (previous_v + v) / 2.0;
                        found[k] = 1'b1;
                    end
                end
            end
            previous_code = c;
            previous_v = v;
        end
        misses = 0;
        for (k = 0; k < 64; k = k + 1)
            if (!seen[k]) begin
                misses = misses + 1;
                if (misses <= 5)
                    $display("FAIL ramp: code %0d never appears", k);
            end
        score(misses == 0);
        $display("%0s ramp: %0d of 64 codes appear", misses == 0 ? "PASS" : "FAIL", 64 - misses);
        score(nonmonotonic == 0);
        $display("%0s ramp: %0d falls in code", nonmonotonic == 0 ? "PASS" : "FAIL", nonmonotonic);
        worst_error = 0.0;
        worst_code = 0;
        misses = 0;
        n = 0;
        for (k = 1; k < 64; k = k + 1) begin
            if (!found[k]) begin
                misses = misses + 1;
            end else begin
                error = (transition[k] - (k - 32) * LSB) / LSB;
                if (error < 0.0)
                    error = -error;
                if (error > worst_error) begin
                    worst_error = error;
                    worst_code = k;
                end
                if (error > 0.1) begin
                    n = n + 1;
                    if (n <= 5)
                        $display("FAIL ramp: transition to code %0d at %0.6f V, %0.3f LSB from ideal",
                                 k, transition[k], error);
                end
            end
        end
        ok = misses == 0 && n == 0;
        score(ok);
        $display("%0s ramp: worst transition error %0.4f LSB at code %0d (limit 0.1 LSB), %0d past, %0d missing",
                 ok ? "PASS" : "FAIL", worst_error, worst_code, n, misses);
        ok = residue_past == 0 && residues > 0;
        score(ok);
        $display("%0s ramp residue: %0d inputs within full scale, codes %0d to %0d, residue %0.4f to %0.4f LSB (limit +-0.5 LSB, the input less the code centre), %0d past",
                 ok ? "PASS" : "FAIL", residues, lowest_code, highest_code, residue_low, residue_high, residue_past);

        // valid withheld in one decision
        for (withhold = 1; withhold <= 6; withhold = withhold + 1) begin
            $display("running valid withheld in decision %0d", withhold);
            misses = 0;
            before = moves_fall;
            for (n = 0; n < FALLBACK_POINTS; n = n + 1) begin
                v = ($random(seed) % 1000000) / 1000000.0 * 1.25;
                convert(v, c);
                expected = ideal_code(v);
                if (c != expected) begin
                    misses = misses + 1;
                    if (misses <= 3)
                        $display("FAIL fallback: %0.6f V gives code %0d, expected %0d", v, c, expected);
                end
            end
            ok = misses == 0 && moves_fall - before == (withhold <= 5 ? FALLBACK_POINTS : 0);
            score(ok);
            $display("%0s valid withheld in decision %0d: %0d of %0d codes wrong, %0d moves at the falling edge",
                     ok ? "PASS" : "FAIL", withhold, misses, FALLBACK_POINTS, moves_fall - before);
        end
        withhold = 0;

        // enable dropped during a conversion
        $display("running enable dropped during a conversion");
        vin = 0.6543;
        @(negedge track);
        repeat (3) @(negedge clk);
        enable = 1'b0;
        before = conversions;
        while (!code_valid)
            @(negedge clk);
        c = code;
        expected = ideal_code(0.6543);
        repeat (40) @(negedge clk);
        ok = c == expected && conversions == before + 1 && track === 1'b1;
        score(ok);
        $display("%0s enable dropped in phase 4: the conversion ends with code %0d (expected %0d), then %0d more",
                 ok ? "PASS" : "FAIL", c, expected, conversions - before - 1);

        // DAC timing
        ok = monitor_failures == 0 && moves_valid > 0;
        score(ok);
        $display("%0s DAC moves: %0d at the rising edge of valid, %0d at the falling edge of clk with valid withheld, %0d wrong",
                 ok ? "PASS" : "FAIL", moves_valid, moves_fall, monitor_failures);

        // terminating units
        ok = term_missed == 0 && term_wrong_side == 0 && term_positive > 0 && term_negative > 0;
        score(ok);
        $display("%0s terminating units: term_p in %0d conversions with the LSB high, term_n in %0d with it low, %0d on the wrong side, %0d without exactly one move",
                 ok ? "PASS" : "FAIL", term_positive, term_negative, term_wrong_side, term_missed);
        ok = term_failures == 0 && term_moves > 0 && term_moves_valid == term_moves
             && term_withheld == FALLBACK_POINTS;
        score(ok);
        $display("%0s terminating units: %0d moves, %0d at the rising edge of valid in phase 7, none in %0d of %0d conversions with valid withheld in decision 6, %0d wrong",
                 ok ? "PASS" : "FAIL", term_moves, term_moves_valid, term_withheld, FALLBACK_POINTS, term_failures);

        if (failures == 0) begin
            $display("RESULT PASS: %0d checks", checks);
            $finish;
        end else begin
            $display("RESULT FAIL: %0d of %0d checks failed", failures, checks);
            $fatal(1);
        end
    end

endmodule

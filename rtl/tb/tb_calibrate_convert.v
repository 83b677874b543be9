// Calibration then conversion testbench
`timescale 1ns / 1ps

module tb_calibrate_convert;

    localparam real LSB = 37.5e-3;
    localparam real STEP = 0.8e-3;
    localparam real OFFSET = 5.3e-3;
    localparam real NEAR = 3 * LSB + 2.0e-3;

    reg  clk;
    reg  rst;
    reg  enable;
    reg  start;
    real vin;

    wire        outp, outn, valid, track, term_p, term_n, code_valid, cal, done;
    wire [4:0]  dac_p, dac_n, dac_en, trim;
    wire [5:0]  decisions, code;
    wire [63:0] vtop;

    comparator_model #(.STEP(STEP), .SEED(5)) comparator (
        .clk(clk), .trim(trim), .cal(cal), .vdiff(vtop), .offset($realtobits(OFFSET)),
        .sigma($realtobits(0.0)), .hold_valid(1'b0), .outp(outp), .outn(outn), .valid(valid));

    dac_model #(.LSB(LSB)) dac (
        .track(track), .cal(cal), .dac_p(dac_p), .dac_n(dac_n), .dac_en(dac_en), .term_p(term_p),
        .term_n(term_n), .vin($realtobits(vin)), .vtop(vtop));

    sar_logic sar (
        .clk(clk), .rst(rst), .enable(enable), .outp(outp), .valid(valid), .track(track),
        .dac_p(dac_p), .dac_n(dac_n), .dac_en(dac_en), .term_p(term_p), .term_n(term_n),
        .decisions(decisions), .code(code), .code_valid(code_valid));

    trim_cal calibration (
        .clk(clk), .rst(rst), .start(start), .outp(outp), .cal(cal), .trim(trim), .done(done));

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

    // stop a run that hangs
    initial begin
        #200_000;
        $display("FAIL watchdog: the bench did not finish in 200 us of simulated time");
        $display("RESULT ABORT");
        $fatal(1);
    end

    integer c, before, seed, n, misses, expected;
    real    v, residual;
    reg     ok;

    initial begin
        clk = 1'b0;
        rst = 1'b1;
        enable = 1'b1;
        start = 1'b0;
        vin = 0.0;
        checks = 0;
        failures = 0;
        conversions = 0;
        seed = 21;

        repeat (3) @(negedge clk);
        rst = 1'b0;

        // before calibration
        $display("running conversions before calibration, offset %0.2f mV", OFFSET * 1e3);
        convert(NEAR, c);
        ok = c == ideal_code(NEAR) - 1;
        score(ok);
        $display("%0s before calibration %0.4f V gives code %0d (the offset costs one code, %0d expected)",
                 ok ? "PASS" : "FAIL", NEAR, c, ideal_code(NEAR) - 1);
        convert(1.3, c);
        score(c == 63);
        $display("%0s full-scale conversion before calibration: code %0d (expected 63)",
                 c == 63 ? "PASS" : "FAIL", c);

        // calibrate straight after the full-scale conversion
        $display("running calibration");
        enable = 1'b0;
        @(negedge clk);
        while (!code_valid)
            @(negedge clk);
        c = code;
        score(c == 63);
        $display("%0s last conversion with enable low: code %0d (expected 63)", c == 63 ? "PASS" : "FAIL", c);
        @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        before = conversions;
        while (!done)
            @(negedge clk);
        residual = ((trim - 15.5) * STEP - OFFSET) / STEP;
        ok = conversions == before && (residual < 0.0 ? -residual : residual) <= 0.5;
        score(ok);
        $display("%0s calibration: trim %0d, residual %0.3f step (limit 0.5), %0d codes during calibration",
                 ok ? "PASS" : "FAIL", trim, residual, conversions - before);

        // first conversion after calibration
        enable = 1'b1;
        convert(NEAR, c);
        ok = c == ideal_code(NEAR) && conversions == before + 1;
        score(ok);
        $display("%0s first conversion after calibration: %0.4f V gives code %0d (expected %0d)",
                 ok ? "PASS" : "FAIL", NEAR, c, ideal_code(NEAR));

        // more conversions with the held trim
        misses = 0;
        for (n = 0; n < 50; n = n + 1) begin
            v = ($random(seed) % 1000000) / 1000000.0 * 1.25;
            convert(v, c);
            expected = ideal_code(v + (trim - 15.5) * STEP - OFFSET);
            if (c != expected) begin
                misses = misses + 1;
                $display("FAIL after calibration: %0.6f V gives code %0d, expected %0d", v, c, expected);
            end
        end
        score(misses == 0);
        $display("%0s 50 random conversions after calibration: %0d wrong", misses == 0 ? "PASS" : "FAIL", misses);

        if (failures == 0) begin
            $display("RESULT PASS: %0d checks", checks);
            $finish;
        end else begin
            $display("RESULT FAIL: %0d of %0d checks failed", failures, checks);
            $fatal(1);
        end
    end

endmodule

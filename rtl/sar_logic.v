// SAR logic
`timescale 1ns / 1ps

module sar_logic (
    input  wire       clk,
    input  wire       rst,
    input  wire       enable,
    input  wire       outp,
    input  wire       valid,
    output reg        track,
    output wire [4:0] dac_p,
    output wire [4:0] dac_n,
    output wire [4:0] dac_en,
    output wire       term_p,
    output wire       term_n,
    output reg  [5:0] decisions,
    output reg  [5:0] code,
    output reg        code_valid
);

    reg  [7:0] phase;
    reg        run;
    reg  [4:0] moved;
    reg  [1:0] terminating;

    wire       capture = valid | ~clk;
    wire [5:0] select = {phase[2], phase[3], phase[4], phase[5], phase[6], phase[7]};

    // step the phase and load the code
    always @(posedge clk) begin
        if (rst) begin
            phase <= 8'b1000_0000;
            run <= 1'b0;
            code <= 6'd0;
            code_valid <= 1'b0;
        end else begin
            phase <= {phase[6:0], phase[7]};
            if (phase[7])
                run <= enable;
            code_valid <= run & phase[7];
            if (run & phase[7])
                code <= decisions;
        end
    end

    // track between the falling edges of phases 7 and 1
    always @(negedge clk)
        track <= rst | ~run | phase[7] | phase[0];

    // capture decisions and move the DAC
    // Phase and run must settle within about 1 ns of the rising edge of clk, before valid
    // rises, because valid clocks this block. After a valid, the falling edge of clk
    // captures the same decision again, so nothing moves.
    always @(posedge capture) begin
        if (~run | phase[0]) begin
            decisions <= 6'd0;
            moved <= 5'd0;
            terminating <= 2'b00;
        end else begin
            decisions <= (decisions & ~select) | (select & {6{outp}});
            moved <= moved | select[5:1];
            if (select[0])
                terminating <= {outp, ~outp};
        end
    end

    assign dac_en = moved & {5{~track}};
    assign dac_n = decisions[5:1];
    assign dac_p = ~decisions[5:1];

    // terminating units after the sixth decision
    // Without a valid in phase 7, the falling edge of clk captures the sixth decision just as
    // track rises, so that conversion leaves no residue.
    assign term_p = terminating[1] & ~track;
    assign term_n = terminating[0] & ~track;

endmodule

// Behavioural capacitor DAC
`timescale 1ns / 1ps

module dac_model #(
    parameter real LSB = 37.5e-3
) (
    input  wire        track,
    input  wire        cal,
    input  wire [4:0]  dac_p,
    input  wire [4:0]  dac_n,
    input  wire [4:0]  dac_en,
    input  wire        term_p,
    input  wire        term_n,
    input  wire [63:0] vin,
    output reg  [63:0] vtop
);

    // The positive side's top plate drives the comparator's vinp. One unit on one side moves
    // its top plate by half an LSB, and group g holds 2^g units. A terminating unit sits at vcm
    // after sampling and goes to vrefn while its term input is high.

    real    sampled;
    real    level;
    integer group;

    task update;
        begin
            level = sampled;
            for (group = 0; group < 5; group = group + 1)
                if (dac_en[group])
                    level = level + (1 << group) * LSB / 2.0
                            * ((dac_p[group] ? 1.0 : -1.0) - (dac_n[group] ? 1.0 : -1.0));
            level = level - LSB / 2.0 * ((term_p ? 1.0 : 0.0) - (term_n ? 1.0 : 0.0));
            if (track | cal)
                level = 0.0;
            vtop = $realtobits(level);
        end
    endtask

    initial begin
        sampled = 0.0;
        update;
    end

    // sample at the end of tracking
    always @(negedge track) begin
        sampled = $bitstoreal(vin);
        update;
    end

    always @(cal or track or dac_p or dac_n or dac_en or term_p or term_n)
        update;

endmodule

`timescale 1ps/1fs

// Enable latch that the synthesis test must refuse.
module latch_sample (
    input  logic enable,
    input  logic data,
    output logic q
);

    always @* begin
        if (enable) q = data;
    end

endmodule

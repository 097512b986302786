// =============================================================================
// ctrl_cosim.sv: controller wrapper for ngspice d_cosim runs
// =============================================================================

`timescale 1ns / 1ps

module ctrl_cosim #(
    parameter int STARTUP_CLOCKS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dec_hi,
    input  logic        dec_lo,
    output logic        run1,
    output logic        hold1,
    output logic        track1,
    output logic        run2,
    output logic        track2,
    output logic        valid
);

    logic [23:0] raw;
    logic [9:0]  code;
    integer      record;

    // G = 2 on both paths until the trim words are routed here
    logic [15:0] weight_a = 16'h8000;
    logic [15:0] weight_b = 16'h8000;

    telcyc_ctrl #(.STARTUP_CLOCKS(STARTUP_CLOCKS)) controller (.*);

    // Each valid conversion is written as its raw word and the time it came out
    initial begin
        record = $fopen("raw_record.txt", "w");
        if (record == 0)
            $fatal(1, "can't open raw_record.txt");
    end

    always @(posedge valid)
        $fdisplay(record, "%06h # %0t", raw, $time);

endmodule

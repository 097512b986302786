// =============================================================================
// telcyc_ctrl.sv: Telcyc conversion sequencer and decision capture
// =============================================================================

`timescale 1ns / 1ps

module telcyc_ctrl (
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
    output logic [23:0] raw,
    output logic        valid
);

    // Clock cycle c of the frame holds half periods h(2c) (high) and h(2c+1) (low).
    // Cycle 6 holds h12: start is read as it begins and d12 is captured as it ends.
    localparam logic [2:0] LAST_RUN    = 3'd5;
    localparam logic [2:0] FIRST_TRACK = 3'd6;

    logic [2:0]  cycle;
    logic [2:0]  cycle_next;
    logic [11:0] odd_bits;
    logic [11:0] even_bits;
    logic        wanted;
    logic        converting;

    assign cycle_next = cycle + 3'd1;

    // -------------------------------------------------------------------------
    // Rising edge: frame counter, phi2 enables, odd decisions
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= LAST_RUN;
            run2       <= 1'b0;
            track2     <= 1'b0;
            odd_bits   <= '0;
            wanted     <= 1'b0;
            converting <= 1'b0;
        end else begin
            cycle  <= cycle_next;
            run2   <= (cycle_next <= LAST_RUN);
            track2 <= (cycle_next >= FIRST_TRACK);

            // d1, d3 .. d11 end with h1, h3 .. h11
            if (cycle <= LAST_RUN)
                odd_bits[11 - 2 * cycle -: 2] <= {dec_hi, dec_lo};

            // start is read as tracking begins; the sample closes at the end of h15
            if (cycle_next == FIRST_TRACK)
                wanted <= start;
            if (cycle_next == 3'd0)
                converting <= wanted;
        end
    end

    // -------------------------------------------------------------------------
    // Falling edge: phi1 enables, even decisions, result
    // -------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold1     <= 1'b0;
            run1      <= 1'b0;
            track1    <= 1'b0;
            even_bits <= '0;
            raw       <= '0;
            valid     <= 1'b0;
        end else begin
            hold1  <= (cycle_next == 3'd0);
            run1   <= (cycle_next != 3'd0) && (cycle_next <= LAST_RUN);
            track1 <= (cycle_next >= FIRST_TRACK);

            // d2, d4 .. d12 end with h2, h4 .. h12
            if (cycle != 3'd0 && cycle <= FIRST_TRACK)
                even_bits[13 - 2 * cycle -: 2] <= {dec_hi, dec_lo};

            valid <= 1'b0;
            if (cycle == FIRST_TRACK) begin
                raw   <= interleave(odd_bits, {even_bits[11:2], dec_hi, dec_lo});
                valid <= converting;
            end
        end
    end

    // raw[23:22] is d1, raw[1:0] is d12; each pair is {hi, lo}
    function automatic logic [23:0] interleave(input logic [11:0] odd, input logic [11:0] even);
        for (int k = 0; k < 6; k++) begin
            interleave[23 - 4 * k -: 2] = odd[11 - 2 * k -: 2];
            interleave[21 - 4 * k -: 2] = even[11 - 2 * k -: 2];
        end
    endfunction

endmodule

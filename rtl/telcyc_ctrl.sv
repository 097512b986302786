// =============================================================================
// telcyc_ctrl.sv: Telcyc sequencer, decision capture and reconstruction
// =============================================================================

`timescale 1ns / 1ps

module telcyc_ctrl #(
    parameter int STARTUP_CLOCKS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dec_hi,
    input  logic        dec_lo,
    input  logic [15:0] weight_a,
    input  logic [15:0] weight_b,
    output logic        run1,
    output logic        hold1,
    output logic        track1,
    output logic        run2,
    output logic        track2,
    output logic [23:0] raw,
    output logic [9:0]  code,
    output logic        valid
);

    // Clock cycle c of the frame holds half periods h(2c) (high) and h(2c+1) (low).
    // Cycle 6 holds h12: start is read as it begins and d12 is captured as it ends.
    localparam logic [2:0] LAST_RUN    = 3'd5;
    localparam logic [2:0] FIRST_TRACK = 3'd6;

    // The stage weights and D carry 20 fractional bits, as telcyc/reconstruct.py does,
    // so that every code equals the Python reconstruction exactly.
    localparam int FRACTION = 20;
    localparam int SUM_BITS = FRACTION + 3;
    localparam int STAGES   = 12;

    localparam logic [FRACTION:0]          UNITY      = 1 << FRACTION;
    localparam logic signed [SUM_BITS-1:0] SUM_UNITY  = 1 <<< FRACTION;
    localparam logic [15:0]                WORD_RESET = 16'h8000;

    logic [2:0]  cycle;
    logic [2:0]  cycle_next;
    logic [11:0] odd_bits;
    logic [11:0] even_bits;
    logic        wanted;
    logic        converting;

    // -------------------------------------------------------------------------
    // Start-up hold
    // -------------------------------------------------------------------------

    // From reset the frame counter waits at cycle 5 for STARTUP_CLOCKS rising edges.
    // The enables follow cycle_next, which is then a tracking cycle, so both paths
    // track and the OTA stays in reset until the common mode has settled. The first
    // rising edge after the hold begins h12 of the first frame.
    localparam int WAIT_BITS = $clog2(STARTUP_CLOCKS + 1) + 1;

    logic [WAIT_BITS-1:0] waiting;
    logic                 held;

    assign held       = (waiting != '0);
    assign cycle_next = cycle + 3'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            waiting <= WAIT_BITS'(STARTUP_CLOCKS);
        else if (held)
            waiting <= waiting - 1'b1;
    end

    // -------------------------------------------------------------------------
    // Stage weights
    // -------------------------------------------------------------------------

    // stage_weight[k] is P(k-1) - Pk for k = 1 to 11 and P11 / 2 for k = 12
    logic [STAGES:1][FRACTION-1:0] stage_weight;
    logic [15:0]                   word_a;
    logic [15:0]                   word_b;
    logic [FRACTION:0]             product;
    logic [FRACTION:0]             partial;
    logic [FRACTION+1:0]           partial_sum;
    logic [FRACTION:0]             halved;
    logic [15:0]                   multiplier;
    logic [3:0]                    stage;
    logic [3:0]                    bit_index;
    logic                          busy;
    logic                          changed;

    // odd residues come from path B
    assign multiplier  = stage[0] ? word_b : word_a;
    assign partial_sum = partial + (multiplier[bit_index] ? product : '0);
    assign halved      = partial_sum[FRACTION+1:1];
    assign changed     = (weight_a != word_a) || (weight_b != word_b);

    // Pk = floor(P(k-1) * w / 2^16) takes one bit of w a clock, from the bottom. The
    // weights are ready 177 clocks after the rising edge that takes new words, and a
    // change in the meantime starts again. Reset loads the weights of two 0x8000
    // words, so that a tester that keeps those words gets valid codes from the first frame.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k <= STAGES; k++)
                stage_weight[k] <= FRACTION'(1) << (FRACTION - k);
            word_a    <= WORD_RESET;
            word_b    <= WORD_RESET;
            product   <= '0;
            partial   <= '0;
            stage     <= '0;
            bit_index <= '0;
            busy      <= 1'b0;
        end else if (changed) begin
            word_a    <= weight_a;
            word_b    <= weight_b;
            product   <= UNITY;
            partial   <= '0;
            stage     <= 4'd1;
            bit_index <= '0;
            busy      <= 1'b1;
        end else if (busy) begin
            if (stage == 4'(STAGES)) begin
                stage_weight[STAGES] <= product[FRACTION:1];
                busy                 <= 1'b0;
            end else if (bit_index == 4'd15) begin
                stage_weight[stage] <= FRACTION'(product - halved);
                product             <= halved;
                partial             <= '0;
                bit_index           <= '0;
                stage               <= stage + 4'd1;
            end else begin
                partial   <= halved;
                bit_index <= bit_index + 4'd1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Weighted sum
    // -------------------------------------------------------------------------

    // dk adds, subtracts or skips its weight; {1, 1} can't come from the macro and adds nothing
    function automatic logic signed [SUM_BITS-1:0] term(input logic [1:0] pair,
                                                         input logic [FRACTION-1:0] weight);
        case (pair)
            2'b10:   term = $signed({3'b000, weight});
            2'b01:   term = -$signed({3'b000, weight});
            default: term = '0;
        endcase
    endfunction

    function automatic logic [9:0] to_code(input logic signed [SUM_BITS-1:0] total);
        logic signed [SUM_BITS-1:0] shifted;
        shifted = total + SUM_UNITY;
        if (shifted < 0)
            to_code = '0;
        else if (shifted >= 2 * SUM_UNITY)
            to_code = '1;
        else
            to_code = shifted[FRACTION:FRACTION-9];
    endfunction

    // At the rising edge that ends h(2c+1): d(2c+1) from the pins, d(2c) from half a period earlier
    logic [FRACTION-1:0]        odd_weight;
    logic [FRACTION-1:0]        even_weight;
    logic [1:0]                 even_pair;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] sum_before;

    assign sum_before = (cycle == 3'd0) ? '0 : sum;

    // always @* because Icarus's always_comb doesn't take constant selects of stage_weight
    always @* begin
        odd_weight  = stage_weight[1];
        even_weight = '0;
        even_pair   = 2'b00;
        for (int c = 1; c <= LAST_RUN; c++) begin
            if (cycle == 3'(c)) begin
                odd_weight  = stage_weight[2 * c + 1];
                even_weight = stage_weight[2 * c];
                even_pair   = even_bits[13 - 2 * c -: 2];
            end
        end
    end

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
            sum        <= '0;
        end else begin
            if (!held)
                cycle <= cycle_next;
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

            // a word change or a recomputation seen from h0 to h12 spoils the frame
            if (busy || changed)
                converting <= 1'b0;

            // d1 to d11 weighted
            if (cycle <= LAST_RUN)
                sum <= sum_before + term({dec_hi, dec_lo}, odd_weight) + term(even_pair, even_weight);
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
            code      <= '0;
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
                code  <= to_code(sum + term({dec_hi, dec_lo}, stage_weight[STAGES]));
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

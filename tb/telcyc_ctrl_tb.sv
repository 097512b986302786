// =============================================================================
// telcyc_ctrl_tb.sv: self-checking sequencer testbench
// =============================================================================

`timescale 1ns / 1ps

module telcyc_ctrl_tb;

    localparam real HALF = 62.5;
    localparam int  FRAMES = 13;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        dec_hi = 1'b0;
    logic        dec_lo = 1'b0;
    logic        run1, hold1, track1, run2, track2, valid;
    logic [23:0] raw;

    int errors = 0;
    int half = -1;
    int frame = -1;
    int valids = 0;
    logic [23:0] sent [FRAMES];
    bit          marked [FRAMES];

    telcyc_ctrl dut (.*);

    always #(HALF) clk = ~clk;

    // -------------------------------------------------------------------------
    // Frame tracking
    // -------------------------------------------------------------------------

    // The first rising edge after reset opens h12 of the frame before the first sample
    always @(posedge clk or negedge clk) begin
        if (half >= 0)
            half <= (half + 1) % 16;
        else if (clk && rst_n)
            half <= 12;
    end

    // -------------------------------------------------------------------------
    // Expected enables of each half period
    // -------------------------------------------------------------------------

    task automatic check_enables(int h);
        logic [4:0] want;
        logic [4:0] got;
        // {run1, hold1, track1, run2, track2}
        want = (h == 0)            ? 5'b01000 :
               (h % 2 == 0 && h <= 10) ? 5'b10000 :
               (h % 2 == 1 && h <= 11) ? 5'b00010 :
               (h % 2 == 0)        ? 5'b00100 : 5'b00001;
        got = {run1, hold1, track1, run2, track2};
        // phi1 enables matter in even halves, phi2 enables in odd halves
        if (h % 2 == 0 ? got[4:2] !== want[4:2] : got[1:0] !== want[1:0]) begin
            $display("FAIL h%0d: enables %b, expected %b", h, got, want);
            errors++;
        end
    endtask

    // Checked in the middle of each half period
    always @(posedge clk or negedge clk) begin
        #(HALF / 2);
        if (half >= 0)
            check_enables(half);
    end

    // -------------------------------------------------------------------------
    // Decisions: a new pseudo-random pair each half period, frozen after the edge
    // -------------------------------------------------------------------------

    int seed = 7;
    int pair;
    always @(posedge clk or negedge clk) begin
        #3;
        if (half >= 0) begin
            seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
            pair = (seed >> 16) % 3;
            {dec_hi, dec_lo} = (pair == 0) ? 2'b10 : (pair == 1) ? 2'b01 : 2'b00;
            // dk is shown during h_k; the frame's sample closes at the end of h15
            if (half >= 1 && half <= 12 && frame >= 0 && frame < FRAMES)
                sent[frame][2 * (12 - half) +: 2] = {dec_hi, dec_lo};
        end
    end

    always @(posedge clk) begin
        if (half == 15)
            frame <= frame + 1;
    end

    // start is read as h12 begins and marks the sample at the end of h15
    always @(posedge clk) begin
        if (half == 11 && frame + 1 < FRAMES)
            marked[frame + 1] = start;
    end

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------

    always @(posedge valid) begin
        int done;
        // d12 ends with h12 of the same frame
        done = frame;
        valids++;
        if (done < 0 || !marked[done]) begin
            $display("FAIL valid for frame %0d, which start did not mark", done);
            errors++;
        end else if (raw !== sent[done]) begin
            $display("FAIL frame %0d: raw %06h, expected %06h", done, raw, sent[done]);
            errors++;
        end
    end

    initial begin
        // outputs leave X as soon as reset is applied
        rst_n = 1'b0;
        #1;
        if ({run1, hold1, track1, run2, track2, valid} !== 6'b0 || ^raw === 1'bx) begin
            $display("FAIL outputs unknown or active in reset");
            errors++;
        end

        // a long idle with start low, then marked and unmarked frames
        #(7 * HALF + 20) rst_n = 1'b1;
        wait (frame == 4);
        @(negedge clk) start = 1'b1;
        wait (frame == 6);
        @(negedge clk) start = 1'b0;
        wait (frame == 7);
        @(negedge clk) start = 1'b1;
        wait (frame == 8);
        @(negedge clk) start = 1'b0;

        // start raised after h12 has begun must not mark the next frame
        wait (frame == 9 && half == 12);
        #(HALF / 2) start = 1'b1;
        wait (half == 15);
        #(HALF / 2) start = 1'b0;

        // and start held only across the beginning of h12 must mark it
        wait (frame == 10 && half == 11);
        #(HALF / 2) start = 1'b1;
        wait (half == 12);
        #(HALF / 2) start = 1'b0;
        wait (frame == FRAMES - 1);

        if (valids != 4) begin
            $display("FAIL %0d valid pulses, expected 4", valids);
            errors++;
        end
        if (errors == 0)
            $display("PASS");
        else
            $display("FAILED with %0d errors", errors);
        $finish;
    end

endmodule

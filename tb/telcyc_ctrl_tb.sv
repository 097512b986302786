// =============================================================================
// telcyc_ctrl_tb.sv: self-checking sequencer testbench
// =============================================================================

`timescale 1ns / 1ps

module telcyc_ctrl_tb;

    localparam real HALF   = 62.5;
    localparam real SETUP  = 1.0;
    localparam real SETTLE = 0.5;
    localparam int  FRAMES = 16;
    localparam int  STARTUP = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        dec_hi = 1'b0;
    logic        dec_lo = 1'b0;
    logic        run1, hold1, track1, run2, track2, valid;
    logic [23:0] raw;
    logic [9:0]  code;
    logic [15:0] weight_a = 16'h8000;
    logic [15:0] weight_b = 16'h8000;

    int errors = 0;
    int opening = -1;
    int frame = -1;
    int valids = 0;
    int expected_valids = 0;
    logic [23:0] sent [FRAMES];
    bit          marked [FRAMES];

    telcyc_ctrl #(.STARTUP_CLOCKS(STARTUP)) dut (.*);

    always #(HALF) clk = ~clk;

    task automatic fail(string text);
        $display("FAIL %0t: %s", $time, text);
        errors++;
    endtask

    // -------------------------------------------------------------------------
    // Frame position
    // -------------------------------------------------------------------------

    // opening is the half period that the latest edge began, and -1 through the start-up
    // hold. The first rising edge after STARTUP held ones begins h12 of the frame before
    // the first sample.
    int held = 0;
    always @(posedge clk or negedge clk) begin
        if (!rst_n) begin
            opening = -1;
            held = 0;
        end else if (opening >= 0)
            opening = (opening + 1) % 16;
        else if (clk && held < STARTUP)
            held++;
        else if (clk)
            opening = 12;
        if (opening == 0)
            frame++;

        // start is read as h12 begins and marks the sample closed at the end of h15
        if (clk && opening == 12 && frame + 1 < FRAMES) begin
            marked[frame + 1] = start;
            expected_valids += start;
        end
    end

    // A frame cut by reset never gives a result
    always @(negedge rst_n) begin
        if (frame >= 0 && frame < FRAMES && marked[frame]) begin
            marked[frame] = 1'b0;
            expected_valids--;
        end
    end

    // -------------------------------------------------------------------------
    // Enables at the edge that opens their phase
    // -------------------------------------------------------------------------

    realtime changed [5];
    always @(run1)   changed[4] = $realtime;
    always @(hold1)  changed[3] = $realtime;
    always @(track1) changed[2] = $realtime;
    always @(run2)   changed[1] = $realtime;
    always @(track2) changed[0] = $realtime;

    function automatic string enable_name(int k);
        case (k)
            4:       return "run1";
            3:       return "hold1";
            2:       return "track1";
            1:       return "run2";
            default: return "track2";
        endcase
    endfunction

    function automatic logic [4:0] wanted_enables(int h);
        // {run1, hold1, track1, run2, track2}
        if (h == 0)                return 5'b01000;
        if (h % 2 == 0 && h <= 10) return 5'b10000;
        if (h % 2 == 1 && h <= 11) return 5'b00010;
        if (h % 2 == 0)            return 5'b00100;
        return 5'b00001;
    endfunction

    // Checked just after the edge, so that an enable launched on the opening edge itself is
    // seen to change there. phi1 enables open on the rising edge, phi2 on the falling one.
    always @(posedge clk or negedge clk) begin
        realtime moment;
        int h;
        logic [4:0] want;
        logic [4:0] got;
        moment = $realtime;
        #(SETTLE);
        h = opening;
        if (h >= 0 && rst_n) begin
            want = wanted_enables(h);
            got = {run1, hold1, track1, run2, track2};
            for (int k = 0; k < 5; k++) begin
                if ((k >= 2) == (h % 2 == 0)) begin
                    if (got[k] !== want[k])
                        fail($sformatf("h%0d: enables %b, expected %b", h, got, want));
                    else if (moment - changed[k] < SETUP)
                        fail($sformatf("h%0d: %s changed %.2f ns before the edge that opens its phase",
                                       h, enable_name(k), moment - changed[k]));
                end
            end
        end
    end

    // Through the hold no path may reach the OTA outputs, and once the first edges have
    // passed both paths track, which also keeps the OTA in reset
    always @(posedge clk or negedge clk) begin
        #(SETTLE);
        if (rst_n && opening < 0 && held > 0) begin
            if ({run1, hold1, run2} !== 3'b000)
                fail($sformatf("run1, hold1, run2 = %b in the start-up hold", {run1, hold1, run2}));
            if (held > 1 && {track1, track2} !== 2'b11)
                fail($sformatf("track1, track2 = %b in the start-up hold", {track1, track2}));
        end
    end

    // -------------------------------------------------------------------------
    // Unknown outputs at every edge after reset
    // -------------------------------------------------------------------------

    bit released = 1'b0;
    always @(posedge rst_n) released = 1'b1;

    // Icarus 13 misreads $isunknown of a concatenation, so a reduction XOR, which is x
    // for any unknown bit, stands in for it
    always @(posedge clk or negedge clk) begin
        #(SETTLE);
        if (released && (^{run1, hold1, track1, run2, track2, valid, raw, code}) === 1'bx)
            fail("an output is unknown");
    end

    // -------------------------------------------------------------------------
    // Decisions: a new pseudo-random pair each half period, frozen after the edge
    // -------------------------------------------------------------------------

    int seed = 7;
    int pair;
    always @(posedge clk or negedge clk) begin
        #3;
        seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
        pair = (seed >> 16) % 3;
        {dec_hi, dec_lo} = (pair == 0) ? 2'b10 : (pair == 1) ? 2'b01 : 2'b00;
        // dk is shown during h_k; the frame's sample closed at the end of h15
        if (opening >= 1 && opening <= 12 && frame >= 0 && frame < FRAMES)
            sent[frame][2 * (12 - opening) +: 2] = {dec_hi, dec_lo};
    end

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------

    // raw may change only at the falling edge that ends h12, whether or not valid rises
    always @(raw) begin
        if (rst_n && opening != 13)
            fail($sformatf("raw changed in h%0d", opening));
    end

    realtime raised;
    always @(posedge valid) begin
        raised = $realtime;
        valids++;
        // d12 ends with h12 of the same frame
        if (frame < 0 || frame >= FRAMES || !marked[frame])
            fail($sformatf("valid for frame %0d, which start did not mark", frame));
        else if (raw !== sent[frame])
            fail($sformatf("frame %0d: raw %06h, expected %06h", frame, raw, sent[frame]));
    end

    always @(negedge valid) begin
        if (rst_n && $realtime - raised != 2 * HALF)
            fail($sformatf("valid high for %.2f ns, expected one clock", $realtime - raised));
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // outputs leave X as soon as reset is applied
        rst_n = 1'b0;
        #1;
        if ({run1, hold1, track1, run2, track2, valid} !== 6'b0 || $isunknown(raw))
            fail("outputs unknown or active in reset");

        // a long idle with start low, then marked and unmarked frames
        #(7 * HALF + 19) rst_n = 1'b1;
        wait (frame == 4);
        @(negedge clk) start = 1'b1;
        wait (frame == 6);
        @(negedge clk) start = 1'b0;
        wait (frame == 7);
        @(negedge clk) start = 1'b1;
        wait (frame == 8);
        @(negedge clk) start = 1'b0;

        // start raised after h12 has begun must not mark the next frame
        wait (frame == 9 && opening == 12);
        #(HALF / 2) start = 1'b1;
        wait (opening == 15);
        #(HALF / 2) start = 1'b0;

        // and start held only across the beginning of h12 must mark it
        wait (frame == 10 && opening == 11);
        #(HALF / 2) start = 1'b1;
        wait (opening == 12);
        #(HALF / 2) start = 1'b0;

        // reset in the middle of a marked frame: no result for it, and a clean restart
        @(negedge clk) start = 1'b1;
        wait (frame == 11 && opening == 5);
        #(HALF / 2) rst_n = 1'b0;
        #1;
        if ({run1, hold1, track1, run2, track2, valid} !== 6'b0)
            fail("enables or valid active in reset");
        wait (clk == 1'b1);
        #(2 * HALF + 20) rst_n = 1'b1;
        wait (frame == 13);
        @(negedge clk) start = 1'b0;
        wait (frame == FRAMES - 1);

        if (valids != expected_valids)
            fail($sformatf("%0d valid pulses, expected %0d", valids, expected_valids));
        if (expected_valids < 5)
            fail($sformatf("only %0d marked frames completed", expected_valids));
        if (errors == 0)
            $display("PASS");
        else
            $display("FAILED with %0d errors", errors);
        $finish;
    end

endmodule

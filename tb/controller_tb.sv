// =============================================================================
// controller_tb.sv: controller and model, codes and reset checks
// =============================================================================

`timescale 1ns / 1ps

module controller_tb;

    localparam real HALF       = 62.5;
    localparam real SETTLE     = 0.5;
    localparam real INPUT_MOVE = 100.0;
    localparam real VCM        = 0.8;
    localparam real VREF       = 0.6;

    // The controller takes new words at the first rising edge after a change and has
    // the stage weights ready 178 rising edges later (11 stages of 16 bits, and the last
    // halving). A frame whose rising edges h0 to h12 meet that span gives no valid.
    localparam int RECOMPUTE = 178;

    // D carries 20 fractional bits, with Pk = floor(Pk-1 w / 2^16) from P0 = 2^20, the
    // stage weights Pk-1 - Pk and P11 / 2 truncated. The code must equal floor(512 (D + 1))
    // of that arithmetic exactly, and every stage weight must hold its value once the
    // controller has taken its words, because a weight one LSB off moves a code only
    // where D lies within one LSB of a code edge.
    localparam int FRACTION = 20;
    localparam int STAGES   = 12;

    localparam logic [15:0] RESET_WORD = 16'h8000;
    localparam int          STARTUP    = 16;

    // words whose stage weights 2 to 12 are all odd (the first is always even)
    localparam logic [15:0] ODD_A = 16'h7ffd;
    localparam logic [15:0] ODD_B = 16'h8053;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b1;
    logic        dec_hi, dec_lo;
    logic        run1, hold1, track1, run2, track2;
    logic [23:0] raw;
    logic [9:0]  code;
    logic        valid;
    logic [15:0] weight_a = RESET_WORD;
    logic [15:0] weight_b = RESET_WORD;

    real vinp = VCM;
    real vinn = VCM;
    real vrefp = 1.1;
    real vrefn = 0.5;

    telcyc_ctrl #(.STARTUP_CLOCKS(STARTUP)) controller (.*);

    telcyc_model macro (
        .vinp   (vinp),
        .vinn   (vinn),
        .vrefp  (vrefp),
        .vrefn  (vrefn),
        .clk    (clk),
        .run1   (run1),
        .hold1  (hold1),
        .track1 (track1),
        .run2   (run2),
        .track2 (track2),
        .dec_hi (dec_hi),
        .dec_lo (dec_lo)
    );

    always #(HALF) clk = ~clk;

    int failures = 0;
    int unknowns = 0;

    task automatic fail(string text);
        $display("FAIL %0t: %s", $time, text);
        failures++;
    endtask

    // -------------------------------------------------------------------------
    // Unknown outputs at every edge
    // -------------------------------------------------------------------------

    // Icarus 13 misreads $isunknown of a concatenation, so a reduction XOR, which is x
    // for any unknown bit, stands in for it
    always @(posedge clk or negedge clk) begin
        #(SETTLE);
        if ((^{run1, hold1, track1, run2, track2, valid, raw, code}) === 1'bx) begin
            $display("UNKNOWN %0t: enables %b%b%b%b%b valid %b raw %h code %h", $time,
                     run1, hold1, track1, run2, track2, valid, raw, code);
            unknowns++;
        end
    end

    // -------------------------------------------------------------------------
    // Frame position
    // -------------------------------------------------------------------------

    // opening is the half period that the latest edge began, and -1 in reset and through
    // the start-up hold. The first rising edge after STARTUP held ones begins h12 of the
    // frame before the first sample.
    int rising = 0;
    int opening = -1;
    int held = 0;

    always @(posedge clk or negedge clk) begin
        if (clk)
            rising++;
        if (!rst_n) begin
            opening = -1;
            held = 0;
        end else if (opening >= 0)
            opening = (opening + 1) % 16;
        else if (clk && held < STARTUP)
            held++;
        else if (clk)
            opening = 12;
    end

    // Reset clears raw, code and valid, and the hold must leave them there
    always @(posedge clk or negedge clk) begin
        #(SETTLE);
        if (rst_n && opening < 0 && held > 0 && ({valid, raw, code} !== '0))
            fail($sformatf("start-up hold: valid %b raw %h code %0d, expected all zero", valid, raw, code));
    end

    // -------------------------------------------------------------------------
    // Word changes and their recomputation
    // -------------------------------------------------------------------------

    int changes [$];

    // called between edges: the controller sees the change at the next rising edge
    task automatic note_change();
        changes.push_back(rising + 1);
    endtask

    task automatic set_words(logic [15:0] word_a, logic [15:0] word_b);
        weight_a = word_a;
        weight_b = word_b;
        note_change();
    endtask

    function automatic bit spoiled(int first_rise);
        foreach (changes[k])
            if (changes[k] <= first_rise + 6 && first_rise <= changes[k] + RECOMPUTE - 1)
                return 1'b1;
        return 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Expected code
    // -------------------------------------------------------------------------

    function automatic int decision(logic [23:0] word, int stage);
        case (word[25 - 2 * stage -: 2])
            2'b10:   return 1;
            2'b01:   return -1;
            default: return 0;
        endcase
    endfunction

    // Pk-1 - Pk for k = 1 to 11 and P11 / 2 for k = 12; odd k uses path B's word
    function automatic longint weight(int stage, logic [15:0] word_a, logic [15:0] word_b);
        longint product;
        longint next;
        product = longint'(1) << FRACTION;
        for (int k = 1; k < STAGES; k++) begin
            next = (product * ((k % 2) ? word_b : word_a)) >>> 16;
            if (k == stage)
                return product - next;
            product = next;
        end
        return product >>> 1;
    endfunction

    function automatic int clamp(longint level);
        if (level < 0)
            return 0;
        if (level > 1023)
            return 1023;
        return int'(level);
    endfunction

    function automatic int expected_code(logic [23:0] word, logic [15:0] word_a, logic [15:0] word_b);
        longint total;
        total = 0;
        for (int stage = 1; stage <= STAGES; stage++)
            total += decision(word, stage) * weight(stage, word_a, word_b);
        return clamp(((total + (longint'(1) << FRACTION)) <<< 9) >>> FRACTION);
    endfunction

    function automatic int ideal_code(real vin);
        return clamp(longint'($floor(512.0 * (vin / VREF + 1.0))));
    endfunction

    // -------------------------------------------------------------------------
    // Stage weights
    // -------------------------------------------------------------------------

    // checked when a recomputation ends or reset ends one, against the words held
    int weight_checks = 0;

    always @(negedge controller.busy or posedge rst_n) begin
        #(SETTLE);
        for (int stage = 1; stage <= STAGES; stage++)
            if (controller.stage_weight[stage] !== weight(stage, controller.word_a, controller.word_b))
                fail($sformatf("words %04h %04h: stage weight %0d is %0d, expected %0d", controller.word_a,
                               controller.word_b, stage, controller.stage_weight[stage],
                               weight(stage, controller.word_a, controller.word_b)));
        weight_checks++;
    end

    // -------------------------------------------------------------------------
    // Frames and results
    // -------------------------------------------------------------------------

    integer record;
    string  record_path;

    logic [15:0] word_a_matched;
    logic [15:0] word_b_matched;

    bit  marked_next = 1'b0;
    bit  in_frame = 1'b0;
    bit  marked;
    int  first_rise;
    real sample;
    real applied = 0.0;

    // the words that the controller saw at the rising edge that opens h12
    logic [15:0] used_a;
    logic [15:0] used_b;

    int checked = 0;
    int checked_ideal = 0;
    int spoiled_frames = 0;
    int worst_ideal = 0;

    event sampled;

    always @(negedge rst_n)
        in_frame = 1'b0;

    always @(posedge clk or negedge clk) begin
        #(SETTLE);
        if (opening == 12 && clk) begin
            marked_next = start;
            used_a = weight_a;
            used_b = weight_b;
        end

        // the model samples at the rising edge that opens h0
        if (opening == 0) begin
            in_frame = 1'b1;
            marked = marked_next;
            first_rise = rising;
            sample = applied;
            -> sampled;
        end

        if (opening >= 0)
            check_valid();
        if (opening == 13 && in_frame)
            check_result();
        if (opening == 15)
            in_frame = 1'b0;
    end

    // valid is high from the falling edge that ends h12 for one clock, for marked
    // frames that no word change or recomputation spoils
    function automatic bit wanted_valid();
        return in_frame && marked && !spoiled(first_rise) && (opening == 13 || opening == 14);
    endfunction

    task automatic check_valid();
        if (valid !== wanted_valid())
            fail($sformatf("h%0d: valid %b, expected %b (marked %b, spoiled %b)", opening, valid,
                           wanted_valid(), marked, spoiled(first_rise)));
    endtask

    task automatic check_result();
        int error;
        if (marked && spoiled(first_rise))
            spoiled_frames++;
        if (valid !== 1'b1)
            return;

        for (int stage = 1; stage <= 12; stage++)
            if (raw[25 - 2 * stage -: 2] === 2'b11)
                fail($sformatf("raw %06h: d%0d has both hi and lo", raw, stage));

        if (code !== expected_code(raw, used_a, used_b))
            fail($sformatf("raw %06h words %04h %04h: code %0d, expected %0d", raw, used_a, used_b, code,
                           expected_code(raw, used_a, used_b)));

        // With words that match the model's gains, the twelve decisions leave less than
        // a quarter of a code between D and the input, so the code may miss its ideal
        // value by one only.
        if (used_a == word_a_matched && used_b == word_b_matched) begin
            error = int'(code) - ideal_code(sample);
            if (error < 0)
                error = -error;
            if (error > worst_ideal)
                worst_ideal = error;
            if (error > 1)
                fail($sformatf("input %.6f V: code %0d, ideal %0d", sample, code, ideal_code(sample)));
            checked_ideal++;
        end

        $fdisplay(record, "%06h %04h %04h %0d", raw, used_a, used_b, code);
        checked++;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    typedef enum {RAMP, RANDOM} stimulus_t;

    stimulus_t kind = RANDOM;
    int        step = 0;
    int        steps = 1;
    integer    seed;

    localparam real RAMP_LOW  = -0.62;
    localparam real RAMP_HIGH = 0.62;

    function automatic real next_input();
        real unit;
        if (kind == RAMP)
            return RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * step / (steps - 1);
        unit = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return -0.65 + 1.3 * unit;
    endfunction

    task automatic apply(real vin);
        applied = vin;
        vinp = VCM + vin / 2.0;
        vinn = VCM - vin / 2.0;
    endtask

    // the next input goes in well after the sample and long before the next one
    always @(sampled) begin
        #(INPUT_MOVE);
        apply(next_input());
        step++;
    end

    task automatic convert(stimulus_t what, int count);
        kind = what;
        steps = count;
        step = 0;
        wait (step == count);
    endtask

    // mid-frame moments, away from every edge
    task automatic at_half(int half);
        wait (opening == half);
        #(HALF / 3);
    endtask

    task automatic pulse_reset(real length);
        rst_n = 1'b0;
        #(length);
        rst_n = 1'b1;

        // reset loads the 0x8000 weights, so other words are taken again
        if (weight_a != RESET_WORD || weight_b != RESET_WORD)
            note_change();
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("matched_a=%h", word_a_matched) || !$value$plusargs("matched_b=%h", word_b_matched))
            $fatal(1, "controller_tb: no +matched_a and +matched_b");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "controller_tb: no +seed=N");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "controller_tb: no +record=PATH");
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "controller_tb: can't open %s", record_path);

        // reset from time 0, released between edges
        rst_n = 1'b0;
        apply(0.0);
        #(3 * HALF + 17) rst_n = 1'b1;

        // the reset words, then the model's own words from the middle of a frame
        convert(RANDOM, 200);
        at_half(5);
        set_words(word_a_matched, word_b_matched);
        convert(RANDOM, 30);
        convert(RAMP, 2200);
        convert(RANDOM, 600);

        // unmarked frames
        at_half(7);
        start = 1'b0;
        convert(RANDOM, 3);
        at_half(7);
        start = 1'b1;
        convert(RANDOM, 20);

        // reset in the middle of a conversion
        at_half(5);
        pulse_reset(2 * HALF + 29);
        convert(RANDOM, 250);

        // swapped words, then other words again while the first are being taken
        at_half(9);
        set_words(word_b_matched, word_a_matched);
        repeat (50) @(posedge clk);
        #(HALF / 3);
        set_words(16'h7000, 16'h9000);
        convert(RANDOM, 700);

        // reset in the middle of a recomputation
        at_half(3);
        set_words(word_b_matched, word_a_matched);
        repeat (90) @(posedge clk);
        #(HALF / 3);
        pulse_reset(3 * HALF);
        convert(RANDOM, 300);
        convert(RAMP, 600);

        // odd stage weights, then the reset words from a rising-edge half period
        at_half(6);
        set_words(ODD_A, ODD_B);
        convert(RANDOM, 300);
        at_half(2);
        set_words(RESET_WORD, RESET_WORD);
        convert(RANDOM, 300);

        $fclose(record);
        $display("checked %0d codes, %0d against their inputs (largest error %0d), %0d marked frames spoiled",
                 checked, checked_ideal, worst_ideal, spoiled_frames);
        $display("checked %0d sets of stage weights", weight_checks);
        if (checked < 4000)
            fail($sformatf("only %0d codes checked", checked));
        if (checked_ideal < 2500)
            fail($sformatf("only %0d codes checked against their inputs", checked_ideal));
        if (weight_checks < 8)
            fail($sformatf("only %0d sets of stage weights checked", weight_checks));
        $display("failures %0d unknown_outputs %0d", failures, unknowns);
        $display("DONE");
        $finish;
    end

endmodule

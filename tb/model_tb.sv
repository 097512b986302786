// =============================================================================
// model_tb.sv: controller and real-number model conversion testbench
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

    localparam real HALF       = 62.5;
    localparam real VCM        = 0.8;
    localparam real PI         = 3.14159265358979323846;
    localparam real INPUT_MOVE = 100.0;
    localparam int  SPARE      = 4;
    localparam int  SETTLING   = 24;
    localparam int  STARTUP    = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b1;
    logic        dec_hi, dec_lo;
    logic        run1, hold1, track1, run2, track2;
    logic [23:0] raw;
    logic [9:0]  code;
    logic        valid;
    logic [15:0] weight_a = 16'h8000;
    logic [15:0] weight_b = 16'h8000;

    real vinp = VCM;
    real vinn = VCM;
    real vrefp = 1.1;
    real vrefn = 0.5;

    // -------------------------------------------------------------------------
    // Controller and model
    // -------------------------------------------------------------------------

    telcyc_ctrl #(.STARTUP_CLOCKS(STARTUP)) controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .weight_a (weight_a),
        .weight_b (weight_b),
        .dec_hi   (dec_hi),
        .dec_lo   (dec_lo),
        .run1     (run1),
        .hold1    (hold1),
        .track1   (track1),
        .run2     (run2),
        .track2   (track2),
        .code     (code),
        .raw      (raw),
        .valid    (valid)
    );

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

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    integer record;
    int     written = 0;

    string kind;
    string record_path;
    string list;
    real   inputs [$];
    real   ramp_start, ramp_stop, amplitude, cycles;
    int    conversions;
    int    clock_limit;

    task automatic read_list(string text);
        int  begin_at;
        real value;
        string item;
        begin_at = 0;
        for (int k = 0; k <= text.len(); k++) begin
            if (k == text.len() || text.substr(k, k) == ",") begin
                item = text.substr(begin_at, k - 1);
                if (k == begin_at || $sscanf(item, "%f", value) != 1)
                    $fatal(1, "model_tb: '%s' in +dc_inputs is not a number", item);
                inputs.push_back(value);
                begin_at = k + 1;
            end
        end
    endtask

    function automatic real stimulus(int index);
        if (kind == "dc")
            return inputs[index];
        if (kind == "ramp")
            return conversions > 1 ? ramp_start + (ramp_stop - ramp_start) * index / (conversions - 1)
                                   : ramp_start;
        return amplitude * $sin(2.0 * PI * cycles * index / conversions);
    endfunction

    task automatic apply(real vin);
        vinp = VCM + vin / 2.0;
        vinn = VCM - vin / 2.0;
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", kind))
            $fatal(1, "model_tb: no +stimulus=dc|ramp|sine");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "model_tb: no +record=PATH");
        if ($value$plusargs("weight_a=%h", weight_a) != $value$plusargs("weight_b=%h", weight_b))
            $fatal(1, "model_tb: give both +weight_a and +weight_b, or neither");

        if (kind == "dc") begin
            if (!$value$plusargs("dc_inputs=%s", list))
                $fatal(1, "model_tb: +stimulus=dc needs +dc_inputs=V1,V2,...");
            read_list(list);
            conversions = inputs.size();
        end else if (kind == "ramp") begin
            if (!$value$plusargs("ramp_start=%f", ramp_start) || !$value$plusargs("ramp_stop=%f", ramp_stop)
                || !$value$plusargs("conversions=%d", conversions))
                $fatal(1, "model_tb: +stimulus=ramp needs +ramp_start, +ramp_stop and +conversions");
        end else if (kind == "sine") begin
            if (!$value$plusargs("sine_amplitude=%f", amplitude) || !$value$plusargs("sine_cycles=%f", cycles)
                || !$value$plusargs("conversions=%d", conversions))
                $fatal(1, "model_tb: +stimulus=sine needs +sine_amplitude, +sine_cycles and +conversions");
        end else begin
            $fatal(1, "model_tb: unknown stimulus '%s'", kind);
        end
        if (conversions < 1)
            $fatal(1, "model_tb: no conversions asked for");
        clock_limit = 8 * (conversions + SETTLING + SPARE) + STARTUP;
        apply(stimulus(0));

        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "model_tb: can't open %s", record_path);
        $fdisplay(record, "# weight_a %04h weight_b %04h", weight_a, weight_b);
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Reset is released before the first rising edge. The controller then holds both
    // paths tracking for its start-up count of clocks, and the first rising edge after
    // the hold opens h12 of the first frame with start already high, so every frame
    // from the first one is marked.
    initial begin
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
    end

    // eight clocks a frame, the start-up hold, and a few frames to spare
    int clocks = 0;
    always @(posedge clk) begin
        clocks++;
        if (clocks > clock_limit)
            $fatal(1, "model_tb: %0d conversions after %0d clocks, %0d asked for", written, clocks, conversions);
    end

    int  frames = 0;
    int  samples = 0;
    real sampled;

    // The controller recomputes its stage weights for 177 clocks after reset, and the
    // frames meanwhile are not valid. The first SETTLING frames are left out of the
    // record, and the stimulus starts after them.
    // The model samples at the rising edge that opens h0; the next input is applied
    // well after it, long before the next sample.
    always @(posedge clk) begin
        if (rst_n && hold1 === 1'b1) begin
            frames++;
            if (frames > SETTLING) begin
                sampled = vinp - vinn;
                samples++;
                if (samples > conversions + SPARE)
                    $fatal(1, "model_tb: %0d samples for %0d conversions", samples, conversions);
                if (samples < conversions) begin
                    #(INPUT_MOVE);
                    apply(stimulus(samples));
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    // valid stays high from the falling edge that ends h12 to the next one
    always @(posedge clk) begin
        if (valid === 1'b1 && frames > SETTLING) begin
            if ($isunknown(raw))
                $fatal(1, "model_tb: raw is unknown at %0t", $time);
            if ($isunknown(code))
                $fatal(1, "model_tb: code is unknown at %0t", $time);
            $fdisplay(record, "%06h # %.9f %0d", raw, sampled, code);
            written++;
            if (written == conversions) begin
                $fclose(record);
                $finish;
            end
        end
    end

endmodule

// =============================================================================
// telcyc_model.sv: real-number model of the Telcyc macro
// =============================================================================

`timescale 1ns / 1ps

module telcyc_model (
    input  real  vinp,
    input  real  vinn,
    input  real  vrefp,
    input  real  vrefn,
    input  logic clk,
    input  logic run1,
    input  logic hold1,
    input  logic track1,
    input  logic run2,
    input  logic track2,
    output logic dec_hi,
    output logic dec_lo
);

    typedef enum {IDLE, TRACK, HOLD_A, AMPLIFY_A, AMPLIFY_B} phase_t;

    localparam real FEMTO = 1.0e-15;
    localparam real MICRO = 1.0e-6;
    localparam real MILLI = 1.0e-3;
    localparam real PI    = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    localparam int SCALARS = 30;
    localparam int MIN_TABLE = 2;

    string names [SCALARS];
    real   values [SCALARS];
    bit    seen [SCALARS];
    real   table_vout [$];
    real   table_gain [$];

    // capacitors of path A (index 0) and path B (index 1) and the OTA's input, farad;
    // cross_s and cross_f couple the other path's Cs and Cf plates onto the top plates
    real cs [2];
    real cf [2];
    real cp [2];
    real cross_s [2];
    real cross_f [2];
    real cin;

    // OTA
    real offset, swing_pos, swing_neg;
    real tau_amplify_a, tau_amplify_b, tau_hold, window;

    // references and comparators at the reference of the block runs
    real reference;
    real level_a [3];
    real level_b [3];
    real threshold_hi, threshold_lo;

    // noise, differential rms
    real noise_sample, noise_ota;
    real decision_delay;

    integer seed;

    function automatic int name_index(string name);
        for (int k = 0; k < SCALARS; k++)
            if (names[k] == name)
                return k;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[name_index(name)];
    endfunction

    task automatic read_parameters(string path);
        integer file;
        integer count;
        integer number;
        integer index;
        string  line;
        string  name;
        string  extra;
        real    value;

        names = '{"reference_v",
                  "cs_a_ff", "cf_a_ff", "cp_a_ff", "cs_b_ff", "cf_b_ff", "cp_b_ff",
                  "cross_a_s_ff", "cross_a_f_ff", "cross_b_s_ff", "cross_b_f_ff",
                  "ota_input_ff", "ota_offset_uv", "ota_swing_pos_v", "ota_swing_neg_v",
                  "tau_amplify_a_ns", "tau_amplify_b_ns", "tau_hold_ns", "amplify_window_ns",
                  "ref_a_plus_v", "ref_a_zero_v", "ref_a_minus_v",
                  "ref_b_plus_v", "ref_b_zero_v", "ref_b_minus_v",
                  "cmp_hi_mv", "cmp_lo_mv",
                  "noise_sample_uv", "noise_ota_uv", "decision_delay_ns"};
        for (int k = 0; k < SCALARS; k++)
            seen[k] = 1'b0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "telcyc_model: can't open parameter file '%s'", path);

        number = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0)
                break;
            number++;

            // blank lines and comments
            name = "";
            count = $sscanf(line, "%s", name);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;

            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2)
                $fatal(1, "telcyc_model: %s line %0d is not 'name value': %s", path, number, line);

            if (name == "ota_vout_v") begin
                table_vout.push_back(value);
            end else if (name == "ota_gain_db") begin
                table_gain.push_back(value);
            end else begin
                index = name_index(name);
                if (index < 0)
                    $fatal(1, "telcyc_model: %s line %0d: unknown parameter '%s'", path, number, name);
                if (seen[index])
                    $fatal(1, "telcyc_model: %s line %0d: '%s' given twice", path, number, name);
                seen[index] = 1'b1;
                values[index] = value;
            end
        end
        $fclose(file);

        for (int k = 0; k < SCALARS; k++)
            if (!seen[k])
                $fatal(1, "telcyc_model: %s has no '%s'", path, names[k]);
        if (table_vout.size() < MIN_TABLE || table_vout.size() != table_gain.size())
            $fatal(1, "telcyc_model: %s needs at least %0d ota_vout_v and as many ota_gain_db lines, has %0d and %0d",
                   path, MIN_TABLE, table_vout.size(), table_gain.size());
    endtask

    // -------------------------------------------------------------------------
    // OTA input against output
    // -------------------------------------------------------------------------

    // Gain is interpolated linearly in V/V between table points and held beyond the ends.
    // integral[i] is the integral of 1/A from the first point to point i, so the input
    // needed for an output is exact for that interpolation.
    localparam int MAX_POINTS = 64;  // find_segment is written out for 64

    int  points;
    real knot [MAX_POINTS];
    real gain [MAX_POINTS];
    real slope [MAX_POINTS];
    real integral [MAX_POINTS];
    real integral_zero;
    real knot_first, knot_last;

    // segment of the last output, where the second pass of a transfer mostly falls too
    real segment_low, segment_high, segment_gain, segment_slope, segment_base;

    function automatic real segment_integral(real a0, real rate, real dx);
        if (rate == 0.0)
            return dx / a0;
        return $ln((a0 + rate * dx) / a0) / rate;
    endfunction

    // Six halvings cover MAX_POINTS, and the table is padded with its last point, so the
    // search needs no bounds. It finds knot[low] < vout <= knot[low + 1].
    function automatic void find_segment(real vout);
        int low;
        low = 0;
        if (vout > knot[low + 32]) low += 32;
        if (vout > knot[low + 16]) low += 16;
        if (vout > knot[low + 8])  low += 8;
        if (vout > knot[low + 4])  low += 4;
        if (vout > knot[low + 2])  low += 2;
        if (vout > knot[low + 1])  low += 1;
        segment_low      = knot[low];
        segment_high     = knot[low + 1];
        segment_gain     = gain[low];
        segment_slope    = slope[low];
        segment_base     = integral[low];
    endfunction

    // The segment found last is tried first, open at its top, so that a hit lies strictly
    // inside the table and needs no test of the ends.
    function automatic real input_integral(real vout);
        if (!(vout > segment_low && vout < segment_high)) begin
            if (vout <= knot_first)
                return (vout - knot_first) / gain[0];
            if (vout >= knot_last)
                return integral[points - 1] + (vout - knot_last) / gain[points - 1];
            find_segment(vout);
        end
        if (segment_slope == 0.0)
            return segment_base + (vout - segment_low) / segment_gain;
        return segment_base + $ln((segment_gain + segment_slope * (vout - segment_low)) / segment_gain) / segment_slope;
    endfunction

    task automatic prepare_table();
        points = table_vout.size();
        if (points > MAX_POINTS)
            $fatal(1, "telcyc_model: the gain curve has more than %0d points", MAX_POINTS);
        for (int i = 0; i < points; i++) begin
            knot[i] = table_vout[i];
            gain[i] = 10.0 ** (table_gain[i] / 20.0);
        end
        integral[0] = 0.0;
        for (int i = 0; i + 1 < points; i++) begin
            if (knot[i + 1] <= knot[i])
                $fatal(1, "telcyc_model: ota_vout_v must rise from line to line");
            slope[i] = (gain[i + 1] - gain[i]) / (knot[i + 1] - knot[i]);
            integral[i + 1] = integral[i] + segment_integral(gain[i], slope[i], knot[i + 1] - knot[i]);
        end
        slope[points - 1] = 0.0;
        for (int i = points; i < MAX_POINTS; i++)
            knot[i] = knot[points - 1];
        knot_first = knot[0];
        knot_last = knot[points - 1];
        integral_zero = input_integral(0.0);
    endtask

    // summing-node differential (sump - sumn) that holds the output at vout
    function automatic real summing_node(real vout);
        return offset - (input_integral(vout) - integral_zero);
    endfunction

    // -------------------------------------------------------------------------
    // Charge transfer
    // -------------------------------------------------------------------------

    // Both capacitors sampled vx with the top plates at vrefn, while the other path's Cs
    // and Cf plates stood at other_s and other_f. In amplify, Cs goes to the reference
    // level, Cf closes the loop and the other path samples the output, so its plates move
    // to vout. Cp is the path's own summing-node parasitic and Cin the OTA's input:
    //   Ct vs = Cs (vdac - vx) + Cf (vout - vx) + Xs (vout - other_s) + Xf (vout - other_f)
    // with Ct the whole top-plate capacitance and vs = summing_node(vout). The fixed point
    // contracts by about Ct / (Cf A), so two passes are plenty.

    // bottom plates now, and the other path's as each path's top plates opened
    real plate_s [2];
    real plate_f [2];
    real other_s [2];
    real other_f [2];

    // top-plate capacitance, without and with the OTA's input
    function automatic real plates(int path);
        return cs[path] + cf[path] + cp[path] + cross_s[path] + cross_f[path];
    endfunction

    function automatic real total(int path);
        return plates(path) + cin;
    endfunction

    function automatic real feedback(int path);
        return cf[path] + cross_s[path] + cross_f[path];
    endfunction

    // sums of the above, settling over the window and output noise, fixed once read
    real sampled_cap [2];
    real top_cap [2];
    real loop_cap [2];
    real decay_amplify [2];
    real sigma_amplify [2];
    real decay_hold, sigma_hold;

    // reference levels and comparator thresholds at the vref they were last scaled to
    real scaled_vref;
    real level [2][3];
    real threshold_hi_at, threshold_lo_at;

    task automatic rescale(real vref);
        for (int k = 0; k < 3; k++) begin
            level[0][k] = level_a[k] * vref / reference;
            level[1][k] = level_b[k] * vref / reference;
        end
        threshold_hi_at = threshold_hi * vref / reference;
        threshold_lo_at = threshold_lo * vref / reference;
        scaled_vref = vref;
    endtask

    real sample [2];
    real vout = 0.0;
    int  decision = 0;

    // The output moves from where it stood toward its settled value over the window and
    // takes the OTA's noise. The OTA's swing clips both values.
    task automatic settle(real settled, real decay, real sigma);
        if (settled > swing_pos)
            settled = swing_pos;
        else if (settled < swing_neg)
            settled = swing_neg;
        vout = settled + (vout - settled) * decay + gaussian(sigma);
        if (vout > swing_pos)
            vout = swing_pos;
        else if (vout < swing_neg)
            vout = swing_neg;
    endtask

    // hold: Cs and Cf both in feedback, and the other path's plates float where they were
    task automatic hold();
        real settled;
        settled = sample[0];
        settled = (sampled_cap[0] * sample[0] + top_cap[0] * summing_node(settled)) / sampled_cap[0];
        settled = (sampled_cap[0] * sample[0] + top_cap[0] * summing_node(settled)) / sampled_cap[0];
        settle(settled, decay_hold, sigma_hold);
        plate_s[0] = vout;
        plate_f[0] = vout;
    endtask

    // Each path is written out with its index as a constant, because Icarus reads an
    // array word at a constant index several times faster than at a variable one.
    for (genvar p = 0; p < 2; p++) begin : side
        localparam int OTHER = 1 - p;

        // the path takes a value, and its top plates open on the other path's plates as they stand
        task automatic take(real value);
            sample[p] = value + gaussian(noise_sample);
            other_s[p] = plate_s[OTHER];
            other_f[p] = plate_f[OTHER];
        endtask

        task automatic amplify();
            real vdac;
            real charge;
            real settled;
            vdac = level[p][1 - decision];
            charge = sampled_cap[p] * sample[p] - cs[p] * vdac + cross_s[p] * other_s[p] + cross_f[p] * other_f[p];
            settled = charge / loop_cap[p];
            settled = (charge + top_cap[p] * summing_node(settled)) / loop_cap[p];
            settled = (charge + top_cap[p] * summing_node(settled)) / loop_cap[p];
            settle(settled, decay_amplify[p], sigma_amplify[p]);
            plate_s[p] = vdac;
            plate_f[p] = vout;
            plate_s[OTHER] = vout;
            plate_f[OTHER] = vout;
        endtask
    end

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------

    // ngspice devices are silent in transient, so the noise is an estimate from .noise:
    // the sampled kT/C of a path and the OTA's input-referred noise over the loop's
    // bandwidth, drawn here as Gaussian values (Box-Muller) from the seeded generator.
    // The OTA noise sits in series with its input, so Cin is left out of its gain.
    function automatic real gaussian(real sigma);
        real radius;
        if (sigma == 0.0)
            return 0.0;
        radius = $sqrt(-2.0 * $ln(($unsigned($random(seed)) + 0.5) / 4294967296.0));
        return sigma * radius * $cos(2.0 * PI * (($unsigned($random(seed)) + 0.5) / 4294967296.0));
    endfunction

    // -------------------------------------------------------------------------
    // Set-up at time 0
    // -------------------------------------------------------------------------

    string path;

    initial begin
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "telcyc_model: no +model_params=PATH");
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "telcyc_model: no +model_seed=N");
        read_parameters(path);

        reference     = value_of("reference_v");
        cs            = '{value_of("cs_a_ff") * FEMTO, value_of("cs_b_ff") * FEMTO};
        cf            = '{value_of("cf_a_ff") * FEMTO, value_of("cf_b_ff") * FEMTO};
        cp            = '{value_of("cp_a_ff") * FEMTO, value_of("cp_b_ff") * FEMTO};
        cross_s       = '{value_of("cross_a_s_ff") * FEMTO, value_of("cross_b_s_ff") * FEMTO};
        cross_f       = '{value_of("cross_a_f_ff") * FEMTO, value_of("cross_b_f_ff") * FEMTO};
        cin           = value_of("ota_input_ff") * FEMTO;
        offset        = value_of("ota_offset_uv") * MICRO;
        swing_pos     = value_of("ota_swing_pos_v");
        swing_neg     = value_of("ota_swing_neg_v");
        tau_amplify_a = value_of("tau_amplify_a_ns");
        tau_amplify_b = value_of("tau_amplify_b_ns");
        tau_hold      = value_of("tau_hold_ns");
        window        = value_of("amplify_window_ns");
        level_a       = '{value_of("ref_a_plus_v"), value_of("ref_a_zero_v"), value_of("ref_a_minus_v")};
        level_b       = '{value_of("ref_b_plus_v"), value_of("ref_b_zero_v"), value_of("ref_b_minus_v")};
        threshold_hi  = value_of("cmp_hi_mv") * MILLI;
        threshold_lo  = value_of("cmp_lo_mv") * MILLI;
        noise_sample  = value_of("noise_sample_uv") * MICRO;
        noise_ota     = value_of("noise_ota_uv") * MICRO;
        decision_delay = value_of("decision_delay_ns");

        if (reference <= 0.0 || cf[0] <= 0.0 || cf[1] <= 0.0 || cs[0] < 0.0 || cs[1] < 0.0
            || cp[0] < 0.0 || cp[1] < 0.0 || cin < 0.0)
            $fatal(1, "telcyc_model: reference and capacitors must be positive");
        for (int path = 0; path < 2; path++)
            if (feedback(path) <= 0.0 || total(path) <= 0.0)
                $fatal(1, "telcyc_model: the cross-path coupling outweighs Cf");
        if (tau_amplify_a <= 0.0 || tau_amplify_b <= 0.0 || tau_hold <= 0.0 || window <= 0.0)
            $fatal(1, "telcyc_model: time constants and window must be positive");
        if (swing_pos <= 0.0 || swing_neg >= 0.0 || threshold_hi <= threshold_lo)
            $fatal(1, "telcyc_model: swing or thresholds out of order");
        if (noise_sample < 0.0 || noise_ota < 0.0 || decision_delay < 0.0)
            $fatal(1, "telcyc_model: noise and delay can't be negative");
        for (int i = 0; i < table_gain.size(); i++)
            if (table_gain[i] <= 0.0)
                $fatal(1, "telcyc_model: OTA gain must stay above 0 dB");
        prepare_table();

        // values that stay fixed over the run
        for (int path = 0; path < 2; path++) begin
            sampled_cap[path]   = cs[path] + cf[path];
            top_cap[path]       = total(path);
            loop_cap[path]      = feedback(path);
            sigma_amplify[path] = noise_ota * plates(path) / feedback(path);
        end
        decay_amplify = '{$exp(-window / tau_amplify_a), $exp(-window / tau_amplify_b)};
        decay_hold    = $exp(-window / tau_hold);
        sigma_hold    = noise_ota * plates(0) / (cs[0] + cf[0]);
        rescale(0.0);
    end

    // -------------------------------------------------------------------------
    // Frame
    // -------------------------------------------------------------------------

    phase_t phase = IDLE;

    initial begin
        dec_hi = 1'b0;
        dec_lo = 1'b0;
        for (int path = 0; path < 2; path++) begin
            sample[path] = 0.0;
            plate_s[path] = 0.0;
            plate_f[path] = 0.0;
            other_s[path] = 0.0;
            other_f[path] = 0.0;
        end
    end

    // The phase that the edge ends is closed first: the sampling path takes the OTA output
    // (both paths take the input at the end of tracking) and the comparators decide on it.
    // Then the next phase runs with that decision frozen, and the pins show it one
    // clock-to-decision delay after the edge.
    task automatic advance(phase_t next);
        real vin;
        real vref;
        vref = vrefp - vrefn;
        if (vref != scaled_vref)
            rescale(vref);

        case (phase)
            TRACK: begin
                vin = vinp - vinn;
                plate_s = '{vin, vin};
                plate_f = '{vin, vin};
                side[0].take(vin);
                side[1].take(vin);
            end
            AMPLIFY_A: side[1].take(vout);
            AMPLIFY_B: side[0].take(vout);
            default: ;
        endcase
        if (vout > threshold_hi_at)
            decision = 1;
        else if (vout < threshold_lo_at)
            decision = -1;
        else
            decision = 0;

        case (next)
            TRACK:     vout = 0.0;
            HOLD_A:    hold();
            AMPLIFY_A: side[0].amplify();
            AMPLIFY_B: side[1].amplify();
            default: ;
        endcase
        phase = next;

        dec_hi <= #(decision_delay) (decision == 1);
        dec_lo <= #(decision_delay) (decision == -1);
    endtask

    // An enable that is not high counts as low.
    always @(posedge clk)
        case ({run1 === 1'b1, hold1 === 1'b1, track1 === 1'b1})
            3'b100:  advance(AMPLIFY_A);
            3'b010:  advance(HOLD_A);
            3'b001:  advance(TRACK);
            3'b000:  advance(IDLE);
            default: $fatal(1, "telcyc_model: phi1 enables %b%b%b at %0t", run1, hold1, track1, $time);
        endcase

    always @(negedge clk)
        case ({run2 === 1'b1, track2 === 1'b1})
            2'b10:   advance(AMPLIFY_B);
            2'b01:   advance(TRACK);
            2'b00:   advance(IDLE);
            default: $fatal(1, "telcyc_model: phi2 enables %b%b at %0t", run2, track2, $time);
        endcase

endmodule

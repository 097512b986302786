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
    localparam int MAX_POINTS = 64;

    int  points;
    real knot [MAX_POINTS];
    real gain [MAX_POINTS];
    real slope [MAX_POINTS];
    real integral [MAX_POINTS];
    real integral_zero;

    function automatic real segment_integral(real a0, real rate, real dx);
        if (rate == 0.0)
            return dx / a0;
        return $ln((a0 + rate * dx) / a0) / rate;
    endfunction

    function automatic real input_integral(real vout);
        int low;
        int high;
        int middle;
        if (vout <= knot[0])
            return (vout - knot[0]) / gain[0];
        if (vout >= knot[points - 1])
            return integral[points - 1] + (vout - knot[points - 1]) / gain[points - 1];
        low = 0;
        high = points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (vout > knot[middle])
                low = middle;
            else
                high = middle;
        end
        return integral[low] + segment_integral(gain[low], slope[low], vout - knot[low]);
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
        integral_zero = input_integral(0.0);
    endtask

    // summing-node differential (sump - sumn) that holds the output at vout
    function automatic real summing_node(real vout);
        return offset - (input_integral(vout) - integral_zero);
    endfunction

    function automatic real clip(real vout);
        if (vout > swing_pos)
            return swing_pos;
        if (vout < swing_neg)
            return swing_neg;
        return vout;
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

    function automatic real amplify(int path, real vx, real vdac);
        real charge;
        real vout;
        charge = (cs[path] + cf[path]) * vx - cs[path] * vdac
                 + cross_s[path] * other_s[path] + cross_f[path] * other_f[path];
        vout = charge / feedback(path);
        repeat (2)
            vout = (charge + total(path) * summing_node(vout)) / feedback(path);
        return vout;
    endfunction

    // hold: Cs and Cf both in feedback, and the other path's plates float where they were
    function automatic real hold(int path, real vx);
        real vout;
        vout = vx;
        repeat (2)
            vout = ((cs[path] + cf[path]) * vx + total(path) * summing_node(vout)) / (cs[path] + cf[path]);
        return vout;
    endfunction

    // the top plates open: the other path's plates as they stand then
    task automatic open_top(int path);
        other_s[path] = plate_s[1 - path];
        other_f[path] = plate_f[1 - path];
    endtask

    function automatic real settle(real start, real settled, real tau);
        return settled + (start - settled) * $exp(-window / tau);
    endfunction

    function automatic real reference_level(int path, int decision, real vref);
        real level;
        if (path == 1)
            level = level_b[1 - decision];
        else
            level = level_a[1 - decision];
        return level * vref / reference;
    endfunction

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------

    // ngspice devices are silent in transient, so the noise is an estimate from .noise:
    // the sampled kT/C of a path and the OTA's input-referred noise over the loop's
    // bandwidth, drawn here as Gaussian values (Box-Muller) from the seeded generator.
    // The OTA noise sits in series with its input, so Cin is left out of its gain.
    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        return ($unsigned(draw) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(real sigma);
        real radius;
        if (sigma == 0.0)
            return 0.0;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return sigma * radius * $cos(2.0 * PI * uniform());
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
    end

    // -------------------------------------------------------------------------
    // Frame
    // -------------------------------------------------------------------------

    phase_t phase = IDLE;
    real    sample [2];
    real    vout = 0.0;
    int     decision = 0;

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

    function automatic phase_t phi1_phase();
        case ({run1 === 1'b1, hold1 === 1'b1, track1 === 1'b1})
            3'b100:  return AMPLIFY_A;
            3'b010:  return HOLD_A;
            3'b001:  return TRACK;
            3'b000:  return IDLE;
            default: $fatal(1, "telcyc_model: phi1 enables %b%b%b at %0t", run1, hold1, track1, $time);
        endcase
        return IDLE;
    endfunction

    function automatic phase_t phi2_phase();
        case ({run2 === 1'b1, track2 === 1'b1})
            2'b10:   return AMPLIFY_B;
            2'b01:   return TRACK;
            2'b00:   return IDLE;
            default: $fatal(1, "telcyc_model: phi2 enables %b%b at %0t", run2, track2, $time);
        endcase
        return IDLE;
    endfunction

    function automatic int compare(real level, real vref);
        if (level > threshold_hi * vref / reference)
            return 1;
        if (level < threshold_lo * vref / reference)
            return -1;
        return 0;
    endfunction

    // The phase that the edge ends is closed first: the sampling path takes the OTA output
    // (both paths take the input at the end of tracking) and the comparators decide on it.
    // Then the next phase runs with that decision frozen, and the pins show it one
    // clock-to-decision delay after the edge.
    task automatic advance(phase_t next);
        real vin;
        real vref;
        real vdac;
        real settled;
        int  path;
        vin  = vinp - vinn;
        vref = vrefp - vrefn;

        case (phase)
            TRACK: begin
                for (int k = 0; k < 2; k++) begin
                    sample[k] = vin + gaussian(noise_sample);
                    plate_s[k] = vin;
                    plate_f[k] = vin;
                end
                open_top(0);
                open_top(1);
            end
            AMPLIFY_A: begin
                sample[1] = vout + gaussian(noise_sample);
                open_top(1);
            end
            AMPLIFY_B: begin
                sample[0] = vout + gaussian(noise_sample);
                open_top(0);
            end
            default: ;
        endcase
        decision = compare(vout, vref);

        case (next)
            TRACK: vout = 0.0;
            HOLD_A: begin
                settled = clip(hold(0, sample[0]));
                vout = clip(settle(vout, settled, tau_hold)
                            + gaussian(noise_ota * plates(0) / (cs[0] + cf[0])));
                plate_s[0] = vout;
                plate_f[0] = vout;
            end
            AMPLIFY_A, AMPLIFY_B: begin
                path = (next == AMPLIFY_B) ? 1 : 0;
                vdac = reference_level(path, decision, vref);
                settled = clip(amplify(path, sample[path], vdac));
                vout = clip(settle(vout, settled, path ? tau_amplify_b : tau_amplify_a)
                            + gaussian(noise_ota * plates(path) / feedback(path)));
                plate_s[path] = vdac;
                plate_f[path] = vout;
                plate_s[1 - path] = vout;
                plate_f[1 - path] = vout;
            end
            default: ;
        endcase
        phase = next;

        dec_hi <= #(decision_delay) (decision == 1);
        dec_lo <= #(decision_delay) (decision == -1);
    endtask

    always @(posedge clk)
        advance(phi1_phase());

    always @(negedge clk)
        advance(phi2_phase());

endmodule

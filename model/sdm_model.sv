// =============================================================================
// sdm_model.sv          real-number model of the modulator
// =============================================================================

`timescale 1ns / 1ps

module sdm_model (
    input  logic clk,
    input  logic rst,                  // integrators held at zero while high
    input  real  u,                    // differential input (V)
    output logic dout     = 1'b0,      // decision on x2, held during reset
    output logic in_reset = 1'b1,      // high until the first edge after rst falls
    output real  x1       = 0.0,       // first integrator output (V)
    output real  x2       = 0.0        // second integrator output (V)
);

    localparam int  MAX_POINTS = 16;
    localparam int  MAX_ITEMS  = 128;
    localparam real PI         = 3.141592653589793;

    // -------------------------------------------------------------------------
    // Loop and circuit parameters
    // -------------------------------------------------------------------------
    real vref_v, osr, a1, a2, g;
    real limit_v [1:2];
    real settle  [1:2];
    real slew_v  [1:2];
    int  points  [1:2];
    real level_v [1:2][0:MAX_POINTS-1];
    real gain_db [1:2][0:MAX_POINTS-1];
    real noise1_v, ktc1_v, noise2_v, ktc2_v;
    real offset_int1_v, offset_comp_v;

    real sigma1, sigma2;
    int  noise_seed;
    bit  loaded = 1'b0;

    // -------------------------------------------------------------------------
    // Difference equations
    // -------------------------------------------------------------------------
    real v, e1, e2, drive1, drive2, gain1, gain2, p1, p2, b1, b2, x1_next, x2_next;

    always @(posedge clk or posedge rst) begin
        if (rst) begin
            x1       = 0.0;
            x2       = 0.0;
            in_reset = 1'b1;
        end else begin
            if (!loaded)
                $fatal(1, "sdm_model: reset released before a parameter file was loaded");
            in_reset = 1'b0;

            // decision and DAC
            dout = x2 + offset_comp_v > 0.0;
            v    = dout ? vref_v : -vref_v;

            // inputs of the integrators
            draw_noise(e1, e2);
            drive1 = u + e1 + offset_int1_v - v;
            drive2 = x1 + e2 - v;

            // leak at this sample's output levels, charge gain for this step
            gain1 = open_loop_gain(1, magnitude(x1));
            gain2 = open_loop_gain(2, magnitude(x2));
            p1    = (1.0 + 1.0 / gain1) / (1.0 + (1.0 + a1) / gain1);
            p2    = (1.0 + 1.0 / gain2) / (1.0 + (1.0 + a2) / gain2);
            b1    = a1 * (1.0 - settling_error(1, a1 * drive1)) / (1.0 + (1.0 + a1) / gain1);
            b2    = a2 * (1.0 - settling_error(2, a2 * drive2)) / (1.0 + (1.0 + a2) / gain2);

            // integrators
            x1_next = clip(p1 * x1 + b1 * drive1 - g * x2, limit_v[1]);
            x2_next = clip(p2 * x2 + b2 * drive2, limit_v[2]);
            x1      = x1_next;
            x2      = x2_next;
        end
    end

    // -------------------------------------------------------------------------
    // Open-loop gain and limits
    // -------------------------------------------------------------------------
    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real clip(real x, real limit);
        if (x > limit)
            return limit;
        if (x < -limit)
            return -limit;
        return x;
    endfunction

    // A step beyond slew_v (slew rate times time constant) slews for
    // (step - slew_v) / rate, one time constant per slew_v of extra step,
    // and then settles linearly.
    function automatic real settling_error(int k, real step);
        real size;
        size = magnitude(step);
        if (size <= slew_v[k])
            return settle[k];
        return settle[k] * slew_v[k] / size * $exp(size / slew_v[k] - 1.0);
    endfunction

    // Gain in dB is interpolated linearly in the output level and held
    // beyond the table's ends.
    function automatic real open_loop_gain(int k, real level);
        real db;
        int  i;
        db = gain_db[k][points[k]-1];
        if (level <= level_v[k][0])
            db = gain_db[k][0];
        else
            for (i = 1; i < points[k]; i++)
                if (level <= level_v[k][i]) begin
                    db = gain_db[k][i-1] + (gain_db[k][i] - gain_db[k][i-1])
                         * (level - level_v[k][i-1]) / (level_v[k][i] - level_v[k][i-1]);
                    break;
                end
        return 10.0 ** (db / 20.0);
    endfunction

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------
    // Box-Muller on the seeded $random gives one independent pair per sample.

    function automatic real uniform();
        return ($unsigned($random(noise_seed)) + 1.0) / 4294967296.0;
    endfunction

    // The draw is skipped when both sigmas are zero, which saves a third of
    // an ideal run and changes no figure.
    task automatic draw_noise(output real first, output real second);
        real radius, angle;
        first  = 0.0;
        second = 0.0;
        if (sigma1 == 0.0 && sigma2 == 0.0)
            return;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * PI * uniform();
        first  = sigma1 * radius * $cos(angle);
        second = sigma2 * radius * $sin(angle);
    endtask

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    // One "name value" pair a line, '#' starts a comment. Every key must be
    // present once and every line must parse, so a missing or mistyped entry
    // stops the run instead of leaving a default in place.

    string item_name  [MAX_ITEMS];
    real   item_value [MAX_ITEMS];
    bit    item_used  [MAX_ITEMS];
    int    item_count;
    string file_path;

    task automatic read_items(input string path);
        int    fd, line_number, count, i;
        string line, name, rest;
        real   value;

        file_path  = path;
        item_count = 0;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sdm_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            name  = "";
            rest  = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count == 1 || (count == 3 && rest.substr(0, 0) != "#"))
                $fatal(1, "sdm_model: %s line %0d: %s is not followed by one number", path,
                       line_number, name);
            if (!(value == value) || magnitude(value) > 1.0e30)
                $fatal(1, "sdm_model: %s line %0d: %s is not finite", path, line_number, name);
            for (i = 0; i < item_count; i++)
                if (item_name[i] == name)
                    $fatal(1, "sdm_model: %s line %0d: %s given twice", path, line_number, name);
            if (item_count == MAX_ITEMS)
                $fatal(1, "sdm_model: %s has more than %0d entries", path, MAX_ITEMS);
            item_name[item_count]  = name;
            item_value[item_count] = value;
            item_used[item_count]  = 1'b0;
            item_count++;
        end
        $fclose(fd);
    endtask

    function automatic real fetch(input string name);
        int i;
        for (i = 0; i < item_count; i++)
            if (item_name[i] == name) begin
                item_used[i] = 1'b1;
                return item_value[i];
            end
        $fatal(1, "sdm_model: %s has no %s", file_path, name);
        return 0.0;
    endfunction

    function automatic real fetch_at_least(input string name, input real low);
        real value;
        value = fetch(name);
        if (value < low)
            $fatal(1, "sdm_model: %s %s = %g is below %g", file_path, name, value, low);
        return value;
    endfunction

    function automatic real fetch_above(input string name, input real low);
        real value;
        value = fetch(name);
        if (value <= low)
            $fatal(1, "sdm_model: %s %s = %g must exceed %g", file_path, name, value, low);
        return value;
    endfunction

    task automatic read_integrator(input int k);
        string prefix;
        real   count;
        int    i;

        prefix     = $sformatf("int%0d_", k);
        limit_v[k] = fetch_above({prefix, "limit_v"}, 0.0);
        // An error of 1 or more leaves the integrator no charge gain, or a
        // reversed one, as a slewing amplifier can; it is applied as it is.
        settle[k]  = fetch_at_least({prefix, "settle"}, 0.0);
        slew_v[k]  = fetch_above({prefix, "slew_v"}, 0.0);

        count = fetch({prefix, "points"});
        if (count != $rtoi(count) || count < 1 || count > MAX_POINTS)
            $fatal(1, "sdm_model: %s %spoints = %g is not a count from 1 to %0d", file_path,
                   prefix, count, MAX_POINTS);
        points[k] = $rtoi(count);

        for (i = 0; i < points[k]; i++) begin
            level_v[k][i] = fetch_at_least($sformatf("%slevel_v_%0d", prefix, i), 0.0);
            gain_db[k][i] = fetch($sformatf("%sgain_db_%0d", prefix, i));
            if (i > 0 && level_v[k][i] <= level_v[k][i-1])
                $fatal(1, "sdm_model: %s %slevel_v_%0d does not ascend", file_path, prefix, i);
        end
    endtask

    task automatic load(input string path, input int seed);
        int i;

        read_items(path);
        vref_v = fetch_above("vref_v", 0.0);
        osr    = fetch_at_least("osr", 1.0);
        a1     = fetch_above("a1", 0.0);
        a2     = fetch_above("a2", 0.0);
        g      = fetch_at_least("g", 0.0);
        read_integrator(1);
        read_integrator(2);
        noise1_v      = fetch_at_least("noise1_v", 0.0);
        ktc1_v        = fetch_at_least("ktc1_v", 0.0);
        noise2_v      = fetch_at_least("noise2_v", 0.0);
        ktc2_v        = fetch_at_least("ktc2_v", 0.0);
        offset_int1_v = fetch("offset_int1_v");
        offset_comp_v = fetch("offset_comp_v");

        for (i = 0; i < item_count; i++)
            if (!item_used[i])
                $fatal(1, "sdm_model: %s has an unknown key %s", path, item_name[i]);

        // The file gives in-band rms figures of noise that is white up to
        // half the sample rate, so the per-sample sigma is sqrt(osr) larger.
        sigma1     = $sqrt(noise1_v ** 2 + ktc1_v ** 2) * $sqrt(osr);
        sigma2     = $sqrt(noise2_v ** 2 + ktc2_v ** 2) * $sqrt(osr);
        noise_seed = seed;
        loaded     = 1'b1;
    endtask

endmodule

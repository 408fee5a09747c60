// abewake real-number follower model
`timescale 1ns / 1ps

module abewake #(
    parameter real STEP_NS = 0.1,
    parameter real HOLD_STEP_NS = 10000.0,
    parameter real SETTLED_V = 1e-9,
    parameter int RAMP_STAIRS = 32
) (
    input  logic PD,
    input  real  VIN,
    input  real  VDD,
    output real  OUT,
    output real  IDD
);

    // parameters from the file named by +params=
    real restart_ns, itail_ua, gm1_us, cc_pf, gm_out_us, source_peak_ua, sink_peak_ua;
    real drv_balance_v, drv_follow_pct, offset_mv, out_min_v, out_max_v;
    real idd_active_ua, idd_pd_na, out_leak_na, hold_leak_mv_per_ms;
    real pd_out_step_mv, pd_hold_step_mv, load_pf;
    real rel_held_ns, rel_demand_ns, sink_arm_ns, m3_quiescent_ua;

    localparam int KEYS = 23;
    string key_names [KEYS] = '{"restart_ns", "itail_ua", "gm1_us", "cc_pf", "gm_out_us",
                                "source_peak_ua", "sink_peak_ua", "drv_balance_v",
                                "drv_follow_pct", "offset_mv", "out_min_v", "out_max_v",
                                "idd_active_ua", "idd_pd_na", "out_leak_na",
                                "hold_leak_mv_per_ms", "pd_out_step_mv", "pd_hold_step_mv",
                                "load_pf", "rel_held_ns", "rel_demand_ns", "sink_arm_ns",
                                "m3_quiescent_ua"};
    real key_values [KEYS];
    bit key_found [KEYS];

    // the same in SI units
    real step_s, itail, gm1, cc, gm, source_peak, sink_peak, follow, offset;
    real idd_active, idd_pd, out_droop, hold_droop, load, m3_quiescent;

    // state: u is the level that Cc holds for OUT, y the output
    real u, y;
    real u_sleep, y_sleep, t_sleep, t_release, t_arm, release_wait;
    bit asleep, settled, sink_cold, arming;

    // exact step of each region: 3 first-stage regions by 3 output-stage regions, with
    // both output halves and with M3 alone
    real phi [0:71];
    real psi [0:71];
    real step_u, step_y, step_level, step_current;
    int region;

    function automatic string trim(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t" ||
                                 text[first] == "\n" || text[first] == 8'd13))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\n" || text[last] == 8'd13))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    task automatic read_params();
        string file, line, key, value_text, rest;
        int fd, line_number, equals, count, index;
        real value;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "abewake: no parameter file, give +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "abewake: cannot open parameter file %s", file);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;

            // drop comments and blank lines
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0)
                continue;

            // split key = value
            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    equals = i;
                    break;
                end
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "abewake: %s line %0d is not 'key = value': %s", file, line_number, line);
            key = trim(line.substr(0, equals - 1));
            value_text = trim(line.substr(equals + 1, line.len() - 1));

            // read the number, with nothing after it
            rest = "";
            count = $sscanf(value_text, "%f%s", value, rest);
            if (count != 1 || value != value)
                $fatal(1, "abewake: %s line %0d, key %s: value '%s' is not a number",
                       file, line_number, key, value_text);

            index = -1;
            for (int i = 0; i < KEYS; i++)
                if (key_names[i] == key)
                    index = i;
            if (index < 0)
                $fatal(1, "abewake: %s line %0d: unknown key %s", file, line_number, key);
            key_values[index] = value;
            key_found[index] = 1;
        end
        $fclose(fd);

        for (int i = 0; i < KEYS; i++)
            if (!key_found[i])
                $fatal(1, "abewake: %s has no key %s", file, key_names[i]);

        restart_ns          = key_values[0];
        itail_ua            = key_values[1];
        gm1_us              = key_values[2];
        cc_pf               = key_values[3];
        gm_out_us           = key_values[4];
        source_peak_ua      = key_values[5];
        sink_peak_ua        = key_values[6];
        drv_balance_v       = key_values[7];
        drv_follow_pct      = key_values[8];
        offset_mv           = key_values[9];
        out_min_v           = key_values[10];
        out_max_v           = key_values[11];
        idd_active_ua       = key_values[12];
        idd_pd_na           = key_values[13];
        out_leak_na         = key_values[14];
        hold_leak_mv_per_ms = key_values[15];
        pd_out_step_mv      = key_values[16];
        pd_hold_step_mv     = key_values[17];
        load_pf             = key_values[18];
        rel_held_ns         = key_values[19];
        rel_demand_ns       = key_values[20];
        sink_arm_ns         = key_values[21];
        m3_quiescent_ua     = key_values[22];

        // reject values the equations cannot use
        if (restart_ns < 0.0)      $fatal(1, "abewake: %s: restart_ns must not be negative", file);
        if (itail_ua <= 0.0)       $fatal(1, "abewake: %s: itail_ua must be positive", file);
        if (gm1_us <= 0.0)         $fatal(1, "abewake: %s: gm1_us must be positive", file);
        if (cc_pf <= 0.0)          $fatal(1, "abewake: %s: cc_pf must be positive", file);
        if (gm_out_us <= 0.0)      $fatal(1, "abewake: %s: gm_out_us must be positive", file);
        if (source_peak_ua <= 0.0) $fatal(1, "abewake: %s: source_peak_ua must be positive", file);
        if (sink_peak_ua <= 0.0)   $fatal(1, "abewake: %s: sink_peak_ua must be positive", file);
        if (drv_balance_v <= 0.0)  $fatal(1, "abewake: %s: drv_balance_v must be positive", file);
        if (drv_follow_pct <= 0.0 || drv_follow_pct > 100.0)
            $fatal(1, "abewake: %s: drv_follow_pct must lie above 0 and at most 100", file);
        if (out_min_v >= out_max_v)
            $fatal(1, "abewake: %s: out_min_v must lie below out_max_v", file);
        if (idd_active_ua < 0.0)   $fatal(1, "abewake: %s: idd_active_ua must not be negative", file);
        if (idd_pd_na < 0.0)       $fatal(1, "abewake: %s: idd_pd_na must not be negative", file);
        if (load_pf <= 0.0)        $fatal(1, "abewake: %s: load_pf must be positive", file);
        if (rel_held_ns < 0.0)     $fatal(1, "abewake: %s: rel_held_ns must not be negative", file);
        if (rel_demand_ns < 0.0)   $fatal(1, "abewake: %s: rel_demand_ns must not be negative", file);
        if (sink_arm_ns < 0.0)     $fatal(1, "abewake: %s: sink_arm_ns must not be negative", file);
        if (m3_quiescent_ua < 0.0)
            $fatal(1, "abewake: %s: m3_quiescent_ua must not be negative", file);
    endtask

    // exp(M h) of the 4 x 4 matrix m into e, by Taylor series with scaling and squaring
    real m [0:15], e [0:15], term [0:15], next [0:15];

    task automatic exponential(input real h);
        real norm, row, scale;
        int squarings;

        norm = 0.0;
        for (int i = 0; i < 4; i++) begin
            row = 0.0;
            for (int k = 0; k < 4; k++)
                row += (m[4 * i + k] < 0.0 ? -m[4 * i + k] : m[4 * i + k]);
            if (row > norm)
                norm = row;
        end
        norm = norm * h;
        scale = h;
        squarings = 0;
        while (norm > 0.5) begin
            norm = norm / 2.0;
            scale = scale / 2.0;
            squarings++;
        end

        for (int i = 0; i < 16; i++) begin
            term[i] = (i % 5 == 0) ? 1.0 : 0.0;
            e[i] = term[i];
        end
        for (int n = 1; n <= 20; n++) begin
            for (int i = 0; i < 4; i++)
                for (int k = 0; k < 4; k++) begin
                    next[4 * i + k] = 0.0;
                    for (int j = 0; j < 4; j++)
                        next[4 * i + k] += term[4 * i + j] * m[4 * j + k];
                    next[4 * i + k] = next[4 * i + k] * scale / n;
                end
            for (int i = 0; i < 16; i++) begin
                term[i] = next[i];
                e[i] += term[i];
            end
        end
        repeat (squarings) begin
            for (int i = 0; i < 4; i++)
                for (int k = 0; k < 4; k++) begin
                    next[4 * i + k] = 0.0;
                    for (int j = 0; j < 4; j++)
                        next[4 * i + k] += e[4 * i + j] * e[4 * j + k];
                end
            for (int i = 0; i < 16; i++)
                e[i] = next[i];
        end
    endtask

    // build the step of every region
    // In each region the equations are linear in (u, y) and in (VIN, 1), so the step
    // exp(M h) of the 4 x 4 system with the inputs held as states is exact until the
    // state crosses into another region.
    task automatic build_steps();
        int r;

        for (int half = 0; half < 2; half++)
        for (int first = 0; first < 3; first++)
            for (int second = 0; second < 3; second++) begin
                r = 9 * half + 3 * first + second;
                for (int i = 0; i < 16; i++)
                    m[i] = 0.0;

                // Cc du/dt: the pair's current, or the whole tail either way
                if (first == 0) begin
                    m[1] = -gm1 / cc;
                    m[2] = gm1 / cc;
                    m[3] = gm1 * offset / cc;
                end else
                    m[3] = ((first == 1) ? itail : -itail) / cc;

                // C_load dOUT/dt: the output stage's current, or its peak either way
                // With the sinking half cold, M3 alone gives its quiescent current plus half
                // the stage's gm, up to its peak, and nothing once it is off.
                if (half == 0 && second == 0) begin
                    m[4] = gm / load;
                    m[5] = -gm / load;
                end else if (half == 0)
                    m[7] = ((second == 1) ? source_peak : -sink_peak) / load;
                else if (second == 0) begin
                    m[4] = gm / 2.0 / load;
                    m[5] = -gm / 2.0 / load;
                    m[7] = m3_quiescent / load;
                end else if (second == 1)
                    m[7] = source_peak / load;

                // DRV follows a share k of each move of OUT and leaves the rest on Cc,
                // and its own capacitance takes 1 - k of the pair current
                for (int k = 0; k < 4; k++)
                    m[k] = follow * m[k] + (1.0 - follow) * m[4 + k];

                exponential(step_s);
                for (int i = 0; i < 2; i++) begin
                    phi[4 * r + 2 * i] = e[4 * i];
                    phi[4 * r + 2 * i + 1] = e[4 * i + 1];
                    psi[4 * r + 2 * i] = e[4 * i + 2];
                    psi[4 * r + 2 * i + 1] = e[4 * i + 3];
                end
            end
    endtask

    // keep DRV between the rails and OUT within its swing
    task bound_state();
        if (y > out_max_v) y = out_max_v;
        if (y < out_min_v) y = out_min_v;
        if (u > y + drv_balance_v) u = y + drv_balance_v;
        if (u < y + drv_balance_v - VDD) u = y + drv_balance_v - VDD;
    endtask

    // one step of the active amplifier
    // The task is static, because an automatic one costs a frame on every step.
    task loop_step();
        step_u = u;
        step_y = y;

        // pick the region from the state at the start of the step
        step_current = gm1 * (VIN + offset - y);
        region = (step_current > itail) ? 3 : (step_current < -itail) ? 6 : 0;
        if (sink_cold) begin
            step_current = m3_quiescent + gm / 2.0 * (u - y);
            region += 9 + ((step_current > source_peak) ? 1 : (step_current < 0.0) ? 2 : 0);
        end else begin
            step_current = gm * (u - y);
            region += (step_current > source_peak) ? 1 : (step_current < -sink_peak) ? 2 : 0;
        end

        u = phi[4 * region] * step_u + phi[4 * region + 1] * step_y
          + psi[4 * region] * VIN + psi[4 * region + 1];
        y = phi[4 * region + 2] * step_u + phi[4 * region + 3] * step_y
          + psi[4 * region + 2] * VIN + psi[4 * region + 3];
        bound_state();

        // settled at the target, or held still against a limit
        step_level = VIN + offset;
        if (step_level > out_max_v) step_level = out_max_v;
        if (step_level < out_min_v) step_level = out_min_v;
        if ($abs(y - step_level) < SETTLED_V && $abs(u - step_level) < SETTLED_V) begin
            u = step_level;
            y = step_level;
            settled = 1'b1;
            sink_cold = 1'b0;
        end else if (u == step_u && y == step_y && !sink_cold)
            settled = 1'b1;
        OUT = y;

        // the sinking half returns sink_arm_ns after DRV has risen to balance
        if (sink_cold && !arming && u <= y) begin
            arming = 1'b1;
            t_arm = $realtime;
        end
        if (sink_cold && arming && $realtime - t_arm >= sink_arm_ns - STEP_NS / 2.0)
            sink_cold = 1'b0;

        // supply: quiescent current plus what M3 delivers to the load
        step_current = load * (y - step_y) / step_s;
        IDD = (step_current > 0.0) ? idd_active + step_current : idd_active;
    endtask

    // held state after the time asleep
    task advance_sleep();
        real dt;
        dt = ($realtime - t_sleep) * 1e-9;
        y = y_sleep - out_droop * dt;
        if (y < 0.0) y = 0.0;
        if (y > VDD) y = VDD;
        u = u_sleep - hold_droop * dt;
        if (u > y + drv_balance_v) u = y + drv_balance_v;
        if (u < y + drv_balance_v - VDD) u = y + drv_balance_v - VDD;
    endtask

    task start_sleep();
        u_sleep = u;
        y_sleep = y;
        t_sleep = $realtime;
        asleep = 1'b1;
        OUT = y;
        IDD = idd_pd;
    endtask

    // load set to a level from outside while asleep, as a switch on the channel does
    // DRV follows only part of the move through Cc, against its own capacitance, so the
    // level that Cc holds for OUT moves by the rest.
    task set_load(input real level);
        if (!asleep)
            $fatal(1, "abewake: set_load(%f) while the amplifier is active", level);
        advance_sleep();
        u = u + (1.0 - follow) * (level - y);
        y = level;
        if (u > y + drv_balance_v) u = y + drv_balance_v;
        if (u < y + drv_balance_v - VDD) u = y + drv_balance_v - VDD;
        start_sleep();
    endtask

    initial begin
        read_params();
        step_s      = STEP_NS * 1e-9;
        itail       = itail_ua * 1e-6;
        gm1         = gm1_us * 1e-6;
        cc          = cc_pf * 1e-12;
        gm          = gm_out_us * 1e-6;
        source_peak = source_peak_ua * 1e-6;
        sink_peak   = sink_peak_ua * 1e-6;
        follow      = drv_follow_pct / 100.0;
        offset      = offset_mv * 1e-3;
        idd_active  = idd_active_ua * 1e-6;
        idd_pd      = idd_pd_na * 1e-9;
        load        = load_pf * 1e-12;
        m3_quiescent = m3_quiescent_ua * 1e-6;
        out_droop   = out_leak_na * 1e-9 / load;
        hold_droop  = hold_leak_mv_per_ms;
        build_steps();

        OUT = 0.0;
        IDD = idd_pd;
        u = 0.0;
        y = 0.0;
        asleep = 1'b0;
        sink_cold = 1'b0;
        arming = 1'b0;

        // active at time zero: settled at VIN, as an operating point starts
        wait (PD !== 1'bx);
        #0;
        if (PD === 1'b0) begin
            y = VIN + offset;
            if (y > out_max_v) y = out_max_v;
            if (y < out_min_v) y = out_min_v;
            u = y;
            OUT = y;
            IDD = idd_active;
        end else
            start_sleep();

        forever begin
            if (asleep) begin
                // power-down: held state advanced in closed form
                while (PD !== 1'b0) begin
                    fork
                        wait (PD === 1'b0);
                        #(HOLD_STEP_NS);
                    join_any
                    disable fork;
                    advance_sleep();
                    OUT = y;
                end

                // bias restart: nothing moves while the supply current ramps up
                // The ramp is a staircase with each stair at its middle value, so that it
                // carries the ramp's exact charge.
                asleep = 1'b0;
                t_release = $realtime;
                for (int k = 0; PD === 1'b0 && restart_ns > 0.0 && k < RAMP_STAIRS; k++) begin
                    IDD = idd_pd + (idd_active - idd_pd) * (k + 0.5) / RAMP_STAIRS;
                    #(t_release + restart_ns * (k + 1) / RAMP_STAIRS - $realtime);
                end
                if (PD !== 1'b0) begin
                    start_sleep();
                    continue;
                end
                IDD = idd_active;

                // ordered release after ready: at once when the held state asks for more
                // source current than the output stage's linear range, with the sinking half
                // still cold, or else once GN is active
                sink_cold = (gm * (u - y) > source_peak);
                arming = 1'b0;
                release_wait = sink_cold ? rel_demand_ns : rel_held_ns;
                if (release_wait > 0.0)
                    fork
                        wait (PD !== 1'b0);
                        #(release_wait);
                    join_any
                disable fork;
                if (PD !== 1'b0) begin
                    sink_cold = 1'b0;
                    start_sleep();
                    continue;
                end
            end

            // active: step the loop, and wait on VIN and PD once settled
            settled = 1'b0;
            while (PD === 1'b0) begin
                if (settled) begin
                    IDD = idd_active;
                    @(PD or VIN);
                    settled = 1'b0;
                end else begin
                    #(STEP_NS);
                    if (PD === 1'b0)
                        loop_step();
                end
            end

            // power-down: the clamp's charge steps OUT and the held level
            y = y + pd_out_step_mv * 1e-3;
            u = u + pd_hold_step_mv * 1e-3;
            start_sleep();
        end
    end

endmodule

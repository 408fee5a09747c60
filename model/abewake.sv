// abewake real-number follower model
`timescale 1ns / 1ps

module abewake #(
    parameter real STEP_NS = 0.1,
    parameter real HOLD_STEP_NS = 10000.0,
    parameter real SETTLED_V = 1e-9
) (
    input  logic PD,
    input  real  VIN,
    input  real  VDD,
    output real  OUT,
    output real  IDD
);

    // parameters from the file named by +params=
    real restart_ns, rise_v_per_us, fall_v_per_us, fu_mhz, pm_deg, offset_mv;
    real out_min_v, out_max_v, idd_active_ua, idd_pd_na, leak_na, load_pf;

    localparam int KEYS = 12;
    string key_names [KEYS] = '{"restart_ns", "rise_v_per_us", "fall_v_per_us", "fu_mhz",
                                "pm_deg", "offset_mv", "out_min_v", "out_max_v",
                                "idd_active_ua", "idd_pd_na", "leak_na", "load_pf"};
    real key_values [KEYS];
    bit key_found [KEYS];

    // equations in SI units
    real step_s, rise, fall, wu, p2, offset, load, leak, idd_active, idd_pd;
    real phi00, phi01, phi10, phi11;

    // state
    real u, y, held, t_sleep;
    real target, demand, u_start, y_start, decay, rise_lag, fall_lag;
    bit settled;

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

        restart_ns    = key_values[0];
        rise_v_per_us = key_values[1];
        fall_v_per_us = key_values[2];
        fu_mhz        = key_values[3];
        pm_deg        = key_values[4];
        offset_mv     = key_values[5];
        out_min_v     = key_values[6];
        out_max_v     = key_values[7];
        idd_active_ua = key_values[8];
        idd_pd_na     = key_values[9];
        leak_na       = key_values[10];
        load_pf       = key_values[11];

        // reject values the equations cannot use
        if (restart_ns < 0.0)    $fatal(1, "abewake: %s: restart_ns must not be negative", file);
        if (rise_v_per_us <= 0.0) $fatal(1, "abewake: %s: rise_v_per_us must be positive", file);
        if (fall_v_per_us <= 0.0) $fatal(1, "abewake: %s: fall_v_per_us must be positive", file);
        if (fu_mhz <= 0.0)        $fatal(1, "abewake: %s: fu_mhz must be positive", file);
        if (pm_deg <= 0.0 || pm_deg >= 90.0)
            $fatal(1, "abewake: %s: pm_deg must lie between 0 and 90", file);
        if (out_min_v >= out_max_v)
            $fatal(1, "abewake: %s: out_min_v must lie below out_max_v", file);
        if (load_pf <= 0.0)       $fatal(1, "abewake: %s: load_pf must be positive", file);
    endtask

    // exp(A h) for the linear loop, by Taylor series with scaling and squaring
    task automatic loop_transition(input real h);
        real a00, a01, a10, a11, t00, t01, t10, t11, s00, s01, s10, s11;
        real n00, n01, n10, n11, norm, scale;
        int squarings;

        a00 = 0.0;  a01 = -wu;
        a10 = p2;   a11 = -p2;
        norm = (wu > 2.0 * p2 ? wu : 2.0 * p2) * h;
        squarings = 0;
        scale = h;
        while (norm > 0.5) begin
            norm = norm / 2.0;
            scale = scale / 2.0;
            squarings++;
        end

        s00 = 1.0;  s01 = 0.0;  s10 = 0.0;  s11 = 1.0;
        t00 = 1.0;  t01 = 0.0;  t10 = 0.0;  t11 = 1.0;
        for (int k = 1; k <= 20; k++) begin
            n00 = (t00 * a00 + t01 * a10) * scale / k;
            n01 = (t00 * a01 + t01 * a11) * scale / k;
            n10 = (t10 * a00 + t11 * a10) * scale / k;
            n11 = (t10 * a01 + t11 * a11) * scale / k;
            t00 = n00;  t01 = n01;  t10 = n10;  t11 = n11;
            s00 += t00;  s01 += t01;  s10 += t10;  s11 += t11;
        end
        repeat (squarings) begin
            n00 = s00 * s00 + s01 * s10;
            n01 = s00 * s01 + s01 * s11;
            n10 = s10 * s00 + s11 * s10;
            n11 = s10 * s01 + s11 * s11;
            s00 = n00;  s01 = n01;  s10 = n10;  s11 = n11;
        end
        phi00 = s00;  phi01 = s01;  phi10 = s10;  phi11 = s11;
    endtask

    // held output after a sleep of dt seconds, between the rails
    function automatic real held_after(input real dt);
        real v;
        v = held - leak / load * dt;
        if (v < 0.0) v = 0.0;
        if (v > VDD) v = VDD;
        return v;
    endfunction

    // one step of the loop: slewing or linear settling
    // The first stage saturates into the integrator, so the slew limit acts on u, and y
    // follows u through the second pole, solved exactly for a ramp in u. The task is
    // static, because an automatic one costs a frame on every step.
    task loop_step();
        target = VIN + offset;
        if (target > out_max_v) target = out_max_v;
        if (target < out_min_v) target = out_min_v;
        demand = wu * (target - y);
        u_start = u;
        y_start = y;
        if (demand > rise) begin
            u = u_start + rise * step_s;
            y = u - rise_lag + (y_start - u_start + rise_lag) * decay;
        end else if (demand < -fall) begin
            u = u_start - fall * step_s;
            y = u + fall_lag + (y_start - u_start - fall_lag) * decay;
        end else begin
            u = target + phi00 * (u_start - target) + phi01 * (y_start - target);
            y = target + phi10 * (u_start - target) + phi11 * (y_start - target);
        end

        // snap a settled loop onto its target
        if ($abs(y - target) < SETTLED_V && $abs(u - target) < SETTLED_V) begin
            u = target;
            y = target;
            settled = 1'b1;
        end
        OUT = y;

        // supply: quiescent current plus the charge that M3 delivers to the load
        IDD = (y > y_start) ? idd_active + load * (y - y_start) / step_s : idd_active;
    endtask

    initial begin
        read_params();
        step_s     = STEP_NS * 1e-9;
        rise       = rise_v_per_us * 1e6;
        fall       = fall_v_per_us * 1e6;
        wu         = 2.0 * 3.14159265358979 * fu_mhz * 1e6;
        p2         = wu * $tan(pm_deg * 3.14159265358979 / 180.0);
        offset     = offset_mv * 1e-3;
        load       = load_pf * 1e-12;
        leak       = leak_na * 1e-9;
        idd_active = idd_active_ua * 1e-6;
        idd_pd     = idd_pd_na * 1e-9;
        loop_transition(step_s);
        decay      = $exp(-p2 * step_s);
        rise_lag   = rise / p2;
        fall_lag   = fall / p2;

        // the load starts empty, asleep
        held = 0.0;
        t_sleep = $realtime;
        OUT = 0.0;
        IDD = idd_pd;
        y = 0.0;
        u = 0.0;

        forever begin
            // power-down: OUT held on the load, advanced in closed form
            while (PD !== 1'b0) begin
                fork
                    wait (PD === 1'b0);
                    #(HOLD_STEP_NS);
                join_any
                disable fork;
                OUT = held_after(($realtime - t_sleep) * 1e-9);
            end

            // bias restart: nothing moves
            IDD = idd_active;
            if (restart_ns > 0.0) begin
                fork
                    wait (PD !== 1'b0);
                    #(restart_ns);
                join_any
                disable fork;
            end

            // active: step the loop from the held output, and wait on VIN once settled
            if (PD === 1'b0) begin
                y = OUT;
                u = OUT;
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
            end
            held = OUT;
            t_sleep = $realtime;
            IDD = idd_pd;
        end
    end

endmodule

// abewake model checks: edges and hold
`timescale 1ns / 1ps

module check_tb;

    localparam real STEP_NS = 0.1;
    localparam real HOLD_STEP_NS = 10000.0;

    logic pd;
    real vin, vdd, out, idd;
    string check;

    abewake #(.STEP_NS(STEP_NS), .HOLD_STEP_NS(HOLD_STEP_NS)) dut (
        .PD(pd), .VIN(vin), .VDD(vdd), .OUT(out), .IDD(idd));

    // time from now until OUT first comes within 1 mV of a level, sampled between model steps
    task automatic time_to(input real level, input real limit_ns, output real elapsed_ns);
        real start;
        start = $realtime;
        #(STEP_NS / 2.0);
        while ($abs(out - level) > 1e-3) begin
            if ($realtime - start > limit_ns)
                $fatal(1, "check_tb: OUT stayed at %f V, not within 1 mV of %f V", out, level);
            #(STEP_NS);
        end
        elapsed_ns = $realtime - start;
    endtask

    // rise and fall: 0.5 V to 1.3 V and back, each edge at its own rate
    task automatic edges();
        real rise_ns, fall_ns;
        vin = 0.5;
        pd = 1'b0;
        #(5000.0);
        vin = 1.3;
        time_to(1.3, 5000.0, rise_ns);
        #(5000.0);
        vin = 0.5;
        time_to(0.5, 5000.0, fall_ns);
        $display("rise_us = %.6f", rise_ns / 1000.0);
        $display("fall_us = %.6f", fall_ns / 1000.0);
    endtask

    // power-down: OUT held and drooping in closed form, unmoved through the restart
    task automatic hold();
        real held, t_sleep, expected, error, worst, at_release, moved, idd_sleep, idd_awake;
        vin = 1.0;
        pd = 1'b0;
        #(5000.0);
        idd_awake = idd;
        held = out;
        pd = 1'b1;
        t_sleep = $realtime;

        // read OUT 1 ns after the model's own updates, every HOLD_STEP_NS
        worst = 0.0;
        #(1.0);
        for (int k = 1; k <= 10; k++) begin
            #(10.0 * HOLD_STEP_NS);
            expected = held - dut.leak / dut.load * ($realtime - t_sleep - 1.0) * 1e-9;
            error = $abs(out - expected);
            if (error > worst)
                worst = error;
        end
        idd_sleep = idd;

        // release: nothing moves during the restart
        at_release = held - dut.leak / dut.load * ($realtime - t_sleep) * 1e-9;
        pd = 1'b0;
        #(dut.restart_ns / 2.0);
        moved = $abs(out - at_release);
        #(5000.0);

        $display("held_v = %.6f", held);
        $display("droop_mv = %.6f", (held - at_release) * 1000.0);
        $display("hold_error_mv = %.6f", worst * 1000.0);
        $display("restart_move_mv = %.6f", moved * 1000.0);
        $display("resettled_v = %.6f", out);
        $display("idd_sleep_na = %.6f", idd_sleep * 1e9);
        $display("idd_awake_ua = %.6f", idd_awake * 1e6);
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "check_tb: no supply, give +vdd=VOLTS");
        if (!$value$plusargs("check=%s", check))
            $fatal(1, "check_tb: no check, give +check=edges or +check=hold");
        pd = 1'b1;
        vin = 0.0;
        #(1000.0);
        if (check == "edges")
            edges();
        else if (check == "hold")
            hold();
        else
            $fatal(1, "check_tb: unknown check %s", check);
        $finish;
    end

endmodule

// abewake model checks
`timescale 1ns / 1ps

module check_tb;

    localparam real STEP_NS = 0.1;
    localparam real HOLD_STEP_NS = 10000.0;
    localparam int POINTS = 6;

    logic pd;
    real vin, vdd, out, idd;
    real after_ns [POINTS] = '{5.0, 10.0, 20.0, 30.0, 40.0, 60.0};
    string check;

    abewake #(.STEP_NS(STEP_NS), .HOLD_STEP_NS(HOLD_STEP_NS)) dut (
        .PD(pd), .VIN(vin), .VDD(vdd), .OUT(out), .IDD(idd));

    // empty or fill the load while asleep, release, and print OUT through the approach
    task automatic approach(input string side, input real level);
        real release_ns;
        pd = 1'b1;
        #(1000.0);
        dut.set_load(level);
        #(1000.0);
        pd = 1'b0;
        release_ns = $realtime;

        // Read half a step after the model's own steps, so that no read races an update.
        #(dut.restart_ns / 2.0 + STEP_NS / 2.0);
        $display("%s_restart_v = %.9f", side, out);
        $display("%s_restart_idd_ua = %.6f", side, idd * 1e6);
        for (int k = 0; k < POINTS; k++) begin
            #(release_ns + dut.restart_ns + after_ns[k] + STEP_NS / 2.0 - $realtime);
            $display("%s_%0d_v = %.9f", side, k, out);
        end
        #(3000.0);
    endtask

    // u after release, with OUT held still by a weak output stage or in a current-limited rise
    task automatic windup();
        real release_ns;
        pd = 1'b1;
        #(1000.0);
        dut.set_load(0.2);
        #(1000.0);
        pd = 1'b0;
        release_ns = $realtime;
        $display("empty_u_v = %.9f", dut.u);
        for (int k = 0; k < 3; k++) begin
            #(release_ns + dut.restart_ns + after_ns[k + 1] + STEP_NS / 2.0 - $realtime);
            $display("up_%0d_u_v = %.9f", k, dut.u);
            $display("up_%0d_v = %.9f", k, out);
        end

        // VIN below OUT: u winds down
        #(200.0);
        vin = 0.0;
        release_ns = $realtime;
        $display("down_start_u_v = %.9f", dut.u);
        $display("down_start_v = %.9f", out);
        for (int k = 0; k < 3; k++) begin
            #(release_ns + after_ns[k + 1] - $realtime);
            $display("down_%0d_u_v = %.9f", k, dut.u);
            $display("down_%0d_v = %.9f", k, out);
        end
    endtask

    // power-down: steps at PD, droop of OUT and u, the emptied load's share, the restart
    task automatic hold();
        real idd_awake, idd_sleep;
        vin = 1.0;
        pd = 1'b0;
        #(5000.0);
        idd_awake = idd;
        pd = 1'b1;
        #(1.0);
        $display("pd_v = %.9f", out);
        $display("pd_u_v = %.9f", dut.u);
        idd_sleep = idd;

        // 1 ms asleep, read in closed form at the present time
        #(1e6 - 1.0);
        dut.advance_sleep();
        $display("slept_v = %.9f", dut.y);
        $display("slept_u_v = %.9f", dut.u);

        // load moved to 0.3 V, then 0.1 ms more
        dut.set_load(0.3);
        $display("moved_v = %.9f", dut.y);
        $display("moved_u_v = %.9f", dut.u);
        #(1e5);
        dut.advance_sleep();
        $display("later_v = %.9f", dut.y);
        $display("later_u_v = %.9f", dut.u);

        // release: nothing moves during the restart, then OUT settles back at VIN
        pd = 1'b0;
        #(dut.restart_ns / 2.0);
        $display("restart_v = %.9f", out);
        $display("restart_idd_ua = %.6f", idd * 1e6);
        #(5000.0);
        $display("resettled_v = %.9f", out);
        $display("idd_sleep_na = %.6f", idd_sleep * 1e9);
        $display("idd_awake_ua = %.6f", idd_awake * 1e6);
    endtask

    // a small step of VIN in the linear loop: the last 1 mV excursion
    task automatic step();
        real step_ns, last_ns;
        vin = 0.5;
        pd = 1'b0;
        #(1000.0);
        vin = 0.6;
        step_ns = $realtime;
        last_ns = step_ns;
        #(STEP_NS / 2.0);
        while ($realtime - step_ns < 3000.0) begin
            if ($abs(out - 0.6) >= 1e-3)
                last_ns = $realtime;
            #(STEP_NS);
        end
        $display("step_settle_ns = %.4f", last_ns - step_ns);
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "check_tb: no supply, give +vdd=VOLTS");
        if (!$value$plusargs("check=%s", check))
            $fatal(1, "check_tb: no check, give +check=approach, windup, hold or step");

        // active and settled at 1.0 V from time zero, except for the step
        pd = 1'b0;
        vin = (check == "step") ? 0.5 : 1.0;
        #(1000.0);
        if (check == "approach") begin
            approach("rise", 0.2);
            approach("fall", 1.6);
        end else if (check == "windup")
            windup();
        else if (check == "hold")
            hold();
        else if (check == "step")
            step();
        else
            $fatal(1, "check_tb: unknown check %s", check);
        $finish;
    end

endmodule

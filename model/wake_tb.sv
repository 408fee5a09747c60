// abewake model wake-up testbench
`timescale 1ns / 1ps

module wake_tb;

    localparam real STEP_NS = 0.1;
    localparam real SLEEP_NS = 5000.0;
    localparam real EMPTY_NS = 6000.0;
    localparam real RELEASE_NS = 10000.0;
    localparam real RUN_NS = 10000.0;
    localparam int SAMPLES = 100000;

    logic pd;
    real vin, vdd, out, idd;
    real trace [SAMPLES + 1];
    real supply [SAMPLES + 1];
    real final_value, excursion, fraction, settle_ns, energy, dt_ns;
    int last, trace_file;
    string load_state, trace_path;

    abewake #(.STEP_NS(STEP_NS)) dut (.PD(pd), .VIN(vin), .VDD(vdd), .OUT(out), .IDD(idd));

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "wake_tb: no supply, give +vdd=VOLTS");
        if (!$value$plusargs("vin=%f", vin))
            $fatal(1, "wake_tb: no input, give +vin=VOLTS");
        if (!$value$plusargs("load=%s", load_state))
            load_state = "emptied";
        if (load_state != "emptied" && load_state != "held")
            $fatal(1, "wake_tb: unknown load state %s, give +load=emptied or +load=held", load_state);

        // active at VIN, power-down, load emptied or kept, release
        pd = 1'b0;
        #(SLEEP_NS);
        pd = 1'b1;
        #(EMPTY_NS - SLEEP_NS);
        if (load_state == "emptied")
            dut.set_load(0.0);
        #(RELEASE_NS - EMPTY_NS);
        pd = 1'b0;

        // Sample half a step after the model's own steps, so that no sample races an update.
        #(STEP_NS / 2.0);
        dt_ns = RUN_NS / SAMPLES;
        for (int i = 0; i <= SAMPLES; i++) begin
            trace[i] = out;
            supply[i] = idd;
            if (i < SAMPLES)
                #(dt_ns);
        end

        // release to the last 1 mV excursion from the final value, 0 if OUT never leaves the band
        final_value = trace[SAMPLES];
        last = -1;
        for (int i = 0; i <= SAMPLES; i++)
            if ($abs(trace[i] - final_value) >= 1e-3)
                last = i;
        if (last == SAMPLES)
            $fatal(1, "wake_tb: OUT did not settle within %0.1f us", RUN_NS / 1000.0);
        if (last < 0)
            settle_ns = 0.0;
        else begin
            excursion = $abs(trace[last] - final_value);
            fraction = (excursion - 1e-3) / (excursion - $abs(trace[last + 1] - final_value));
            settle_ns = STEP_NS / 2.0 + (last + fraction) * dt_ns;
        end

        // supply energy from release to the end of settling
        energy = 0.0;
        for (int i = 0; i < SAMPLES && (i + 1) * dt_ns <= settle_ns; i++)
            energy += (supply[i] + supply[i + 1]) / 2.0 * dt_ns * 1e-9;
        energy = energy * vdd;

        // write OUT against time after release, one point a step
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "wake_tb: cannot write trace file %s", trace_path);
            for (int i = 0; i <= SAMPLES; i++)
                $fwrite(trace_file, "%.5f %.9f\n", (STEP_NS / 2.0 + i * dt_ns) / 1000.0, trace[i]);
            $fclose(trace_file);
        end

        $display("model_wake_us = %.6f", settle_ns / 1000.0);
        $display("model_final_v = %.6f", final_value);
        $display("model_energy_pj = %.6f", energy * 1e12);
        $finish;
    end

endmodule

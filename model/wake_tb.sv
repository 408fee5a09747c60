// abewake model wake-up testbench
`timescale 1ns / 1ps

module wake_tb;

    localparam real STEP_NS = 0.1;
    localparam real RELEASE_NS = 5000.0;
    localparam real RUN_NS = 10000.0;
    localparam int SAMPLES = 100000;

    logic pd;
    real vin, vdd, out, idd;
    real trace [SAMPLES + 1];
    real final_value, excursion, fraction, settle_ns;
    int last, trace_file;
    string trace_path;

    abewake #(.STEP_NS(STEP_NS)) dut (.PD(pd), .VIN(vin), .VDD(vdd), .OUT(out), .IDD(idd));

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "wake_tb: no supply, give +vdd=VOLTS");
        if (!$value$plusargs("vin=%f", vin))
            $fatal(1, "wake_tb: no input, give +vin=VOLTS");

        // asleep with the load discharged, then release
        pd = 1'b1;
        #(RELEASE_NS);
        pd = 1'b0;

        // Sample half a step after the model's own steps, so that no sample races an update.
        #(STEP_NS / 2.0);
        for (int i = 0; i <= SAMPLES; i++) begin
            trace[i] = out;
            if (i < SAMPLES)
                #(RUN_NS / SAMPLES);
        end

        // release to the last 1 mV excursion from the final value
        final_value = trace[SAMPLES];
        last = -1;
        for (int i = 0; i <= SAMPLES; i++)
            if ($abs(trace[i] - final_value) >= 1e-3)
                last = i;
        if (last < 0)
            $fatal(1, "wake_tb: OUT never left the 1 mV band about %f V", final_value);
        if (last == SAMPLES)
            $fatal(1, "wake_tb: OUT did not settle within %0.1f us", RUN_NS / 1000.0);
        excursion = $abs(trace[last] - final_value);
        fraction = (excursion - 1e-3) / (excursion - $abs(trace[last + 1] - final_value));
        settle_ns = STEP_NS / 2.0 + (last + fraction) * RUN_NS / SAMPLES;

        // write OUT against time after release for plots, one point a nanosecond
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "wake_tb: cannot write trace file %s", trace_path);
            for (int i = 0; i <= SAMPLES; i += 10)
                $fwrite(trace_file, "%.4f %.9f\n", (STEP_NS / 2.0 + i * RUN_NS / SAMPLES) / 1000.0, trace[i]);
            $fclose(trace_file);
        end

        $display("model_wake_us = %.6f", settle_ns / 1000.0);
        $display("model_final_v = %.6f", final_value);
        $finish;
    end

endmodule

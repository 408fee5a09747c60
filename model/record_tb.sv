// abewake duty-cycled ECG record
`timescale 1ns / 1ps

module record_tb;

    localparam real STEP_NS = 0.5;
    localparam real SAMPLE_NS = 2.0e6;
    localparam int SAMPLES = 5000;
    localparam real BEAT_S = 1.0;
    localparam real BASELINE_V = 0.92;

    logic pd;
    real vin, vdd, out, idd, delay_ns;
    real error, worst, squares;

    abewake #(.STEP_NS(STEP_NS)) dut (.PD(pd), .VIN(vin), .VDD(vdd), .OUT(out), .IDD(idd));

    function automatic real wave(input real t, input real center, input real width,
                                 input real height);
        return height * $exp(-0.5 * ((t - center) / width) ** 2);
    endfunction

    // PQRST beat built from Gaussian waves, 0.84 to 1.08 V
    function automatic real ecg(input real t_s);
        real t;
        t = t_s - BEAT_S * $floor(t_s / BEAT_S);
        return BASELINE_V
             + wave(t, 0.16, 0.025, 0.04)
             - wave(t, 0.205, 0.008, 0.03)
             + wave(t, 0.225, 0.010, 0.17)
             - wave(t, 0.245, 0.010, 0.10)
             + wave(t, 0.45, 0.045, 0.07);
    endfunction

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "record_tb: no supply, give +vdd=VOLTS");
        if (!$value$plusargs("delay_ns=%f", delay_ns))
            $fatal(1, "record_tb: no sampling delay, give +delay_ns=NS");

        // charge the empty load once, as the channel does at power-up
        pd = 1'b1;
        vin = ecg(0.0);
        #(1000.0);
        pd = 1'b0;
        #(20000.0);
        pd = 1'b1;

        // release, sample after the delay, power down again, 500 times a second
        worst = 0.0;
        squares = 0.0;
        for (int k = 1; k <= SAMPLES; k++) begin
            #(k * SAMPLE_NS - $realtime);
            vin = ecg($realtime * 1e-9);
            pd = 1'b0;

            // Sample half a step after the model's own steps, so that no sample races an update.
            #(delay_ns + STEP_NS / 2.0);
            error = out - vin;
            pd = 1'b1;
            if ($abs(error) > worst)
                worst = $abs(error);
            squares += error * error;
        end

        $display("max_error_mv = %.6f", worst * 1e3);
        $display("rms_error_mv = %.6f", $sqrt(squares / SAMPLES) * 1e3);
        $finish;
    end

endmodule

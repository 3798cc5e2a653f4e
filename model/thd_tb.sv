// rrbuf model as a unity-gain follower with a 1 kHz sine from 0.2 V to VDD - 0.2 V.
// After half a millisecond it writes "time inp out" every microsecond for four
// whole cycles, 4000 samples for the spectrum.

`timescale 1ns / 1ps

module thd_tb;

    parameter PARAMETER_FILE = "rrbuf.par";
    parameter PARAMETER_FILE_LP = "";
    parameter bit LP_MODE = 1'b0;
    parameter OUTPUT_FILE = "model_thd.txt";
    parameter real SUPPLY = 3.0;
    parameter real STEP_NS = 1.0;

    localparam real FREQUENCY = 1.0e3;
    localparam real PI = 3.14159265358979;
    localparam int SETTLE_US = 500;
    localparam int SAMPLES = 4000;

    real inp;
    real out;
    int channel;

    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP), .STEP_NS(STEP_NS)) dut (
        .INP(inp), .INN(out), .OUT(out), .OUT_EN(), .PD(1'b0), .LP(LP_MODE), .IBIAS(5e-6), .VDD(SUPPLY), .VSS(0.0),
        .SAMPLE_F(0.0), .SAMPLE_V(0.0)
    );

    // input, half a model step after each model step
    initial begin
        inp = SUPPLY / 2.0;
        #(STEP_NS / 2.0);
        forever begin
            inp = SUPPLY / 2.0 + (SUPPLY / 2.0 - 0.2) * $sin(2.0 * PI * FREQUENCY * $realtime * 1.0e-9);
            #(STEP_NS);
        end
    end

    initial begin
        channel = $fopen(OUTPUT_FILE, "w");
        if (channel == 0) $fatal(1, "thd_tb: cannot write %s", OUTPUT_FILE);
        $fdisplay(channel, "time inp out");
        #(SETTLE_US * 1000.0 + STEP_NS / 4.0);
        for (int sample = 0; sample < SAMPLES; sample++) begin
            $fdisplay(channel, "%.9e %.12e %.12e", $realtime * 1.0e-9, inp, out);
            #1000;
        end
        $fclose(channel);
        $finish;
    end

endmodule

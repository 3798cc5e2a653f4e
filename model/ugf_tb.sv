// Open-loop response of the rrbuf model at every common mode of the openloop
// bench's sweep. As on the transistors, INN = VCM + OUT - VDD/2 holds OUT at
// mid-supply, and a sum of small tones rides on INN. Each probe correlates OUT
// and INP - INN with every tone and writes one line per tone under the header
// "vcm frequency out_re out_im error_re error_im".

`timescale 1ns / 1ps

module ugf_tb;

    parameter PARAMETER_FILE = "rrbuf.par";
    parameter PARAMETER_FILE_LP = "";
    parameter bit LP_MODE = 1'b0;
    parameter OUTPUT_FILE = "model_ugf.txt";
    parameter real SUPPLY = 3.0;

    // openloop bench grid
    localparam real VCM_STEP = 0.05;
    localparam int VCM_MAX = 80;

    // 1 ns steps, 1.5 us to settle, then a 2 us window sampled every 5 ns; tones of
    // 1 MHz to 12 MHz in 0.5 MHz steps, 50 uV each. In LP, whose UGF lies near 1 MHz,
    // the model bench gives a window four times as long, which puts the tones at
    // 0.25 MHz to 3 MHz.
    parameter int SETTLE_STEPS = 1500;
    parameter int WINDOW_STEPS = 2000;
    localparam real WINDOW_S = WINDOW_STEPS * 1.0e-9;
    localparam int SAMPLES = 400;
    localparam int DECIMATION = WINDOW_STEPS / SAMPLES;
    localparam int TONES = 23;
    localparam real AMPLITUDE = 50e-6;
    localparam real PI = 3.14159265358979;

    localparam int FIRST_CYCLES = 2;
    real tones [WINDOW_STEPS];
    real cosine [SAMPLES];
    real sine [SAMPLES];
    int channel;

    initial begin
        for (int step = 0; step < WINDOW_STEPS; step++) begin
            tones[step] = 0.0;
            for (int tone = 0; tone < TONES; tone++)
                tones[step] += AMPLITUDE * $sin(2.0 * PI * (FIRST_CYCLES + tone) * step / WINDOW_STEPS);
        end
        for (int sample = 0; sample < SAMPLES; sample++) begin
            cosine[sample] = $cos(2.0 * PI * sample / SAMPLES);
            sine[sample] = $sin(2.0 * PI * sample / SAMPLES);
        end
        channel = $fopen(OUTPUT_FILE, "w");
        if (channel == 0) $fatal(1, "ugf_tb: cannot write %s", OUTPUT_FILE);
        $fdisplay(channel, "vcm frequency out_re out_im error_re error_im");
        #(SETTLE_STEPS + WINDOW_STEPS + 1);
        $fclose(channel);
        $finish;
    end

    for (genvar point = 0; point < VCM_MAX; point++) begin : probes
        if (point * VCM_STEP <= SUPPLY + 1e-6) begin : used
            localparam real VCM = point * VCM_STEP;
            real inn;
            real out;
            real out_re [TONES];
            real out_im [TONES];
            real error_re [TONES];
            real error_im [TONES];

            rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP)) dut (
                .INP(VCM), .INN(inn), .OUT(out), .OUT_EN(), .PD(1'b0), .LP(LP_MODE), .IBIAS(5e-6), .VDD(SUPPLY), .VSS(0.0),
                .SAMPLE_F(0.0), .SAMPLE_V(0.0)
            );

            initial begin : drive
                int sample;
                int phase;
                real error;

                for (int tone = 0; tone < TONES; tone++) begin
                    out_re[tone] = 0.0;
                    out_im[tone] = 0.0;
                    error_re[tone] = 0.0;
                    error_im[tone] = 0.0;
                end

                // inputs change half a step after the model's steps
                #0.5;
                for (int count = 0; count < SETTLE_STEPS + WINDOW_STEPS; count++) begin
                    inn = VCM + out - SUPPLY / 2.0 + tones[count % WINDOW_STEPS];
                    error = VCM - inn;
                    if (count >= SETTLE_STEPS && (count - SETTLE_STEPS) % DECIMATION == 0) begin
                        sample = (count - SETTLE_STEPS) / DECIMATION;
                        for (int tone = 0; tone < TONES; tone++) begin
                            phase = (FIRST_CYCLES + tone) * sample % SAMPLES;
                            out_re[tone] += out * cosine[phase];
                            out_im[tone] -= out * sine[phase];
                            error_re[tone] += error * cosine[phase];
                            error_im[tone] -= error * sine[phase];
                        end
                    end
                    #1;
                end

                for (int tone = 0; tone < TONES; tone++)
                    $fdisplay(channel, "%.4f %.6e %.9e %.9e %.9e %.9e", VCM,
                              (FIRST_CYCLES + tone) / WINDOW_S,
                              out_re[tone], out_im[tone], error_re[tone], error_im[tone]);
            end
        end
    end

endmodule

// rrbuf model as a follower kicked by the ADC's sampling capacitor, in the
// sequence of benches/kick.sp: a capacitor precharged to VDD closes onto OUT at
// 0.3 V, one precharged to VSS onto OUT at VDD - 0.3 V, then one from each rail
// onto OUT at VDD/2.

`timescale 1ns / 1ps

module kick_tb;

    parameter PARAMETER_FILE = "rrbuf.par";
    parameter PARAMETER_FILE_LP = "";
    parameter bit LP_MODE = 1'b0;
    parameter OUTPUT_FILE = "model_kick.txt";
    parameter real SUPPLY = 3.0;

    localparam real SAMPLE_F = 10.0e-12;

    real inp;
    real out;
    real sample_f;
    real sample_v;
    logic out_en;
    int channel;

    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP)) dut (
        .INP(inp), .INN(out), .OUT(out), .OUT_EN(out_en), .PD(1'b0), .LP(LP_MODE), .IBIAS(5e-6),
        .VDD(SUPPLY), .VSS(0.0), .SAMPLE_F(sample_f), .SAMPLE_V(sample_v)
    );

    // a sampling capacitor precharged to precharge closes after wait_ns and stays on for held_ns
    task automatic kick(input real precharge, input real wait_ns, input real held_ns);
        #(wait_ns);
        sample_v = precharge;
        sample_f = SAMPLE_F;
        #(held_ns);
        sample_f = 0.0;
    endtask

    // inputs change half a model step after a model step
    initial begin
        inp = 0.3;
        sample_f = 0.0;
        sample_v = 0.0;
        #0.5;
        kick(SUPPLY, 2500, 2000);

        // input to VDD - 0.3 V, then kicked from VSS
        #500;
        inp = SUPPLY - 0.3;
        kick(0.0, 3000, 2500);

        // input to VDD/2, kicked from VDD, then from VSS
        #500;
        inp = SUPPLY / 2.0;
        kick(SUPPLY, 2500, 2000);
        kick(0.0, 500, 2500);
    end

    initial begin
        channel = $fopen(OUTPUT_FILE, "w");
        if (channel == 0) $fatal(1, "kick_tb: cannot write %s", OUTPUT_FILE);
        $fdisplay(channel, "time inp out");
        #0.75;
        for (int sample = 0; sample < 18500; sample++) begin
            $fdisplay(channel, "%.9e %.12e %.12e", $realtime * 1.0e-9, inp, out);
            #1;
        end
        $fclose(channel);
        $finish;
    end

endmodule

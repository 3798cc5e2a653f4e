// rrbuf model testbench: followers on one supply, run through supply-up, steps,
// clamping, offset, a sampling kick, LP, noise and power-down, checked against the
// figures of tests/cases/model.par and model_lp.par. It ends with $fatal on the
// first failed check, and a monitor fails on any unknown or non-finite value at
// every step.

`timescale 1ns / 1ps

module rrbuf_tb;

    parameter PARAMETER_FILE = "tests/cases/model.par";
    parameter PARAMETER_FILE_LP = "tests/cases/model_lp.par";

    // figures of the parameter file
    localparam real MILLER_F = 3.6e-12;
    localparam real OWN_F = 1.2e-12;
    localparam real SLEW_RISE = 20e-6;
    localparam real SLEW_FALL = 25e-6;
    localparam real TOP_V = 0.012;
    localparam real BOTTOM_V = 0.013;
    localparam real VOS = 1e-3;
    localparam real SUPPLY_A = 195e-6;
    localparam real POLE_HZ = 28e6;
    localparam real QUIESCENT_A = 50e-6;
    localparam real BENCH_LOAD_F = 10e-12;
    localparam real SUPPLY_A_LP = 50e-6;
    localparam real VOS_LP = 2e-3;
    localparam real GAIN_LP = 1000.0;
    localparam real WHITE_LP = 100e-9;

    // the second follower's N pair offset, and the N pair's share of gm at 2.5 V
    localparam real VOS_N = 4e-3;
    localparam real SHARE_N = 0.75;

    real vdd;
    real vss;
    real inp;
    real ibias;
    logic pd;
    logic lp;
    real sample_f;
    real sample_v;
    real out;
    real out_shifted;
    logic out_en;
    int checks;

    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP)) dut (
        .INP(inp), .INN(out), .OUT(out), .OUT_EN(out_en), .PD(pd), .LP(lp), .IBIAS(ibias),
        .VDD(vdd), .VSS(vss), .SAMPLE_F(sample_f), .SAMPLE_V(sample_v)
    );

    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP), .VOS_N(VOS_N)) shifted (
        .INP(inp), .INN(out_shifted), .OUT(out_shifted), .OUT_EN(), .PD(pd), .LP(lp), .IBIAS(ibias),
        .VDD(vdd), .VSS(vss), .SAMPLE_F(0.0), .SAMPLE_V(0.0)
    );

    // noise: two followers on one seed, one on another
    real out_seed;
    real out_same;
    real out_other;
    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP), .NOISE(1'b1), .SEED(5)) seeded (
        .INP(inp), .INN(out_seed), .OUT(out_seed), .OUT_EN(), .PD(pd), .LP(lp), .IBIAS(ibias),
        .VDD(vdd), .VSS(vss), .SAMPLE_F(0.0), .SAMPLE_V(0.0)
    );
    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP), .NOISE(1'b1), .SEED(5)) same (
        .INP(inp), .INN(out_same), .OUT(out_same), .OUT_EN(), .PD(pd), .LP(lp), .IBIAS(ibias),
        .VDD(vdd), .VSS(vss), .SAMPLE_F(0.0), .SAMPLE_V(0.0)
    );
    rrbuf #(.PARAMETERS(PARAMETER_FILE), .PARAMETERS_LP(PARAMETER_FILE_LP), .NOISE(1'b1), .SEED(6)) other (
        .INP(inp), .INN(out_other), .OUT(out_other), .OUT_EN(), .PD(pd), .LP(lp), .IBIAS(ibias),
        .VDD(vdd), .VSS(vss), .SAMPLE_F(0.0), .SAMPLE_V(0.0)
    );

    // seeded runs agree at every step, and the other seed departs
    int differing;
    initial begin
        differing = 0;
        #0.5;
        forever begin
            if (out_seed != out_same) $fatal(1, "rrbuf_tb: at %0.1f ns: one seed, two outputs", $realtime);
            if (out_seed != out_other) differing = differing + 1;
            #1.0;
        end
    end

    // white noise in LP: RMS over a window
    real noise_power;
    int noise_count;
    bit noise_window;
    initial begin
        noise_power = 0.0;
        noise_count = 0;
        noise_window = 1'b0;
        #0.5;
        forever begin
            if (noise_window) begin
                noise_power = noise_power + seeded.noise_v * seeded.noise_v;
                noise_count = noise_count + 1;
            end
            #1.0;
        end
    end

    // largest drive current
    real drive_peak;
    initial begin
        drive_peak = 0.0;
        #0.5;
        forever begin
            if (dut.drive_current < -drive_peak) drive_peak = -dut.drive_current;
            if (dut.drive_current > drive_peak) drive_peak = dut.drive_current;
            #1.0;
        end
    end

    task automatic check(input logic pass, input string what);
        checks = checks + 1;
        if (!pass) $fatal(1, "rrbuf_tb: at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic logic near(input real value, input real expected, input real tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    function automatic logic finite(input real value);
        return value == value && value < 1.0e3 && value > -1.0e3;
    endfunction

    // unknown and non-finite outputs, half a step after each model step
    initial begin
        #0.5;
        forever begin
            if (!finite(out) || !finite(out_shifted) || !finite(dut.supply_current) || !finite(out_seed)
                || $isunknown(dut.active) || $isunknown(shifted.active) || $isunknown(out_en)
                || out_en !== dut.active)
                $fatal(1, "rrbuf_tb: at %0.1f ns: unknown output (OUT %f, shifted %f)", $realtime, out, out_shifted);
            #1.0;
        end
    end

    // Slew: the mean slope between 1.0 V and 2.0 V, either way. The output stage's
    // own loop rings at the start of a slew, so the steepest step overstates it.
    real crossed_low;
    real crossed_high;
    real previous;
    initial begin
        previous = 0.0;
        crossed_low = 0.0;
        crossed_high = 0.0;
        #0.5;
        forever begin
            if ((previous - 1.0) * (out - 1.0) <= 0.0 && previous != out)
                crossed_low = $realtime - 1.0 + (1.0 - previous) / (out - previous);
            if ((previous - 2.0) * (out - 2.0) <= 0.0 && previous != out)
                crossed_high = $realtime - 1.0 + (2.0 - previous) / (out - previous);
            previous = out;
            #1.0;
        end
    end

    // time until OUT stays within 1 mV of its final value
    real last_outside;
    real settle_target;
    initial begin
        last_outside = 0.0;
        settle_target = 0.0;
        #0.5;
        forever begin
            if (!near(out, settle_target, 1e-3)) last_outside = $realtime;
            #1.0;
        end
    end

    task automatic step_to(input real level);
        inp = level;
        settle_target = level - VOS;
        last_outside = $realtime;
    endtask

    initial begin : stimulus
        real start;
        real expected;
        real shared;
        real overdrive;

        checks = 0;
        vdd = 0.0;
        vss = 0.0;
        inp = 1.5;
        ibias = 5e-6;
        pd = 1'bx;
        lp = 1'b0;
        sample_f = 0.0;
        sample_v = 0.0;

        // PD not yet driven: off, OUT defined
        #500;
        check(!dut.active && near(out, 0.0, 1e-9), "undriven PD must keep the model off");

        // supply-up, 0 V to 3 V in 10 us
        pd = 1'b0;
        for (int count = 1; count <= 10000; count++) begin
            vdd = 3.0 * count / 10000.0;
            #1;
            if (vdd < 1.9) check(!dut.active, "on below the least supply");
        end
        check(dut.active, "off at 3 V");
        #4500;
        check(near(out, 1.5 - VOS, 1e-4), $sformatf("follower at 1.5 V reads %f after supply-up", out));
        check(near(dut.supply_current, SUPPLY_A, 1e-9), "supply current while on");

        // large steps, 0.2 V to 2.8 V and back
        step_to(0.2);
        #5000;
        step_to(2.8);
        start = $realtime;
        #5000;
        expected = SLEW_RISE / MILLER_F;
        check(near(1.0 / ((crossed_high - crossed_low) * 1.0e-9), expected, 0.02 * expected),
              $sformatf("rising slew %g V/s, expected %g", 1.0 / ((crossed_high - crossed_low) * 1.0e-9), expected));
        check(last_outside - start < 2000.0, $sformatf("rising settling %0.1f ns", last_outside - start));

        step_to(0.2);
        start = $realtime;
        #5000;
        expected = -SLEW_FALL / MILLER_F;
        check(near(1.0 / ((crossed_high - crossed_low) * 1.0e-9), expected, 0.02 * -expected),
              $sformatf("falling slew %g V/s, expected %g", 1.0 / ((crossed_high - crossed_low) * 1.0e-9), expected));
        check(last_outside - start < 2000.0, $sformatf("falling settling %0.1f ns", last_outside - start));

        // swing limits, input at each rail
        inp = 3.0;
        #3000;
        check(near(out, 3.0 - TOP_V, 1e-6), $sformatf("top clamp %f", out));
        inp = 0.0;
        #3000;
        check(near(out, BOTTOM_V, 1e-6), $sformatf("bottom clamp %f", out));

        // offset: the table's, then the N pair's own, weighted by its share
        inp = 2.5;
        #3000;
        check(near(out, 2.5 - VOS, 1e-5), $sformatf("table offset: OUT %f at 2.5 V", out));
        check(near(out_shifted, 2.5 - VOS - SHARE_N * VOS_N, 1e-5),
              $sformatf("N pair offset: OUT %f at 2.5 V", out_shifted));

        // Sampling kick: 10 pF from VSS onto OUT at 2.5 V shares the charge with the
        // load and OUT's own capacitance, and in the same step the class-AB pair, on its
        // square law, pulls OUT back towards the Miller voltage.
        settle_target = 2.5 - VOS;
        drive_peak = 0.0;
        sample_v = 0.0;
        sample_f = 10e-12;
        #1;
        shared = (2.5 - VOS) * (10e-12 + OWN_F) / (20e-12 + OWN_F);
        overdrive = 2.0 * 3.14159265358979 * POLE_HZ * (BENCH_LOAD_F + OWN_F) * (2.5 - VOS - shared)
            / (4.0 * QUIESCENT_A);
        expected = QUIESCENT_A * (1.0 + overdrive) ** 2;
        check(near(drive_peak, expected, 0.02 * expected),
              $sformatf("drive %g A in the kick's step, expected %g", drive_peak, expected));
        expected = shared + (2.5 - VOS - shared)
            * (1.0 - $exp(-expected / (2.5 - VOS - shared) * 1.0e-9 / (20e-12 + OWN_F)));
        check(near(out, expected, 2e-3), $sformatf("OUT %f after the kick's step, expected %f", out, expected));
        start = $realtime;
        last_outside = $realtime;
        #3000;
        check(near(out, 2.5 - VOS, 1e-4), $sformatf("OUT %f after the kick", out));
        check(last_outside - start > 20.0 && last_outside - start < 1500.0,
              $sformatf("kick settling %0.1f ns", last_outside - start));
        sample_f = 0.0;
        #1000;
        check(near(out, 2.5 - VOS, 1e-4), $sformatf("OUT %f with the sampling switch open", out));

        // LP: its own supply current, offset and 60 dB of gain
        lp = 1'b1;
        #5000;
        expected = (2.5 - VOS_LP + 1.5 / GAIN_LP) / (1.0 + 1.0 / GAIN_LP);
        check(near(out, expected, 1e-5), $sformatf("LP follower OUT %f, expected %f", out, expected));
        check(near(dut.supply_current, SUPPLY_A_LP, 1e-9), "supply current in LP");
        noise_window = 1'b1;
        #20000;
        noise_window = 1'b0;
        expected = WHITE_LP * $sqrt(1.0 / (2.0 * 1.0e-9));
        check(near($sqrt(noise_power / noise_count), expected, 0.03 * expected),
              $sformatf("LP input noise %g V rms, expected %g", $sqrt(noise_power / noise_count), expected));
        lp = 1'b0;
        #5000;
        check(near(out, 2.5 - VOS, 1e-5), $sformatf("OUT %f back at full power", out));
        check(differing > 1000, $sformatf("two seeds differ at only %0d steps", differing));

        // power-down: OUT relaxes into the load, with 100 ns time constant
        inp = 2.8;
        #3000;
        pd = 1'b1;
        #100;
        expected = 1.5 + (2.8 - VOS - 1.5) * $exp(-1.0);
        check(near(out, expected, 5e-3), $sformatf("OUT %f 100 ns after PD, expected %f", out, expected));
        check(dut.supply_current == 0.0, "supply current in power-down");
        #2900;
        check(near(out, 1.5, 1e-4), $sformatf("OUT %f in power-down", out));

        // wake-up
        pd = 1'b0;
        #3000;
        check(near(out, 2.8 - VOS, 1e-4), $sformatf("OUT %f after PD release", out));

        // bias current missing: off, as in power-down
        ibias = 0.0;
        #3000;
        check(!dut.active && near(out, 1.5, 1e-4), "no bias current must keep the model off");
        ibias = 5e-6;

        // supply dip below the least supply and back
        vdd = 1.5;
        #1000;
        check(!dut.active, "on at 1.5 V");
        vdd = 3.0;
        #4000;
        check(near(out, 2.8 - VOS, 1e-4), $sformatf("OUT %f after the supply dip", out));

        $display("rrbuf_tb: %0d checks passed", checks);
        $finish;
    end

endmodule

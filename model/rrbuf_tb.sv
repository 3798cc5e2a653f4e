// rrbuf model testbench: two followers on one supply, run through supply-up,
// steps, clamping, offset and power-down, checked against the figures of
// tests/cases/model.par. It ends with $fatal on the first failed check, and a
// monitor fails on any unknown or non-finite value at every step.

`timescale 1ns / 1ps

module rrbuf_tb;

    parameter PARAMETER_FILE = "tests/cases/model.par";

    // figures of the parameter file
    localparam real MILLER_F = 3.6e-12;
    localparam real SLEW_RISE = 20e-6;
    localparam real SLEW_FALL = 25e-6;
    localparam real TOP_V = 0.012;
    localparam real BOTTOM_V = 0.013;
    localparam real VOS = 1e-3;
    localparam real SUPPLY_A = 195e-6;

    // the second follower's N pair offset, and the N pair's share of gm at 2.5 V
    localparam real VOS_N = 4e-3;
    localparam real SHARE_N = 0.75;

    real vdd;
    real vss;
    real inp;
    real ibias;
    logic pd;
    real out;
    real out_shifted;
    int checks;

    rrbuf #(.PARAMETERS(PARAMETER_FILE)) dut (
        .INP(inp), .INN(out), .OUT(out), .PD(pd), .IBIAS(ibias), .VDD(vdd), .VSS(vss)
    );

    rrbuf #(.PARAMETERS(PARAMETER_FILE), .VOS_N(VOS_N)) shifted (
        .INP(inp), .INN(out_shifted), .OUT(out_shifted), .PD(pd), .IBIAS(ibias), .VDD(vdd), .VSS(vss)
    );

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
            if (!finite(out) || !finite(out_shifted) || !finite(dut.supply_current)
                || $isunknown(dut.active) || $isunknown(shifted.active))
                $fatal(1, "rrbuf_tb: at %0.1f ns: unknown output (OUT %f, shifted %f)", $realtime, out, out_shifted);
            #1.0;
        end
    end

    // steepest rise and fall of OUT in a window
    real slope_max;
    real slope_min;
    real previous;
    initial begin
        previous = 0.0;
        slope_max = 0.0;
        slope_min = 0.0;
        #0.5;
        forever begin
            slope_max = (out - previous) / 1.0e-9 > slope_max ? (out - previous) / 1.0e-9 : slope_max;
            slope_min = (out - previous) / 1.0e-9 < slope_min ? (out - previous) / 1.0e-9 : slope_min;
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
        slope_max = 0.0;
        slope_min = 0.0;
    endtask

    initial begin : stimulus
        real start;
        real expected;

        checks = 0;
        vdd = 0.0;
        vss = 0.0;
        inp = 1.5;
        ibias = 5e-6;
        pd = 1'bx;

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
        check(near(slope_max, expected, 0.02 * expected),
              $sformatf("rising slew %g V/s, expected %g", slope_max, expected));
        check(last_outside - start < 2000.0, $sformatf("rising settling %0.1f ns", last_outside - start));

        step_to(0.2);
        start = $realtime;
        #5000;
        expected = -SLEW_FALL / MILLER_F;
        check(near(slope_min, expected, 0.02 * -expected),
              $sformatf("falling slew %g V/s, expected %g", slope_min, expected));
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

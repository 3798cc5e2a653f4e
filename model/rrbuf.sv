// rrbuf real-number model for chip simulations.
// The input pairs are a transconductance that follows the input common mode
// from a table. Their current, limited to the summing stage's slew currents,
// charges the Miller capacitance, and the summing and output stages follow as a
// second pole and a short delay, with OUT clamped to the swing limits into the
// load. Every figure comes from the parameter file that the model bench writes
// for one corner.

`timescale 1ns / 1ps

module rrbuf #(
    parameter PARAMETERS = "rrbuf.par",
    parameter real STEP_NS = 1.0,
    // the ADC load, which OUT relaxes into while the buffer is off
    parameter real LOAD_OHM = 10.0e3,
    parameter real LOAD_F = 10.0e-12,
    // each pair's own offset (V) for mismatch runs; the buffer's offset is their gm-weighted mean
    parameter real VOS_N = 0.0,
    parameter real VOS_P = 0.0
) (
    input  real  INP,
    input  real  INN,
    output real  OUT,
    input  logic PD,
    input  real  IBIAS,
    input  real  VDD,
    input  real  VSS
);

    localparam int POINTS_MAX = 512;
    localparam int DELAY_MAX = 64;
    localparam real PI = 3.14159265358979;
    localparam real IBIAS_NOMINAL = 5.0e-6;

    // below this supply the model stops driving; the IP is specified from 2.5 V
    localparam real SUPPLY_MIN = 2.0;

    // table columns
    localparam logic [2:0] GM_N = 0;
    localparam logic [2:0] GM_P = 1;
    localparam logic [2:0] VOS = 2;
    localparam logic [2:0] SLEW_RISE = 3;
    localparam logic [2:0] SLEW_FALL = 4;

    // parameter file
    real vdd_table;
    real miller_f;
    real pole_hz;
    real delay_s;
    real top_v;
    real bottom_v;
    real supply_a;
    real vcm_point [POINTS_MAX];
    real curve [POINTS_MAX][5];
    int points;

    // state
    real miller_v;
    real lag_v;
    real line_v [DELAY_MAX];
    int line_head;
    int delay_steps;
    // read by testbenches through the hierarchy
    /* verilator lint_off UNUSEDSIGNAL */
    real supply_current;
    real pole_step;
    real load_step;
    logic active;
    /* verilator lint_on UNUSEDSIGNAL */
    logic warned;

    function real limit(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // The table was taken at one supply. A common mode is looked up by its
    // distance from the nearer rail, because the current switches are placed
    // from the rails. The search starts from the last step's segment.
    int segment;
    real weight;

    task locate(input real vcm);
        real key;
        real span;
        span = VDD - VSS;
        key = vcm - VSS;
        if (key > span / 2.0) key = vdd_table - (span - key);
        key = limit(key, vcm_point[0], vcm_point[points - 1]);
        while (segment > 0 && vcm_point[segment] > key) segment = segment - 1;
        while (segment < points - 2 && vcm_point[segment + 1] < key) segment = segment + 1;
        weight = (key - vcm_point[segment]) / (vcm_point[segment + 1] - vcm_point[segment]);
    endtask

    function real lookup(input logic [2:0] column);
        return curve[segment][column] + weight * (curve[segment + 1][column] - curve[segment][column]);
    endfunction

    // parameter file
    initial begin : read_parameters
        int channel;
        int count;
        string line;
        string key;
        real value [6];
        int found;

        points = 0;
        found = 0;
        channel = $fopen(PARAMETERS, "r");
        if (channel == 0) $fatal(1, "rrbuf: cannot open the parameter file %s", PARAMETERS);
        while (!$feof(channel)) begin
            if ($fgets(line, channel) == 0) break;
            count = $sscanf(line, "%s %f %f %f %f %f %f", key,
                            value[0], value[1], value[2], value[3], value[4], value[5]);
            if (count < 1 || key.substr(0, 0) == "#") continue;
            if (key == "point") begin
                if (count != 7) $fatal(1, "rrbuf: %s: a point needs six numbers: %s", PARAMETERS, line);
                if (points == POINTS_MAX) $fatal(1, "rrbuf: %s: more than %0d points", PARAMETERS, POINTS_MAX);
                if (points > 0 && !(value[0] > vcm_point[points - 1]))
                    $fatal(1, "rrbuf: %s: common modes must rise: %s", PARAMETERS, line);
                // a zero gm sum would turn the offset weighting into NaN
                if (!(value[1] + value[2] > 0.0) || !(value[4] > 0.0) || !(value[5] > 0.0))
                    $fatal(1, "rrbuf: %s: gm sum and slew currents must be positive: %s", PARAMETERS, line);
                vcm_point[points] = value[0];
                for (int column = 0; column < 5; column++) curve[points][column] = value[column + 1];
                points = points + 1;
            end else begin
                if (count != 2) $fatal(1, "rrbuf: %s: %s needs one number: %s", PARAMETERS, key, line);
                if (key == "vdd") vdd_table = value[0];
                else if (key == "miller_f") miller_f = value[0];
                else if (key == "pole_hz") pole_hz = value[0];
                else if (key == "delay_s") delay_s = value[0];
                else if (key == "top_v") top_v = value[0];
                else if (key == "bottom_v") bottom_v = value[0];
                else if (key == "supply_a") supply_a = value[0];
                else $fatal(1, "rrbuf: %s: unknown key %s", PARAMETERS, key);
                found = found + 1;
            end
        end
        $fclose(channel);
        if (found != 7) $fatal(1, "rrbuf: %s: %0d of the 7 scalar keys", PARAMETERS, found);
        if (points < 2) $fatal(1, "rrbuf: %s: fewer than two table points", PARAMETERS);
        if (!(miller_f > 0.0) || !(pole_hz > 0.0) || delay_s < 0.0)
            $fatal(1, "rrbuf: %s: miller_f and pole_hz must be positive, delay_s not negative", PARAMETERS);
        pole_step = 1.0 - $exp(-2.0 * PI * pole_hz * STEP_NS * 1.0e-9);
        load_step = 1.0 - $exp(-STEP_NS * 1.0e-9 / (LOAD_OHM * LOAD_F));
        delay_steps = int'(delay_s / (STEP_NS * 1.0e-9));
        if (delay_steps >= DELAY_MAX) $fatal(1, "rrbuf: %s: delay of %0d steps", PARAMETERS, delay_steps);
    end

    initial begin
        OUT = 0.0;
        miller_v = 0.0;
        lag_v = 0.0;
        line_head = 0;
        segment = 0;
        weight = 0.0;
        supply_current = 0.0;
        active = 1'b0;
        warned = 1'b0;
        for (int index = 0; index < DELAY_MAX; index++) line_v[index] = 0.0;
    end

    // one fixed step
    always #(STEP_NS) begin : step
        real dt;
        real bias;
        real root;
        real gm_n;
        real gm_p;
        real offset;
        real current;
        real high;
        real low;

        dt = STEP_NS * 1.0e-9;
        bias = IBIAS / IBIAS_NOMINAL;
        high = VDD - top_v;
        low = VSS + bottom_v;

        if (PD !== 1'b0 && PD !== 1'b1 && !warned) begin
            $warning("rrbuf: PD is %b; the model stays off until it is driven", PD);
            warned = 1'b1;
        end

        // off: PD asserted or unknown, supply below the bias block's minimum, or no bias
        if (PD !== 1'b0 || VDD - VSS < SUPPLY_MIN || bias < 0.2) begin
            OUT = OUT + ((VDD + VSS) / 2.0 - OUT) * load_step;
            miller_v = OUT;
            lag_v = OUT;
            for (int index = 0; index < DELAY_MAX; index++) line_v[index] = OUT;
            supply_current = 0.0;
            active = 1'b0;
        end else begin
            // input pairs
            root = $sqrt(bias);
            locate((INP + INN) / 2.0);
            gm_n = lookup(GM_N) * root;
            gm_p = lookup(GM_P) * root;
            offset = lookup(VOS) + (gm_n * VOS_N + gm_p * VOS_P) / (gm_n + gm_p);
            current = (gm_n + gm_p) * (INP - INN - offset);

            // slew limits of the summing stage
            current = limit(current, -lookup(SLEW_FALL) * bias, lookup(SLEW_RISE) * bias);

            // Miller integrator, held inside the swing limits
            miller_v = limit(miller_v + current / miller_f * dt, low, high);

            // second pole and delay of the summing and output stages
            lag_v = lag_v + (miller_v - lag_v) * pole_step;
            line_v[line_head] = lag_v;
            OUT = limit(line_v[(line_head + DELAY_MAX - delay_steps) % DELAY_MAX], low, high);
            line_head = (line_head + 1) % DELAY_MAX;

            supply_current = supply_a * bias;
            active = 1'b1;
        end
    end

endmodule

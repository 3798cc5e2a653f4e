// rrbuf real-number model for chip simulations.
// The input pairs are a transconductance that follows the input common mode
// from a table. Their current, limited to the summing stage's slew currents,
// charges the Miller capacitance, which leaks to give the DC gain. The output
// stage drives OUT as a node of its own towards the delayed Miller voltage, into
// the load and the ADC's sampling capacitor, and its class-AB pair grows its
// current beyond the square-law knee, so a sampling kick is pulled back through
// the output pole. Every
// figure comes from the parameter files that the model bench writes for one
// corner, one for full power and one for LP.

`timescale 1ns / 1ps

module rrbuf #(
    parameter PARAMETERS = "rrbuf.par",
    // LP parameter file; with none, asserting LP stops the simulation
    parameter PARAMETERS_LP = "",
    parameter real STEP_NS = 1.0,
    // the ADC load to mid-supply
    parameter real LOAD_OHM = 10.0e3,
    parameter real LOAD_F = 10.0e-12,
    // each pair's own offset (V) for mismatch runs; the buffer's offset is their gm-weighted mean
    parameter real VOS_N = 0.0,
    parameter real VOS_P = 0.0,
    // input noise from the parameter file's densities, off unless NOISE is set
    parameter bit NOISE = 1'b0,
    parameter int SEED = 1
) (
    input  real  INP,
    input  real  INN,
    output real  OUT,
    // high while the buffer drives OUT; low in power-down, where OUT only relaxes into the load
    output logic OUT_EN,
    input  logic PD,
    input  logic LP,
    input  real  IBIAS,
    input  real  VDD,
    input  real  VSS,
    // the ADC's sampling capacitor on OUT (0 while its switch is open), and its
    // voltage when the switch closes
    input  real  SAMPLE_F,
    input  real  SAMPLE_V
);

    localparam int POINTS_MAX = 512;
    localparam int DELAY_MAX = 64;
    localparam int KEYS = 12;
    localparam real PI = 3.14159265358979;
    localparam real IBIAS_NOMINAL = 5.0e-6;
    // the load of the block benches that the drive is fitted with
    localparam real BENCH_LOAD_F = 10.0e-12;

    // below this supply the model stops driving; the IP is specified from 2.5 V
    localparam real SUPPLY_MIN = 2.0;

    // table columns
    localparam logic [2:0] GM_N = 0;
    localparam logic [2:0] GM_P = 1;
    localparam logic [2:0] VOS = 2;
    localparam logic [2:0] SLEW_RISE = 3;
    localparam logic [2:0] SLEW_FALL = 4;

    // flicker noise: one-pole sources a decade apart
    localparam int FLICKER_POLES = 6;
    localparam real FLICKER_LOW_HZ = 1.0;

    // parameter files, index 0 full power, 1 LP
    real vdd_table [2];
    real miller_f [2];
    real pole_hz [2];
    real delay_s [2];
    real own_f [2];
    real top_v [2];
    real bottom_v [2];
    real supply_a [2];
    real gain_db [2];
    real quiescent_a [2];
    real white_v [2];
    real flicker_v [2];
    real vcm_point [2][POINTS_MAX];
    real curve [2][POINTS_MAX][5];
    int points [2];
    bit has_lp;

    // state
    real miller_v;
    real command_line [DELAY_MAX];
    int line_head;
    real connected_f;
    real flicker_state [FLICKER_POLES];
    // the generator's own state, which Verilator's lint does not see used
    /* verilator lint_off UNUSEDSIGNAL */
    int seed;
    /* verilator lint_on UNUSEDSIGNAL */
    // read by testbenches through the hierarchy
    /* verilator lint_off UNUSEDSIGNAL */
    real supply_current;
    real drive_current;
    real noise_v;
    logic active;
    /* verilator lint_on UNUSEDSIGNAL */
    logic warned;
    bit mode;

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
        if (key > span / 2.0) key = vdd_table[mode] - (span - key);
        key = limit(key, vcm_point[mode][0], vcm_point[mode][points[mode] - 1]);
        if (segment > points[mode] - 2) segment = points[mode] - 2;
        while (segment > 0 && vcm_point[mode][segment] > key) segment = segment - 1;
        while (segment < points[mode] - 2 && vcm_point[mode][segment + 1] < key) segment = segment + 1;
        weight = (key - vcm_point[mode][segment]) / (vcm_point[mode][segment + 1] - vcm_point[mode][segment]);
    endtask

    function real lookup(input logic [2:0] column);
        return curve[mode][segment][column]
            + weight * (curve[mode][segment + 1][column] - curve[mode][segment][column]);
    endfunction

    task read_file(input string path, input bit index);
        int channel;
        int count;
        string line;
        string key;
        real value [6];
        int found;

        points[index] = 0;
        found = 0;
        channel = $fopen(path, "r");
        if (channel == 0) $fatal(1, "rrbuf: cannot open the parameter file %s", path);
        while (!$feof(channel)) begin
            if ($fgets(line, channel) == 0) break;
            count = $sscanf(line, "%s %f %f %f %f %f %f", key,
                            value[0], value[1], value[2], value[3], value[4], value[5]);
            if (count < 1 || key.substr(0, 0) == "#") continue;
            if (key == "point") begin
                if (count != 7) $fatal(1, "rrbuf: %s: a point needs six numbers: %s", path, line);
                if (points[index] == POINTS_MAX) $fatal(1, "rrbuf: %s: more than %0d points", path, POINTS_MAX);
                if (points[index] > 0 && !(value[0] > vcm_point[index][points[index] - 1]))
                    $fatal(1, "rrbuf: %s: common modes must rise: %s", path, line);
                // a zero gm sum would turn the offset weighting into NaN
                if (!(value[1] + value[2] > 0.0) || !(value[4] > 0.0) || !(value[5] > 0.0))
                    $fatal(1, "rrbuf: %s: gm sum and slew currents must be positive: %s", path, line);
                vcm_point[index][points[index]] = value[0];
                for (int column = 0; column < 5; column++) curve[index][points[index]][column] = value[column + 1];
                points[index] = points[index] + 1;
            end else begin
                if (count != 2) $fatal(1, "rrbuf: %s: %s needs one number: %s", path, key, line);
                if (key == "vdd") vdd_table[index] = value[0];
                else if (key == "miller_f") miller_f[index] = value[0];
                else if (key == "pole_hz") pole_hz[index] = value[0];
                else if (key == "delay_s") delay_s[index] = value[0];
                else if (key == "own_f") own_f[index] = value[0];
                else if (key == "top_v") top_v[index] = value[0];
                else if (key == "bottom_v") bottom_v[index] = value[0];
                else if (key == "supply_a") supply_a[index] = value[0];
                else if (key == "gain_db") gain_db[index] = value[0];
                else if (key == "quiescent_a") quiescent_a[index] = value[0];
                else if (key == "white_v") white_v[index] = value[0];
                else if (key == "flicker_v") flicker_v[index] = value[0];
                else $fatal(1, "rrbuf: %s: unknown key %s", path, key);
                found = found + 1;
            end
        end
        $fclose(channel);
        if (found != KEYS) $fatal(1, "rrbuf: %s: %0d of the %0d scalar keys", path, found, KEYS);
        if (points[index] < 2) $fatal(1, "rrbuf: %s: fewer than two table points", path);
        if (!(miller_f[index] > 0.0) || !(pole_hz[index] > 0.0) || delay_s[index] < 0.0
            || !(quiescent_a[index] > 0.0) || !(gain_db[index] > 0.0) || !(own_f[index] > 0.0)
            || white_v[index] < 0.0 || flicker_v[index] < 0.0)
            $fatal(1, "rrbuf: %s: miller_f, pole_hz, own_f, quiescent_a and gain_db must be positive, delay_s and the noise densities not negative", path);
        if (int'(delay_s[index] / (STEP_NS * 1.0e-9)) >= DELAY_MAX - 2)
            $fatal(1, "rrbuf: %s: delay of more than %0d steps", path, DELAY_MAX - 1);
    endtask

    initial begin
        read_file(PARAMETERS, 1'b0);
        has_lp = PARAMETERS_LP != "";
        if (has_lp) read_file(PARAMETERS_LP, 1'b1);
    end

    initial begin
        OUT = 0.0;
        OUT_EN = 1'b0;
        miller_v = 0.0;
        line_head = 0;
        connected_f = 0.0;
        segment = 0;
        weight = 0.0;
        supply_current = 0.0;
        drive_current = 0.0;
        noise_v = 0.0;
        active = 1'b0;
        warned = 1'b0;
        mode = 1'b0;
        seed = SEED;
        for (int index = 0; index < DELAY_MAX; index++) command_line[index] = 0.0;
        for (int index = 0; index < FLICKER_POLES; index++) flicker_state[index] = 0.0;
    end

    // unit normal sample from the seeded generator
    function real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // White density over the step's Nyquist band, plus a 1/f part from one-pole
    // sources whose variances fall as their poles rise, scaled to flicker_v at 1 kHz.
    function real input_noise();
        real dt;
        real sum;
        real norm;
        real pole;
        real decay;
        dt = STEP_NS * 1.0e-9;
        sum = white_v[mode] * $sqrt(1.0 / (2.0 * dt)) * normal();
        norm = 0.0;
        for (int index = 0; index < FLICKER_POLES; index++) begin
            pole = FLICKER_LOW_HZ * (10.0 ** index);
            norm = norm + (1.0 / pole) / (1.0 + (1.0e3 / pole) ** 2);
        end
        for (int index = 0; index < FLICKER_POLES; index++) begin
            pole = FLICKER_LOW_HZ * (10.0 ** index);
            decay = $exp(-2.0 * PI * pole * dt);
            // a one-pole source of density d at DC has variance d^2 pi pole / 2
            flicker_state[index] = flicker_state[index] * decay + $sqrt(1.0 - decay * decay)
                * flicker_v[mode] * $sqrt(1.0 / (pole * norm) * PI * pole / 2.0) * normal();
            sum = sum + flicker_state[index];
        end
        return sum;
    endfunction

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
        real middle;
        real node_f;
        real conductance;
        real delayed;
        real overdrive;
        int delay_steps;
        real steps;

        dt = STEP_NS * 1.0e-9;
        bias = IBIAS / IBIAS_NOMINAL;
        middle = (VDD + VSS) / 2.0;

        if ((PD !== 1'b0 && PD !== 1'b1 || LP !== 1'b0 && LP !== 1'b1) && !warned) begin
            $warning("rrbuf: PD is %b and LP %b; the model stays off until both are driven", PD, LP);
            warned = 1'b1;
        end
        if (LP === 1'b1 && !has_lp) $fatal(1, "rrbuf: LP asserted with no LP parameter file");
        mode = LP === 1'b1;
        high = VDD - top_v[mode];
        low = VSS + bottom_v[mode];

        // sampling capacitor: charge shared with the load and OUT's own capacitance as its switch closes
        if (SAMPLE_F > connected_f)
            OUT = (OUT * (LOAD_F + own_f[mode] + connected_f) + SAMPLE_V * (SAMPLE_F - connected_f))
                / (LOAD_F + own_f[mode] + SAMPLE_F);
        connected_f = SAMPLE_F < 0.0 ? 0.0 : SAMPLE_F;

        // off: PD asserted or unknown, supply below the bias block's minimum, or no bias
        if (PD !== 1'b0 || (LP !== 1'b0 && LP !== 1'b1) || VDD - VSS < SUPPLY_MIN || bias < 0.2) begin
            OUT = OUT + (middle - OUT) * (1.0 - $exp(-dt / (LOAD_OHM * (LOAD_F + connected_f))));
            miller_v = OUT;
            for (int index = 0; index < DELAY_MAX; index++) command_line[index] = OUT;
            supply_current = 0.0;
            drive_current = 0.0;
            active = 1'b0;
            OUT_EN = 1'b0;
        end else begin
            // input pairs
            root = $sqrt(bias);
            locate((INP + INN) / 2.0);
            gm_n = lookup(GM_N) * root;
            gm_p = lookup(GM_P) * root;
            offset = lookup(VOS) + (gm_n * VOS_N + gm_p * VOS_P) / (gm_n + gm_p);
            noise_v = NOISE ? input_noise() : 0.0;
            current = (gm_n + gm_p) * (INP - INN - offset + noise_v);

            // slew limits of the summing stage
            current = limit(current, -lookup(SLEW_FALL) * bias, lookup(SLEW_RISE) * bias);

            // Miller integrator, leaking to mid-supply for the DC gain, held inside the swing limits
            current = current - (gm_n + gm_p) / (10.0 ** (gain_db[mode] / 20.0)) * (miller_v - middle);
            miller_v = limit(miller_v + current / miller_f[mode] * dt, low, high);

            // Output stage: OUT follows the delayed Miller voltage at the conductance that
            // puts its pole at pole_hz with its own capacitance and the block benches' load
            // on OUT. Past four quiescent currents the class-AB pair runs one device alone,
            // on its square law. Holding the command over a step delays it by half a step,
            // which the delay line leaves out, and a fractional delay is interpolated.
            steps = delay_s[mode] / dt - 0.5;
            if (steps < 0.0) steps = 0.0;
            delay_steps = int'($floor(steps));
            command_line[line_head] = miller_v;
            delayed = (1.0 - (steps - delay_steps)) * command_line[(line_head + DELAY_MAX - delay_steps) % DELAY_MAX]
                + (steps - delay_steps) * command_line[(line_head + DELAY_MAX - delay_steps - 1) % DELAY_MAX];
            line_head = (line_head + 1) % DELAY_MAX;
            conductance = 2.0 * PI * pole_hz[mode] * (BENCH_LOAD_F + own_f[mode]) * root;
            overdrive = conductance * (delayed - OUT) / (4.0 * quiescent_a[mode] * bias);
            if (overdrive > 1.0) drive_current = quiescent_a[mode] * bias * (1.0 + overdrive) ** 2;
            else if (overdrive < -1.0) drive_current = -quiescent_a[mode] * bias * (1.0 - overdrive) ** 2;
            else drive_current = conductance * (delayed - OUT);

            // OUT over the step at the drive's secant conductance, with the load's own
            // current supplied at the present level
            node_f = LOAD_F + own_f[mode] + connected_f;
            if (overdrive > 1.0 || overdrive < -1.0) conductance = drive_current / (delayed - OUT);
            OUT = limit(OUT + (delayed - OUT) * (1.0 - $exp(-conductance * dt / node_f)), low, high);

            supply_current = supply_a[mode] * bias;
            active = 1'b1;
            OUT_EN = 1'b1;
        end
    end

endmodule

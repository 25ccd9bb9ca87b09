// Real-number model of kotrel_analog, the five analog blocks of the Kotrel ADC.
// At the falling edge of sample the two top plates hold the input through the
// track-and-hold's odd terms plus kT/C noise. Each rising edge of cmp_clk
// compares the two top plates, moved by charge sharing from the bottom plates
// that switched since the sampling instant, against the comparator's offset and
// input noise, and cmp then holds the decision as the SR latch does.

`timescale 1ns / 1ps

module kotrel_model #(
    parameter realtime DECISION_DELAY = 5.0
) (
    input  real        inp,
    input  real        inn,
    input  logic       sample,
    input  logic       cmp_clk,
    input  logic [9:0] dac_p,
    input  logic [9:0] dac_n,
    output logic       cmp,
    input  real        vdd,
    input  real        vref,
    input  real        vss
);

    localparam int BITS = 10;

    // Parameters from the block benches, read from +model_params=FILE.
    // Capacitances in fF, voltages in V.
    real cap_p [BITS];            // p-side bit capacitances, bit 9 = 512 units
    real cap_n [BITS];
    real dummy_p, dummy_n;          // the dummy unit of each side
    real parasitic_p, parasitic_n;  // top-plate parasitic of each side
    real gain, cubic, quintic;  // held d(x) = gain x + cubic x^3 + quintic x^5
    real sampling_noise;     // kT/C of both sides, differential rms
    real comparator_noise;   // input-referred rms at each decision
    real comparator_offset;  // input difference at which the decision flips
    real mim_sigma;          // relative sigma of one DAC unit
    integer mismatch_seed;        // 0 keeps the nominal capacitances
    integer noise_seed;

    // total capacitance on each top plate
    real total_p, total_n;

    // state at the sampling instant
    real held;
    logic [9:0] sampled_p, sampled_n;
    integer sampling_draw, comparator_draw;

    // A standard normal draw. $dist_normal returns an integer, so we draw in
    // millionths. Icarus takes inout arguments on tasks only.
    task automatic normal(inout integer seed, output real value);
        value = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endtask

    // parameter file: one "name value" a line, '#' starts a comment line
    localparam int COUNT = 33;  // 20 bits, 2 dummies, 2 parasitics and 9 others
    string names [COUNT];
    real values [COUNT];
    integer read_count;
    string params_path;

    task automatic read_parameters;
        string name, line;
        integer file, status;
        real value;

        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "kotrel_model: no +model_params=FILE");
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "kotrel_model: cannot open %s", params_path);
        read_count = 0;
        while ($fgets(line, file)) begin
            status = $sscanf(line, "%s %f", name, value);
            if (status <= 0 || name.substr(0, 0) == "#")
                continue;
            if (status != 2)
                $fatal(1, "kotrel_model: unreadable line in %s: %s", params_path, line);
            for (int seen = 0; seen < read_count; seen++)
                if (names[seen] == name)
                    $fatal(1, "kotrel_model: %s is set twice in %s", name, params_path);
            if (read_count == COUNT)
                $fatal(1, "kotrel_model: %s sets more than %0d parameters", params_path, COUNT);
            names[read_count] = name;
            values[read_count] = value;
            read_count = read_count + 1;
        end
        $fclose(file);
        if (read_count != COUNT)
            $fatal(1, "kotrel_model: %s sets %0d parameters, not %0d", params_path, read_count, COUNT);
    endtask

    // With all COUNT names distinct and each one looked up here, an unknown
    // name leaves a known one missing, which fails.
    function automatic real parameter_value(input string name);
        for (int seen = 0; seen < COUNT; seen++)
            if (names[seen] == name)
                return values[seen];
        $fatal(1, "kotrel_model: %s does not set %s", params_path, name);
        return 0.0;
    endfunction

    // Each bit is 2^k units, and each unit gets its own draw, so a bit's
    // relative error shrinks with the root of its size.
    integer mismatch_state;

    task automatic unit_scale(input integer units, output real scale);
        real sum, deviation;
        sum = 0.0;
        for (int unit = 0; unit < units; unit++) begin
            normal(mismatch_state, deviation);
            sum = sum + 1.0 + mim_sigma * deviation;
        end
        scale = sum / units;
    endtask

    initial begin
        real scale;

        read_parameters();
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            cap_p[bit_index] = parameter_value($sformatf("cap_p%0d", bit_index));
            cap_n[bit_index] = parameter_value($sformatf("cap_n%0d", bit_index));
        end
        dummy_p = parameter_value("dummy_p");
        dummy_n = parameter_value("dummy_n");
        parasitic_p = parameter_value("parasitic_p");
        parasitic_n = parameter_value("parasitic_n");
        gain = parameter_value("gain");
        cubic = parameter_value("cubic");
        quintic = parameter_value("quintic");
        sampling_noise = parameter_value("sampling_noise");
        comparator_noise = parameter_value("comparator_noise");
        comparator_offset = parameter_value("comparator_offset");
        mim_sigma = parameter_value("mim_sigma");
        mismatch_seed = $rtoi(parameter_value("mismatch_seed"));
        noise_seed = $rtoi(parameter_value("noise_seed"));

        if (mismatch_seed != 0 && mim_sigma > 0.0) begin
            mismatch_state = mismatch_seed;
            for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
                unit_scale(1 << bit_index, scale);
                cap_p[bit_index] = cap_p[bit_index] * scale;
                unit_scale(1 << bit_index, scale);
                cap_n[bit_index] = cap_n[bit_index] * scale;
            end
            unit_scale(1, scale);
            dummy_p = dummy_p * scale;
            unit_scale(1, scale);
            dummy_n = dummy_n * scale;
        end
        total_p = dummy_p + parasitic_p;
        total_n = dummy_n + parasitic_n;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            total_p = total_p + cap_p[bit_index];
            total_n = total_n + cap_n[bit_index];
        end

        // two streams, so that the comparator's draws do not depend on the sampling's
        sampling_draw = 2 * noise_seed + 1;
        comparator_draw = 2 * noise_seed + 2;
        cmp = 1'bx;
    end

    // held difference and the bottom plates at the sampling instant
    always @(negedge sample) begin
        real x, deviation;
        x = inp - inn;
        held = gain * x + cubic * x ** 3 + quintic * x ** 5;
        if (sampling_noise > 0.0) begin
            normal(sampling_draw, deviation);
            held = held + sampling_noise * deviation;
        end
        sampled_p = dac_p;
        sampled_n = dac_n;
    end

    // top_p - top_n: a bottom plate that rises by vref - vss lifts its own top plate
    function automatic real residue;
        real step_p, step_n, swing;
        swing = vref - vss;
        step_p = 0.0;
        step_n = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            step_p = step_p + cap_p[bit_index] * swing * (real'(dac_p[bit_index]) - real'(sampled_p[bit_index]));
            step_n = step_n + cap_n[bit_index] * swing * (real'(dac_n[bit_index]) - real'(sampled_n[bit_index]));
        end
        residue = held + step_p / total_p - step_n / total_n;
    endfunction

    // decision, held until the next one
    always @(posedge cmp_clk) begin
        real difference, deviation;
        difference = residue() - comparator_offset;
        if (comparator_noise > 0.0) begin
            normal(comparator_draw, deviation);
            difference = difference + comparator_noise * deviation;
        end
        #(DECISION_DELAY) cmp = difference > 0.0;
    end

endmodule

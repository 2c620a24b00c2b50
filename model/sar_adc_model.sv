// Real-number model of the converter
`timescale 1ps/1ps

// This is a behavioural model for simulation only, never for synthesis. It
// wraps the sequencer rtl/sar_logic.sv unchanged and replaces the analog
// blocks by their equations:
//   held   = sample_gain * (x + sample_k3 * x^3) + kT/C noise,
//            x = v(t_smp_fall + logic_delay_s + sample_delay_s)
//   top    = held + sum_k weight[k][btrim] * (Vp_k - Vn_k) - (same sum at sampling)
//            where Vp_k, Vn_k are the bottom-plate voltages of the two halves
//            (vrefp when up, 0 when down, VCM when parked, so parked plates add 0)
//   cmp    = (top + offset(ctrim) + comparator noise >= 0)
//   offset(ctrim) = cmp_offset_v - (ctrim - cmp_offset_code) * cmp_trim_step_v
// A weight is the top-plate step per volt of bottom-plate step on one half.
//
// Thresholds are mid-rise: with the ideal defaults a DC input v gives
// floor(v / LSB) + 512 clipped to 0..1023, LSB = 2 vrefp / 1024, so the
// transition into code c lies exactly at (c - 512) LSB and v = 0 gives 512.
// A difference of exactly zero decides high, so tm = 01 with no offset gives
// 512; a trip point a fraction of an LSB above zero gives 511.
module sar_adc_model #(
    parameter bit NOISE = 1'b0,
    parameter int SEED = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] tm,
    input  logic [4:0] ctrim_in,
    input  logic [2:0] btrim_in,
    output logic [9:0] data,
    output logic       valid,
    output logic       smp,
    output logic       lrst,
    output logic       shrt,
    output logic       cclk,
    output logic [9:0] park,
    output logic [9:0] up,
    output logic [9:0] up_n,
    output logic [4:0] ctrim,
    output logic [2:0] btrim,
    output logic       cmp
);

    localparam int GROUPS = 10;
    localparam int BRIDGE_CODES = 8;
    localparam int INPUT_DC = 0;
    localparam int INPUT_SINE = 1;
    localparam int INPUT_RAMP = 2;
    localparam real PI = 3.14159265358979323846;

    // group names by capacitor index, 9..5 the MSB array, 4..1 the LSB array, 0 the dummy
    string group_name [0:GROUPS-1] = '{"d", "l0", "l1", "l2", "l3", "m0", "m1", "m2", "m3", "m4"};

    // parameters, ideal defaults
    real weight [0:GROUPS-1][0:BRIDGE_CODES-1];
    real vrefp_v = 1.0;
    real sample_gain = 1.0;
    real sample_delay_s = 0.0;
    real sample_k3 = 0.0;
    real logic_delay_s = 1.5e-9;
    real ktc_v_rms = 0.0;
    real cmp_offset_v = 0.0;
    real cmp_offset_code = 16.0;
    real cmp_trim_step_v = 0.0;
    real cmp_noise_v_rms = 0.0;
    bit  noise_on = NOISE;
    int  noise_seed = SEED;

    // input description
    int  input_kind = INPUT_DC;
    real input_dc = 0.0;
    real sine_amplitude = 0.0;
    real sine_frequency = 0.0;
    real sine_phase = 0.0;
    real sine_start = 0.0;
    real ramp_start = 0.0;
    real ramp_slope = 0.0;

    // state of the top plates
    real held = 0.0;
    real dac_at_sample = 0.0;
    real last_sample_time = 0.0;
    real last_input = 0.0;
    real last_difference = 0.0;

    initial begin
        for (int code = 0; code < BRIDGE_CODES; code++) begin
            for (int k = 1; k < GROUPS; k++)
                weight[k][code] = 2.0 ** (k - 1) / 512.0;
            weight[0][code] = 1.0 / 512.0;
        end
        cmp = 1'b0;
    end

    sar_logic sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .tm(tm),
        .ctrim_in(ctrim_in),
        .btrim_in(btrim_in),
        .cmp(cmp),
        .smp(smp),
        .lrst(lrst),
        .shrt(shrt),
        .cclk(cclk),
        .park(park),
        .up(up),
        .up_n(up_n),
        .ctrim(ctrim),
        .btrim(btrim),
        .data(data),
        .valid(valid)
    );

    // set the input
    task set_dc(input real differential_volts);
        input_kind = INPUT_DC;
        input_dc = differential_volts;
    endtask

    task set_sine(input real amplitude, input real frequency_hz, input real phase_rad, input real start_seconds);
        input_kind = INPUT_SINE;
        sine_amplitude = amplitude;
        sine_frequency = frequency_hz;
        sine_phase = phase_rad;
        sine_start = start_seconds;
    endtask

    task set_ramp(input real start_volts, input real volts_per_second);
        input_kind = INPUT_RAMP;
        ramp_start = start_volts;
        ramp_slope = volts_per_second;
    endtask

    function real input_at(input real seconds);
        case (input_kind)
            INPUT_SINE: input_at = sine_amplitude * $sin(2.0 * PI * sine_frequency * (seconds - sine_start) + sine_phase);
            INPUT_RAMP: input_at = ramp_start + ramp_slope * seconds;
            default:    input_at = input_dc;
        endcase
    endfunction

    // draw Gaussian noise
    // $random with a seed variable follows the algorithm of the language
    // standard, so a seed gives the same draws in every simulator.
    function real uniform();
        logic [31:0] bits;
        bits = $random(noise_seed);
        uniform = ($itor(bits[31:1]) + 0.5) / 2147483648.0;
    endfunction

    function real gaussian();
        real first, second;
        first = uniform();
        second = uniform();
        gaussian = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // sum the bottom-plate steps of both halves
    function real dac_sum();
        real total;
        real plate_p, plate_n;
        total = 0.0;
        for (int k = 0; k < GROUPS; k++) begin
            if (park[k] === 1'b0) begin
                plate_p = (up[k] === 1'b1) ? vrefp_v : 0.0;
                plate_n = (up_n[k] === 1'b1) ? vrefp_v : 0.0;
                total += weight[k][btrim] * (plate_p - plate_n);
            end
        end
        dac_sum = total;
    endfunction

    // sample the input when smp falls
    always @(negedge smp) begin
        if (rst_n === 1'b1) begin
            last_sample_time = $realtime * 1e-12 + logic_delay_s + sample_delay_s;
            last_input = input_at(last_sample_time);
            held = sample_gain * (last_input + sample_k3 * last_input ** 3);
            if (noise_on)
                held += ktc_v_rms * gaussian();
            dac_at_sample = dac_sum();
        end
    end

    // sample VCM when the short opens
    always @(negedge shrt) begin
        if (rst_n === 1'b1) begin
            held = 0.0;
            if (noise_on)
                held += ktc_v_rms * gaussian();
            dac_at_sample = dac_sum();
        end
    end

    // decide while cclk is high
    always @(posedge cclk) begin
        real offset;
        offset = cmp_offset_v - ($itor(ctrim) - cmp_offset_code) * cmp_trim_step_v;
        last_difference = held + dac_sum() - dac_at_sample + offset;
        if (noise_on)
            last_difference += cmp_noise_v_rms * gaussian();
        cmp <= (last_difference >= 0.0);
    end

    // read 'name value' lines
    // A weight name with a code suffix (weight_l3_b5) sets that bridge code,
    // one without it (weight_l3) sets every code.
    task automatic load_parameters(input string path);
        int file, count, line_number;
        string line, name, extra;
        real value;
        bit known;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar_adc_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            name = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "sar_adc_model: %s line %0d is not 'name value': %s", path, line_number, line);
            // Icarus compares strings in an if chain but not in a case statement.
            known = 1'b1;
            if (name == "vrefp_v") vrefp_v = value;
            else if (name == "sample_gain") sample_gain = value;
            else if (name == "sample_delay_s") sample_delay_s = value;
            else if (name == "sample_k3") sample_k3 = value;
            else if (name == "logic_delay_s") logic_delay_s = value;
            else if (name == "ktc_v_rms") ktc_v_rms = value;
            else if (name == "cmp_offset_v") cmp_offset_v = value;
            else if (name == "cmp_offset_code") cmp_offset_code = value;
            else if (name == "cmp_trim_step_v") cmp_trim_step_v = value;
            else if (name == "cmp_noise_v_rms") cmp_noise_v_rms = value;
            else if (name == "noise") noise_on = (value != 0.0);
            else if (name == "seed") noise_seed = $rtoi(value);
            else known = set_weight(name, value);
            if (!known)
                $fatal(1, "sar_adc_model: %s line %0d names no parameter: %s", path, line_number, name);
        end
        $fclose(file);
    endtask

    function automatic bit set_weight(input string name, input real value);
        set_weight = 1'b0;
        for (int k = 0; k < GROUPS; k++) begin
            if (name == {"weight_", group_name[k]}) begin
                for (int code = 0; code < BRIDGE_CODES; code++)
                    weight[k][code] = value;
                set_weight = 1'b1;
            end
            for (int code = 0; code < BRIDGE_CODES; code++) begin
                if (name == $sformatf("weight_%s_b%0d", group_name[k], code)) begin
                    weight[k][code] = value;
                    set_weight = 1'b1;
                end
            end
        end
    endfunction

endmodule

// Command-line driver of the model
`timescale 1ps/1ps

// Plusargs (times in seconds, volts differential):
//   +out=FILE            codes or transition levels are written here
//   +params=FILE         'name value' lines for load_parameters
//   +first_edge= +period= +reset_release=   clock and reset
//   +tm= +ctrim= +btrim=                     test pins
//   +noise= +seed=        override the noise switch and seed
//   +mode=convert        +conversions=N, input from +dc=, or +amplitude= +frequency=
//                        +phase= +start= (sine), or +ramp_start= +ramp_slope=
//   +mode=transitions    bisects the DC level of every transition from code 1 to 1023
//                        (+rollovers: 1, 16k - 1 to 16k + 1 and 1023 only) to
//                        +resolution= volts, from +low= upwards
module model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] tm = 2'b00;
    logic [4:0] ctrim_in = 5'd16;
    logic [2:0] btrim_in = 3'd3;
    wire  [9:0] data, park, up, up_n;
    wire  [4:0] ctrim;
    wire  [2:0] btrim;
    wire        valid, smp, lrst, shrt, cclk, cmp;

    real first_edge = 1.05e-9;
    real period = 1.0 / 65e6;
    real reset_release = 110e-9;
    string out_path, params_path, mode;
    int out_file;

    sar_adc_model model (
        .clk(clk), .rst_n(rst_n), .tm(tm), .ctrim_in(ctrim_in), .btrim_in(btrim_in),
        .data(data), .valid(valid), .smp(smp), .lrst(lrst), .shrt(shrt), .cclk(cclk),
        .park(park), .up(up), .up_n(up_n), .ctrim(ctrim), .btrim(btrim), .cmp(cmp)
    );

    // place every clock edge on its own time, so rounding to 1 ps never accumulates
    initial begin
        longint edge_ps;
        void'($value$plusargs("first_edge=%f", first_edge));
        void'($value$plusargs("period=%f", period));
        for (longint half = 0; ; half++) begin
            edge_ps = longint'(first_edge * 1e12 + half * period * 0.5e12 + 0.5);
            #(edge_ps - $time);
            clk = ~clk;
        end
    end

    initial begin
        void'($value$plusargs("reset_release=%f", reset_release));
        #(longint'(reset_release * 1e12 + 0.5));
        rst_n = 1'b1;
    end

    // run one conversion and return its code
    task automatic convert(output int code);
        @(posedge valid);
        #1;
        code = data;
    endtask

    // bisect transition levels on DC inputs, every one or those around the LSB-array rollovers
    task automatic transitions(input real low, input real resolution, input bit rollovers_only);
        real lower, upper, middle, step;
        int code;
        int targets [$];
        if (rollovers_only) begin
            targets.push_back(1);
            for (int k = 1; k < 64; k++) begin
                targets.push_back(16 * k - 1);
                targets.push_back(16 * k);
                targets.push_back(16 * k + 1);
            end
            targets.push_back(1023);
        end else begin
            for (int target = 1; target < 1024; target++)
                targets.push_back(target);
        end

        step = 4.0 * model.vrefp_v / 512.0;
        lower = low;
        model.set_dc(lower);
        convert(code);
        if (code != 0)
            $fatal(1, "model_tb: code %0d at the lowest level %g V, expected 0", code, lower);
        foreach (targets[index]) begin
            // find a level at or above the transition
            upper = lower + step;
            forever begin
                model.set_dc(upper);
                convert(code);
                if (code >= targets[index])
                    break;
                lower = upper;
                upper = upper + step;
                if (upper > 4.0 * model.vrefp_v)
                    $fatal(1, "model_tb: code %0d never reached", targets[index]);
            end
            while (upper - lower > resolution) begin
                middle = 0.5 * (lower + upper);
                model.set_dc(middle);
                convert(code);
                if (code >= targets[index])
                    upper = middle;
                else
                    lower = middle;
            end
            $fdisplay(out_file, "%0d %.12e", targets[index], 0.5 * (lower + upper));
        end
    endtask

    initial begin
        int value, conversions, code;
        real dc, amplitude, frequency, phase, start, ramp_start, ramp_slope, low, resolution;

        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: +out=FILE is required");
        if ($value$plusargs("params=%s", params_path))
            model.load_parameters(params_path);
        if ($value$plusargs("tm=%d", value)) tm = value;
        if ($value$plusargs("ctrim=%d", value)) ctrim_in = value;
        if ($value$plusargs("btrim=%d", value)) btrim_in = value;
        if ($value$plusargs("noise=%d", value)) model.noise_on = (value != 0);
        if ($value$plusargs("seed=%d", value)) model.noise_seed = value;
        if (!$value$plusargs("mode=%s", mode))
            mode = "convert";

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "model_tb: cannot write %s", out_path);

        if (mode == "transitions") begin
            low = -1.5 * model.vrefp_v;
            resolution = 1e-7;
            void'($value$plusargs("low=%f", low));
            void'($value$plusargs("resolution=%f", resolution));
            transitions(low, resolution, $test$plusargs("rollovers"));
        end else if (mode == "convert") begin
            conversions = 1;
            void'($value$plusargs("conversions=%d", conversions));
            if ($value$plusargs("dc=%f", dc))
                model.set_dc(dc);
            if ($value$plusargs("amplitude=%f", amplitude)) begin
                frequency = 0.0;
                phase = 0.0;
                start = 0.0;
                void'($value$plusargs("frequency=%f", frequency));
                void'($value$plusargs("phase=%f", phase));
                void'($value$plusargs("start=%f", start));
                model.set_sine(amplitude, frequency, phase, start);
            end
            if ($value$plusargs("ramp_start=%f", ramp_start)) begin
                ramp_slope = 0.0;
                void'($value$plusargs("ramp_slope=%f", ramp_slope));
                model.set_ramp(ramp_start, ramp_slope);
            end
            for (int index = 0; index < conversions; index++) begin
                convert(code);
                $fdisplay(out_file, "%0d %.12e %.12e", code, model.last_sample_time, model.last_input);
            end
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end

        $fclose(out_file);
        $finish;
    end

endmodule

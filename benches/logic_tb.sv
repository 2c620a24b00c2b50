// Sequencer testbench around the model
`timescale 1ps/1ps

module logic_tb;

    localparam int PERIOD_PS = 15385;
    localparam real LSB = 2.0 / 1024.0;
    localparam logic [1:0] TM_NORMAL = 2'b00;
    localparam logic [1:0] TM_OFFSET = 2'b01;
    localparam logic [1:0] TM_BRIDGE = 2'b10;
    localparam logic [1:0] TM_SPARE = 2'b11;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] tm = TM_NORMAL;
    logic [4:0] ctrim_in = 5'd16;
    logic [2:0] btrim_in = 3'd3;
    wire  [9:0] data, park, up, up_n;
    wire  [4:0] ctrim;
    wire  [2:0] btrim;
    wire        valid, smp, lrst, shrt, cclk, cmp;

    int failures = 0;
    int checks = 0;
    int reset_unknown = 0;
    int conversions = 0;
    bit in_reset = 1'b1;

    sar_adc_model model (
        .clk(clk), .rst_n(rst_n), .tm(tm), .ctrim_in(ctrim_in), .btrim_in(btrim_in),
        .data(data), .valid(valid), .smp(smp), .lrst(lrst), .shrt(shrt), .cclk(cclk),
        .park(park), .up(up), .up_n(up_n), .ctrim(ctrim), .btrim(btrim), .cmp(cmp)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    function automatic void check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endfunction

    function automatic int unknown_bits();
        logic [60:0] outputs;
        outputs = {data, valid, smp, lrst, shrt, cclk, park, up, up_n, ctrim, btrim};
        unknown_bits = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_bits++;
    endfunction

    function automatic int ideal_code(input real volts);
        real scaled;
        scaled = $floor(volts / LSB) + 512.0;
        if (scaled < 0.0) scaled = 0.0;
        if (scaled > 1023.0) scaled = 1023.0;
        ideal_code = $rtoi(scaled);
    endfunction

    // check the outputs that reset must force
    task automatic check_reset_state(input string where);
        int unknown;
        unknown = unknown_bits();
        if (unknown != 0)
            $display("FAIL at %0t ps: %0d unknown output bits %s", $time, unknown, where);
        reset_unknown += unknown;
        check(smp === 1'b0 && shrt === 1'b0 && cclk === 1'b0 && valid === 1'b0,
              {"switches open and valid low ", where});
        check(park === 10'h3ff && up === 10'd0 && up_n === 10'h3ff,
              {"every plate parked ", where});
        check(lrst === 1'b1, {"LSB node held in reset ", where});
    endtask

    // N half takes the complement of every plate that has left VCM
    always @(park or up or up_n) begin
        #1;
        if (!in_reset) begin
            for (int k = 0; k < 10; k++)
                if (park[k] === 1'b0)
                    check(up_n[k] === ~up[k], $sformatf("up_n[%0d] complements up[%0d]", k, k));
        end
    end

    // gated comparator clock rises and falls only with clk
    time last_clk_edge;
    always @(clk) last_clk_edge = $time;
    always @(cclk) begin
        #0;
        if (!in_reset)
            check($time == last_clk_edge && cclk === clk, "cclk changes only with clk");
    end

    // sampling switch and top-plate short never close together
    always @(smp or shrt) begin
        #1;
        if (!in_reset)
            check(!(smp === 1'b1 && shrt === 1'b1), "smp and shrt not both closed");
    end

    // count decisions and closures of each conversion
    int cclk_pulses = 0;
    int smp_cycles = 0;
    int shrt_cycles = 0;
    always @(posedge cclk) cclk_pulses++;
    always @(negedge clk) begin
        if (smp === 1'b1) smp_cycles++;
        if (shrt === 1'b1) shrt_cycles++;
    end

    // valid lasts one cycle
    int valid_cycles = 0;
    always @(posedge clk) begin
        #1;
        valid_cycles = (valid === 1'b1) ? valid_cycles + 1 : 0;
        if (!in_reset)
            check(valid_cycles <= 1, "valid lasts one cycle");
    end

    // wait for the next result and check what every conversion shares
    // It returns in cycle 12, before the edge that takes the next pins.
    task automatic next_result(input logic [1:0] mode, input int expected_pulses);
        @(posedge valid);
        #1;
        conversions++;
        check(!$isunknown(data), "data known at valid");
        check(cclk_pulses == expected_pulses,
              $sformatf("%0d comparator clocks in mode %b, expected %0d", cclk_pulses, mode, expected_pulses));
        if (mode == TM_OFFSET || mode == TM_BRIDGE)
            check(smp_cycles == 0 && shrt_cycles > 0, $sformatf("plates shorted, not sampled, in mode %b", mode));
        else
            check(smp_cycles > 0 && shrt_cycles == 0, $sformatf("input sampled, plates not shorted, in mode %b", mode));
    endtask

    task automatic clear_counts();
        cclk_pulses = 0;
        smp_cycles = 0;
        shrt_cycles = 0;
    endtask

    // pins for the next conversion, taken at its cycle 0
    task automatic set_pins(input logic [1:0] mode, input int trim, input int bridge_code);
        tm = mode;
        ctrim_in = trim[4:0];
        btrim_in = bridge_code[2:0];
        clear_counts();
    endtask

    // convert a DC input and compare with the ideal code
    task automatic convert_dc(input logic [1:0] mode, input real volts, input int expected);
        model.set_dc(volts);
        set_pins(mode, 16, 3);
        next_result(mode, 10);
        check(data == expected, $sformatf("mode %b, %.6f V: code %0d, expected %0d", mode, volts, data, expected));
        check(ctrim === 5'd16 && btrim === 3'd3, "trims registered");
    endtask

    // one tm = 10 conversion with a given bridge error and offset
    task automatic convert_bridge(input real error_volts, input real offset_volts, input int bridge_code);
        real lsb_array;
        logic expected_first, expected_second;
        lsb_array = 0.0;
        for (int k = 0; k < 5; k++)
            lsb_array += model.weight[k][bridge_code];
        model.weight[5][bridge_code] = lsb_array + error_volts / model.vrefp_v;
        model.cmp_offset_v = offset_volts;
        model.set_dc(0.3);
        set_pins(TM_BRIDGE, 16, bridge_code);
        next_result(TM_BRIDGE, 2);
        expected_first = (error_volts + offset_volts >= 0.0);
        expected_second = (offset_volts - error_volts >= 0.0);
        check(data[9] === expected_first && data[8] === expected_second && data[7:0] === 8'd0,
              $sformatf("bridge error %.2f mV, offset %.2f mV: data %b, expected %b%b00000000",
                        error_volts * 1e3, offset_volts * 1e3, data, expected_first, expected_second));
        check(btrim === bridge_code[2:0], "bridge code registered");
        model.weight[5][bridge_code] = model.weight[5][bridge_code] - error_volts / model.vrefp_v;
        model.cmp_offset_v = 0.0;
    endtask

    // watch the bridge switch map of one tm = 10 conversion
    task automatic check_bridge_map();
        // cycle 2: P side MSB unit up, the LSB array and dummy down
        @(posedge cclk);
        #1;
        check(park[5:0] === 6'd0 && up[5:0] === 6'b100000 && up_n[5:0] === 6'b011111 && park[9:6] === 4'hf,
              "bridge pattern of cycle 2");
        // cycle 3: polarities swapped
        @(posedge cclk);
        #1;
        check(park[5:0] === 6'd0 && up[5:0] === 6'b011111 && up_n[5:0] === 6'b100000,
              "bridge pattern of cycle 3");
        @(negedge clk);
        #1;
        @(negedge clk);
        #1;
        check(park === 10'h3ff, "plates parked after the bridge decisions");
    endtask

    int code_at_zero;
    real level;

    initial begin
        $display("logic bench: sequencer in the ideal model, %0d ps clock", PERIOD_PS);

        // reset test, outputs must be known while rst_n is low
        #(3 * PERIOD_PS);
        check_reset_state("during the power-on reset");
        $display("reset test: %0d unknown output bits", reset_unknown);

        set_pins(TM_NORMAL, 16, 3);
        model.set_dc(0.0);
        @(negedge clk);
        rst_n = 1'b1;
        in_reset = 1'b0;

        // normal conversions against the ideal code
        $display("normal conversions");
        convert_dc(TM_NORMAL, 0.0, 512);
        code_at_zero = data;
        for (int step = 0; step < 64; step++) begin
            level = ((step * 97) % 1024 - 512 + 0.5) * LSB;
            convert_dc(TM_NORMAL, level, ideal_code(level));
        end
        convert_dc(TM_NORMAL, -1.2, 0);
        convert_dc(TM_NORMAL, 1.2, 1023);
        convert_dc(TM_NORMAL, 511.5 * LSB, 1023);
        convert_dc(TM_NORMAL, -511.5 * LSB, 0);

        // offset mode ignores the input and gives the code of zero input
        $display("offset mode");
        convert_dc(TM_OFFSET, 0.5, code_at_zero);
        convert_dc(TM_OFFSET, -0.5, code_at_zero);
        model.cmp_offset_v = 3.3 * LSB;
        convert_dc(TM_NORMAL, 0.0, 515);
        convert_dc(TM_OFFSET, 0.25, 515);
        model.cmp_offset_v = 0.0;

        // spare mode converts as normal
        $display("spare test mode");
        for (int step = 0; step < 8; step++) begin
            level = ((step * 131) % 1024 - 512 + 0.5) * LSB;
            convert_dc(TM_SPARE, level, ideal_code(level));
        end

        // bridge mode in both polarities, with the offset cancelling
        $display("bridge mode");
        fork
            check_bridge_map();
            convert_bridge(2.0e-3, 0.0, 3);
        join
        convert_bridge(-2.0e-3, 0.0, 3);
        convert_bridge(1.0e-3, 4.0e-3, 0);
        convert_bridge(1.0e-3, -4.0e-3, 7);
        convert_bridge(-0.5e-3, 0.2e-3, 5);

        // test mode changed between conversions
        $display("test mode changes");
        convert_dc(TM_OFFSET, 0.7, code_at_zero);
        convert_dc(TM_NORMAL, 100.5 * LSB, 612);
        convert_bridge(-1.0e-3, 0.0, 2);
        convert_dc(TM_NORMAL, -200.5 * LSB, 311);
        convert_dc(TM_SPARE, 0.5 * LSB, 512);

        // test pins moved during a conversion wait for the next one
        $display("test pins moved during a conversion");
        model.set_dc(50.5 * LSB);
        set_pins(TM_NORMAL, 16, 3);
        repeat (6) @(posedge clk);
        tm = TM_OFFSET;
        ctrim_in = 5'd3;
        next_result(TM_NORMAL, 10);
        check(data == 562, $sformatf("code %0d with tm moved mid-conversion, expected 562", data));
        check(ctrim === 5'd16, "ctrim held for the conversion");
        clear_counts();
        model.set_dc(-20.5 * LSB);
        next_result(TM_OFFSET, 10);
        check(data == code_at_zero, $sformatf("code %0d after tm = 01 was taken, expected %0d", data, code_at_zero));
        check(ctrim === 5'd3, "ctrim taken at the next conversion");
        convert_dc(TM_NORMAL, -20.5 * LSB, 491);

        // reset in the middle of a conversion
        $display("reset during a conversion");
        model.set_dc(300.5 * LSB);
        set_pins(TM_NORMAL, 16, 3);
        repeat (6) @(posedge clk);
        #(PERIOD_PS / 4);
        rst_n = 1'b0;
        in_reset = 1'b1;
        #(PERIOD_PS / 4);
        check_reset_state("during a reset in a conversion");
        repeat (2) @(posedge clk);
        check_reset_state("two cycles into that reset");
        @(negedge clk);
        set_pins(TM_NORMAL, 16, 3);
        rst_n = 1'b1;
        in_reset = 1'b0;
        next_result(TM_NORMAL, 10);
        check(data == 812, $sformatf("first code after the reset %0d, expected 812", data));
        convert_dc(TM_NORMAL, -300.5 * LSB, 211);

        $display("%0d conversions, %0d checks", conversions, checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown);
        $finish;
    end

    // stop a bench that hangs
    initial begin
        #(400 * 13 * PERIOD_PS);
        $display("FAIL: the bench did not finish");
        $fatal(1, "logic bench timed out after 400 conversions");
    end

endmodule

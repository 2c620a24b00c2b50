// SAR conversion sequencer

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] tm,
    input  logic [4:0] ctrim_in,
    input  logic [2:0] btrim_in,
    input  logic       cmp,
    output logic       smp,
    output logic       lrst,
    output logic       shrt,
    output logic       cclk,
    output logic [9:0] park,
    output logic [9:0] up,
    output logic [9:0] up_n,
    output logic [4:0] ctrim,
    output logic [2:0] btrim,
    output logic [9:0] data,
    output logic       valid
);

    // Capacitor index 9..5 is the MSB array (16C to C), 4..1 the LSB array
    // (8C to C) and 0 the LSB dummy. The decision of bit k moves capacitor k.
    // up_n drives the N half and has its own flops to switch with up.
    localparam logic [3:0] LAST_CYCLE = 4'd12;
    localparam logic [1:0] TM_OFFSET = 2'b01;
    localparam logic [1:0] TM_BRIDGE = 2'b10;

    logic [3:0] cycle;
    logic [1:0] mode;
    logic       track;
    logic       short_plates;
    logic       hold;
    logic       compare;
    logic [9:0] bits;

    wire start = (cycle == LAST_CYCLE);
    wire mode_short = (tm == TM_OFFSET) || (tm == TM_BRIDGE);
    wire bridge = (mode == TM_BRIDGE);

    // count cycles and take the test inputs at cycle 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= LAST_CYCLE;
            mode         <= 2'b00;
            ctrim        <= 5'd0;
            btrim        <= 3'd0;
            track        <= 1'b0;
            short_plates <= 1'b0;
            lrst         <= 1'b1;
            data         <= 10'd0;
            valid        <= 1'b0;
        end else begin
            cycle <= start ? 4'd0 : cycle + 4'd1;
            lrst  <= start;
            valid <= (cycle == LAST_CYCLE - 4'd1);

            if (start) begin
                mode         <= tm;
                ctrim        <= ctrim_in;
                btrim        <= btrim_in;
                track        <= !mode_short;
                short_plates <= mode_short;
            end else if (cycle == 4'd1) begin
                track        <= 1'b0;
                short_plates <= 1'b0;
            end else if (cycle == 4'd0 && bridge) begin
                // The bridge pattern switches at the next falling edge, so
                // the short opens half a cycle earlier to keep its charge.
                short_plates <= 1'b0;
            end

            if (cycle == LAST_CYCLE - 4'd1)
                data <= bridge ? {bits[9:8], 8'd0} : bits;
        end
    end

    // register decisions and move capacitors on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold    <= 1'b0;
            compare <= 1'b0;
            bits    <= 10'd0;
            park    <= 10'h3ff;
            up      <= 10'd0;
            up_n    <= 10'h3ff;
        end else begin
            hold <= (cycle == 4'd1);

            if (bridge)
                compare <= (cycle == 4'd1) || (cycle == 4'd2);
            else
                compare <= (cycle >= 4'd1) && (cycle <= 4'd10);

            if (cycle >= 4'd2 && cycle <= 4'd11)
                bits[4'd11 - cycle] <= cmp;

            if (bridge) begin
                case (cycle)
                    4'd1: begin
                        park[5:0] <= 6'd0;
                        up[5:0]   <= 6'b100000;
                        up_n[5:0] <= 6'b011111;
                    end
                    4'd2: begin
                        up[5:0]   <= 6'b011111;
                        up_n[5:0] <= 6'b100000;
                    end
                    4'd3: park <= 10'h3ff;
                    default: ;
                endcase
            end else if (cycle >= 4'd2 && cycle <= 4'd10) begin
                park[4'd11 - cycle] <= 1'b0;
                up[4'd11 - cycle]   <= !cmp;
                up_n[4'd11 - cycle] <= cmp;
            end else if (cycle == 4'd11) begin
                park <= 10'h3ff;
            end
        end
    end

    // open the switches at the sampling instant
    assign smp  = track && !hold;
    assign shrt = short_plates && !hold;

    // gate the comparator clock, enable changes only while clk is low
    assign cclk = clk && compare;

endmodule

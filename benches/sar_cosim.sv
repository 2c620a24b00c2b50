// Sequencer inside ngspice
`timescale 1ps/1ps

module sar_cosim (
    input  logic [12:0] pins_in,
    output wire  [23:0] controls,
    output wire  [28:0] results
);

    // Outputs arrive 1.5 ns after the clock edge, the logic delay budget of
    // the DAC settling window. The gated comparator clock only passes one
    // gate, so it gets 0.3 ns. Each output port stays within 32 bits, the
    // widest port that d_cosim passes on correctly.
    localparam int DELAY_PS = 1500;
    localparam int CLOCK_DELAY_PS = 300;

    logic smp, lrst, shrt, cclk, valid;
    logic [9:0] park, up, up_n, data;
    logic [4:0] ctrim;
    logic [2:0] btrim;

    sar_logic sequencer (
        .clk(pins_in[0]),
        .rst_n(pins_in[1]),
        .tm(pins_in[3:2]),
        .ctrim_in(pins_in[8:4]),
        .btrim_in(pins_in[11:9]),
        .cmp(pins_in[12]),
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

    assign #(DELAY_PS) controls[23:4] = {up, park};
    assign #(CLOCK_DELAY_PS) controls[3] = cclk;
    assign #(DELAY_PS) controls[2:0] = {shrt, lrst, smp};
    assign #(DELAY_PS) results = {up_n, valid, data, btrim, ctrim};

endmodule

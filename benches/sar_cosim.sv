// Sequencer inside ngspice
`timescale 1ps/1ps

module sar_cosim (
    input  logic [12:0] pins_in,
    output wire  [23:0] controls,
    output wire  [28:0] results
);

    // Each output port stays within 32 bits, the widest port that d_cosim
    // passes on correctly. The harness adds the output delays outside, where
    // ngspice can take back an event when it rejects a time step.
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

    assign controls = {up, park, cclk, shrt, lrst, smp};
    assign results = {up_n, valid, data, btrim, ctrim};

endmodule

`timescale 1ns / 1ps

// Ports are packed into one input and one output vector because the co-simulation
// bridge maps a deck's node list onto the vectors most significant bit first, and
// into no more than 32 bits a port.
//
// The bench can offset the code that reaches the slice (+first_code=N) and ask
// for a stop once a number of codes are judged (+codes=N), so that a neighbour
// check runs three codes of March C- rather than eight.
module march_bist_cosim (
    input  logic [3:0]  inputs,
    output logic [18:0] outputs
);
    logic clk, rst_n, start, dout;
    assign {clk, rst_n, start, dout} = inputs;

    logic ce, we, din, done, busy;
    logic [3:0] addr;
    logic [2:0] code;
    logic [7:0] pass_map;

    march_bist #(.WIDTH(1)) bist (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
        .ce(ce), .we(we), .addr(addr), .din(din), .trim(code),
        .done(done), .pass_map(pass_map), .busy(busy)
    );

    int first_code = 0;
    int codes = 8;
    initial begin
        if (!$value$plusargs("first_code=%d", first_code))
            first_code = 0;
        if (!$value$plusargs("codes=%d", codes))
            codes = 8;
        if (first_code < 0 || first_code + codes > 8)
            $fatal(1, "codes %0d from %0d leave the trim range", codes, first_code);
    end

    logic [2:0] trim;
    logic finished;
    assign trim = code + first_code[2:0];
    assign finished = done || (busy && code == codes);

    assign outputs = {ce, we, addr, din, trim, finished, pass_map};
endmodule

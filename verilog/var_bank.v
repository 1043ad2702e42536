`timescale 1ns / 1ps

module var_bank #(
    parameter real ACCESS_NS = 6.0
) (
    input             clk,
    input             ce,
    input             we,
    input      [3:0]  addr,
    input      [15:0] din,
    input      [2:0]  trim,
    output reg [15:0] dout,
    inout             va,
    inout             vmax,
    inout             vss
);
    reg [15:0] words [0:15];
    reg [15:0] read_word;
    reg        read_open = 1'b0;
    reg        cycle_ce = 1'b0;
    realtime   trim_moved_at = -1.0;
    integer    index;
    event      read_started;

    // capture
    always @(posedge clk) begin
        cycle_ce = ce;
        if (ce !== 1'b0 && trim_moved_at == $realtime)
            dout = 16'bx;

        if (ce !== 1'b0 && we !== 1'b0) begin
            if (^addr === 1'bx) begin
                for (index = 0; index < 16; index = index + 1)
                    words[index] = 16'bx;
            end else if (ce === 1'b1 && we === 1'b1) begin
                words[addr] = din;
            end else begin
                words[addr] = 16'bx;
            end
        end

        if (ce !== 1'b0 && we !== 1'b1) begin
            if (ce === 1'b1 && we === 1'b0 && ^addr !== 1'bx && ^trim !== 1'bx
                    && trim_moved_at != $realtime)
                read_word = words[addr];
            else
                read_word = 16'bx;
            read_open = 1'b1;
            -> read_started;
        end
    end

    // A read captured while the previous one waits for its access time is lost, so ACCESS_NS
    // must stay below the clock period.
    always @(read_started) begin
        #(ACCESS_NS);
        dout = read_word;
        read_open = 1'b0;
    end

    // trim is static outside cycles that captured ce low
    always @(trim) begin
        trim_moved_at = $realtime;
        if (cycle_ce !== 1'b0 || read_open) begin
            read_word = 16'bx;
            dout = 16'bx;
        end
    end
endmodule

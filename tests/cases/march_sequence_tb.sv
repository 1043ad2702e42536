`timescale 1ns / 1ps

// prints every operation the self-test issues for code 0, as the memory captures it
module march_sequence_tb;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic dout = 1'b0;
    logic ce, we, din, done, busy;
    logic [3:0] addr;
    logic [2:0] trim;
    logic [7:0] pass_map;
    logic cells[16];

    march_bist #(.WIDTH(1)) bist (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
        .ce(ce), .we(we), .addr(addr), .din(din), .trim(trim),
        .done(done), .pass_map(pass_map), .busy(busy)
    );

    always #10 clk = !clk;

    always @(posedge clk) begin
        if (ce && trim == 3'd0)
            $display("op %0d %0d %0d", we, addr, din);
        if (ce && we)
            cells[addr] <= din;
        else if (ce)
            dout <= cells[addr];
    end

    initial begin
        #25 rst_n = 1'b1;
        #20 start = 1'b1;
        #20 start = 1'b0;
        wait (done);
        $display("pass_map %b", pass_map);
        $finish;
    end

    initial begin
        #2000000 $fatal(1, "the self-test did not finish");
    end
endmodule

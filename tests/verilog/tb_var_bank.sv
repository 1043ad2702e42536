`timescale 1ns / 1ps

module tb_var_bank;
    localparam real PERIOD_NS = 20.0;
    localparam real ACCESS_NS = 6.0;
    localparam logic [2:0] NOMINAL_CODE = 3'd4;

    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [15:0] din = 16'h0000;
    logic [2:0] trim = NOMINAL_CODE;
    wire [15:0] dout;
    wire va = 1'b1;
    wire vmax = 1'b1;
    wire vss = 1'b0;

    int failures = 0;
    int dout_changes = 0;

    always #(PERIOD_NS / 2) clk = !clk;

    always @(dout)
        dout_changes++;

    var_bank #(.ACCESS_NS(ACCESS_NS)) dut (
        .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .trim(trim), .dout(dout),
        .va(va), .vmax(vmax), .vss(vss)
    );

    function automatic logic [15:0] checkerboard(input int address);
        return address % 2 == 0 ? 16'h5555 : 16'hAAAA;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("tb: FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic expect_dout(input string what, input logic [15:0] word);
        if (dout !== word)
            fail($sformatf("%s: dout %h, expected %h", what, dout, word));
    endtask

    // inputs change at the falling edge, and the task returns 1 ns before the next one
    task automatic step(input logic enable, input logic write, input logic [3:0] address,
                        input logic [15:0] word);
        @(negedge clk);
        ce = enable;
        we = write;
        addr = address;
        din = word;
        @(posedge clk);
        #(PERIOD_NS / 2 - 1.0);
    endtask

    task automatic move_trim(input logic [2:0] code);
        trim = code;
        #0.5;
    endtask

    task automatic idle();
        step(1'b0, 1'b0, 4'd0, din);
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] word);
        step(1'b1, 1'b1, address, word);
    endtask

    task automatic read(input logic [3:0] address, input logic [15:0] word);
        step(1'b1, 1'b0, address, din);
        expect_dout($sformatf("read of word %0d", address), word);
    endtask

    // A read whose trim moves delay_ns after its capturing edge. The wait is started before the
    // clock's own, so that Icarus moves trim ahead of the capture when delay_ns is 0.
    task automatic read_with_trim_move(input logic [3:0] address, input real delay_ns);
        ce = 1'b1;
        we = 1'b0;
        addr = address;
        #(PERIOD_NS / 2 + 1.0 + delay_ns);
        trim = trim + 3'd1;
        #(PERIOD_NS / 2 - 1.0 - delay_ns);
        expect_dout($sformatf("trim moved %0.1f ns into a read", delay_ns), 16'hxxxx);
    endtask

    initial begin
        int changes;

        $timeformat(-9, 1, " ns", 0);

        // power-up
        repeat (2) idle();
        expect_dout("after power-up", 16'hxxxx);
        read(4'd5, 16'hxxxx);

        // checkerboard and its inverse
        for (int address = 0; address < 16; address++)
            write(address, checkerboard(address));
        for (int address = 0; address < 16; address++)
            read(address, checkerboard(address));
        for (int address = 0; address < 16; address++)
            write(address, ~checkerboard(address));
        for (int address = 0; address < 16; address++)
            read(address, ~checkerboard(address));

        // access time
        read(4'd0, 16'hAAAA);
        @(negedge clk);
        ce = 1'b1;
        we = 1'b0;
        addr = 4'd1;
        @(posedge clk);
        #(ACCESS_NS - 0.1);
        expect_dout("before the access time", 16'hAAAA);
        #0.2;
        expect_dout("after the access time", 16'h5555);

        // dout held across writes and ce-low cycles
        changes = dout_changes;
        write(4'd1, 16'h0F0F);
        write(4'd2, 16'hF0F0);
        idle();
        step(1'b0, 1'b1, 4'd3, 16'h1234);
        idle();
        expect_dout("held across writes and idle cycles", 16'h5555);
        if (dout_changes != changes)
            fail("dout moved outside a read");
        read(4'd3, 16'h5555);

        // read after write to the same word
        write(4'd1, 16'h0F0F);
        read(4'd1, 16'h0F0F);
        write(4'd7, 16'hC3A5);
        write(4'd7, 16'h3C5A);
        read(4'd7, 16'h3C5A);
        read(4'd2, 16'hF0F0);

        // trim moves in a ce-low cycle, also the one right after a read
        idle();
        move_trim(3'd2);
        read(4'd1, 16'h0F0F);
        idle();
        move_trim(NOMINAL_CODE);
        expect_dout("trim moved after a read", 16'h0F0F);
        read(4'd7, 16'h3C5A);

        // trim moves in a cycle that captured ce high
        read_with_trim_move(4'd1, 0.0);
        idle();
        move_trim(NOMINAL_CODE);
        read(4'd1, 16'h0F0F);
        read_with_trim_move(4'd1, 2.0);
        idle();
        move_trim(NOMINAL_CODE);
        read(4'd1, 16'h0F0F);
        read_with_trim_move(4'd7, 8.0);
        idle();
        move_trim(NOMINAL_CODE);
        read(4'd7, 16'h3C5A);
        write(4'd9, 16'h9999);
        move_trim(3'd6);
        expect_dout("trim moved in a write", 16'hxxxx);
        idle();
        move_trim(NOMINAL_CODE);
        read(4'd9, 16'h9999);
        move_trim(3'bx1x);
        idle();
        read(4'd9, 16'hxxxx);
        move_trim(NOMINAL_CODE);
        idle();
        read(4'd9, 16'h9999);

        // unknown control inputs
        step(1'bx, 1'b0, 4'd1, 16'h0000);
        expect_dout("read with ce unknown", 16'hxxxx);
        read(4'd1, 16'h0F0F);
        step(1'b1, 1'bx, 4'd1, 16'h0000);
        expect_dout("access with we unknown", 16'hxxxx);
        read(4'd7, 16'h3C5A);
        read(4'd1, 16'hxxxx);
        step(1'bx, 1'b1, 4'd7, 16'h0000);
        read(4'd2, 16'hF0F0);
        read(4'd7, 16'hxxxx);
        step(1'b1, 1'b0, 4'b10x0, 16'h0000);
        expect_dout("read with addr unknown", 16'hxxxx);
        read(4'd2, 16'hF0F0);
        write(4'b0x11, 16'h0000);
        for (int address = 0; address < 16; address++)
            read(address, 16'hxxxx);

        // the array recovers once written
        for (int address = 0; address < 16; address++)
            write(address, checkerboard(address));
        for (int address = 0; address < 16; address++)
            read(address, checkerboard(address));

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $finish;
    end

    initial begin
        #(PERIOD_NS * 1000);
        $fatal(1, "time-out");
    end
endmodule

`timescale 1ns / 1ps

module memory_model #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             ce,
    input  logic             we,
    input  logic [3:0]       addr,
    input  logic [WIDTH-1:0] din,
    input  logic [2:0]       trim,
    output logic [WIDTH-1:0] dout
);
    // fault settings, written by the testbench between runs
    logic [7:0] slow_codes;
    logic       stuck_on;
    logic [3:0] stuck_addr;
    int         stuck_bit;
    logic       stuck_value;
    logic       alias_on;
    logic [3:0] alias_from, alias_to;
    logic       rise_fault_on;
    logic [3:0] rise_fault_addr;
    int         rise_fault_bit;
    logic       late_fault_on;
    logic [2:0] late_fault_code;

    logic [WIDTH-1:0] cells[16];
    int accesses[8];
    int reads[8];
    int rule_violations;
    logic captured_ce;
    realtime trim_moved_at;

    initial begin
        slow_codes = 8'h00;
        stuck_on = 1'b0;
        alias_on = 1'b0;
        rise_fault_on = 1'b0;
        late_fault_on = 1'b0;
        rule_violations = 0;
        captured_ce = 1'b0;
        trim_moved_at = -1000.0;
        dout = 'x;
        clear_counts();
    end

    function automatic void clear_counts();
        for (int k = 0; k < 8; k++) begin
            accesses[k] = 0;
            reads[k] = 0;
        end
    endfunction

    function automatic logic [WIDTH-1:0] stored(input logic [3:0] a);
        logic [WIDTH-1:0] word;
        word = cells[a];
        if (stuck_on && a == stuck_addr)
            word[stuck_bit] = stuck_value;
        return word;
    endfunction

    function automatic void store(input logic [3:0] a, input logic [WIDTH-1:0] word);
        logic [WIDTH-1:0] next;
        next = word;
        if (rise_fault_on && a == rise_fault_addr && cells[a][rise_fault_bit] !== 1'b1)
            next[rise_fault_bit] = 1'b0;
        cells[a] = next;
    endfunction

    // a slow code fires sae before the bitline discharges, so every bit reads the precharged 1
    always @(posedge clk) begin
        captured_ce = ce;
        if (rst_n && ce) begin
            if ($realtime - trim_moved_at < 10.0)
                rule_violations++;
            accesses[trim]++;
            if (we) begin
                store(addr, din);
                if (alias_on && addr == alias_from)
                    store(alias_to, din);
            end else begin
                logic [WIDTH-1:0] word;
                reads[trim]++;
                word = stored(addr);
                if (slow_codes[trim])
                    word = '1;
                if (late_fault_on && trim == late_fault_code && reads[trim] == 80)
                    word = ~word;
                dout <= #1 'x;
                dout <= #6 word;
            end
        end
    end

    // trim may move only after an edge that captured ce low
    always @(trim) begin
        if (rst_n && $realtime > 0) begin
            if (captured_ce)
                rule_violations++;
            trim_moved_at = $realtime;
        end
    end
endmodule

module tb_march_bist;
    parameter int WIDTH = 1;
    localparam int CYCLES_PER_CODE = 161;
    localparam int CYCLES_TO_DONE = 8 * CYCLES_PER_CODE + 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic ce, we, done, busy;
    logic [3:0] addr;
    logic [WIDTH-1:0] din, dout;
    logic [2:0] trim;
    logic [7:0] pass_map;

    wire [WIDTH+19:0] outputs = {ce, we, addr, din, trim, done, pass_map, busy};

    int failures = 0;
    int unknown_outputs = 0;
    int cycles_to_done;

    always #10 clk = !clk;

    march_bist #(.WIDTH(WIDTH)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
        .ce(ce), .we(we), .addr(addr), .din(din), .trim(trim),
        .done(done), .pass_map(pass_map), .busy(busy)
    );

    memory_model #(.WIDTH(WIDTH)) memory (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we), .addr(addr),
        .din(din), .trim(trim), .dout(dout)
    );

    // unknown outputs, sampled at every falling edge from the first one in reset
    always @(negedge clk) begin
        if (^outputs === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs < 5)
                $display("tb: unknown output at %0t ns: %b %b %b %b %b %b %b %b", $time, ce, we, addr, din, trim, done, pass_map, busy);
        end
    end

    task automatic fail(input string what);
        failures++;
        $display("tb: FAIL %s", what);
    endtask

    task automatic clear_faults();
        memory.slow_codes = 8'h00;
        memory.stuck_on = 1'b0;
        memory.alias_on = 1'b0;
        memory.rise_fault_on = 1'b0;
        memory.late_fault_on = 1'b0;
    endtask

    task automatic run_march(input string name, input logic [7:0] expected);
        int violations_before;
        violations_before = memory.rule_violations;
        memory.clear_counts();

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (!busy || done)
            fail($sformatf("%s: busy %b done %b after start", name, busy, done));

        cycles_to_done = 1;
        while (!done && cycles_to_done < 3 * CYCLES_TO_DONE) begin
            @(negedge clk);
            cycles_to_done++;
        end

        if (!done)
            fail($sformatf("%s: no done", name));
        if (busy)
            fail($sformatf("%s: busy with done", name));
        if (pass_map !== expected)
            fail($sformatf("%s: pass map %b, expected %b", name, pass_map, expected));
        if (memory.rule_violations != violations_before)
            fail($sformatf("%s: trim moved outside a ce-low cycle", name));
        $display("tb: %s pass map %b in %0d cycles", name, pass_map, cycles_to_done);

        repeat (3) @(negedge clk);
        if (!done || pass_map !== expected)
            fail($sformatf("%s: result not held", name));
    endtask

    task automatic expect_accesses(input string name, input int code, input int count);
        if (memory.accesses[code] != count)
            fail($sformatf("%s: code %0d made %0d accesses, expected %0d",
                           name, code, memory.accesses[code], count));
    endtask

    initial begin
        // reset
        repeat (2) @(negedge clk);
        if (^outputs === 1'bx)
            fail("outputs unknown in reset");
        if (ce || busy || done || pass_map !== 8'h00)
            fail("reset values");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (ce || busy || done)
            fail("self-test ran without start");

        // fault-free memory
        clear_faults();
        run_march("clean", 8'b1111_1111);
        if (cycles_to_done != CYCLES_TO_DONE)
            fail($sformatf("clean: %0d cycles, expected %0d", cycles_to_done, CYCLES_TO_DONE));
        for (int k = 0; k < 8; k++)
            expect_accesses("clean", k, 160);

        // slow low codes: each stops one access after its first failing read
        clear_faults();
        memory.slow_codes = 8'b0000_0111;
        run_march("codes 0 to 2 slow", 8'b1111_1000);
        for (int k = 0; k < 3; k++)
            expect_accesses("codes 0 to 2 slow", k, 18);
        for (int k = 3; k < 8; k++)
            expect_accesses("codes 0 to 2 slow", k, 160);

        clear_faults();
        memory.slow_codes = 8'b0100_0100;
        run_march("codes 2 and 6 slow", 8'b1011_1011);

        clear_faults();
        memory.slow_codes = 8'b1000_0000;
        run_march("code 7 slow", 8'b0111_1111);

        // a failure on the last read of a code lands after the code has moved on
        clear_faults();
        memory.late_fault_on = 1'b1;
        memory.late_fault_code = 3'd3;
        run_march("last read of code 3", 8'b1111_0111);

        clear_faults();
        memory.late_fault_on = 1'b1;
        memory.late_fault_code = 3'd7;
        run_march("last read of code 7", 8'b0111_1111);

        // cell and decoder faults fail every code
        clear_faults();
        memory.stuck_on = 1'b1;
        memory.stuck_addr = 4'd9;
        memory.stuck_bit = WIDTH - 1;
        memory.stuck_value = 1'b0;
        run_march("stuck at 0", 8'b0000_0000);

        clear_faults();
        memory.stuck_on = 1'b1;
        memory.stuck_addr = 4'd0;
        memory.stuck_bit = 0;
        memory.stuck_value = 1'b1;
        run_march("stuck at 1", 8'b0000_0000);

        clear_faults();
        memory.alias_on = 1'b1;
        memory.alias_from = 4'd3;
        memory.alias_to = 4'd12;
        run_march("address alias up", 8'b0000_0000);

        clear_faults();
        memory.alias_on = 1'b1;
        memory.alias_from = 4'd12;
        memory.alias_to = 4'd3;
        run_march("address alias down", 8'b0000_0000);

        clear_faults();
        memory.rise_fault_on = 1'b1;
        memory.rise_fault_addr = 4'd6;
        memory.rise_fault_bit = 0;
        run_march("rising transition", 8'b0000_0000);

        // a second run after a reset starts clean
        clear_faults();
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        if (pass_map !== 8'h00 || done || busy || ce)
            fail("reset after a run");
        rst_n = 1'b1;
        run_march("clean after reset", 8'b1111_1111);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("tb: finished");
        $finish;
    end

    initial begin
        #(20 * 40 * CYCLES_TO_DONE);
        $display("tb: time-out");
        $fatal(1, "time-out");
    end
endmodule

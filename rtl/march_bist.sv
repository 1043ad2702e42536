`timescale 1ns / 1ps

// Every output is a flop, so a command set after edge E is captured by the
// memory at E+1 and its read data is compared here at E+2. A read's check
// therefore travels two stages (issue, flight) and carries its code, because
// the last reads of a code are judged after the code has stopped issuing.
module march_bist #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dout,
    output logic             ce,
    output logic             we,
    output logic [3:0]       addr,
    output logic [WIDTH-1:0] din,
    output logic [2:0]       trim,
    output logic             done,
    output logic [7:0]       pass_map,
    output logic             busy
);

    typedef enum logic [1:0] {
        IDLE,
        RUN,
        GAP,
        DRAIN
    } state_t;

    // elements: 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1), 4 down(r1,w0), 5 up(r0)
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    function automatic logic descends(input logic [2:0] element);
        descends = (element == 3'd3) || (element == 3'd4);
    endfunction

    function automatic logic has_pair(input logic [2:0] element);
        has_pair = (element != 3'd0) && (element != LAST_ELEMENT);
    endfunction

    function automatic logic read_value(input logic [2:0] element);
        read_value = (element == 3'd2) || (element == 3'd4);
    endfunction

    function automatic logic is_write(input logic [2:0] element, input logic second);
        is_write = (element == 3'd0) || second;
    endfunction

    function automatic logic op_value(input logic [2:0] element, input logic second);
        if (element == 3'd0)
            op_value = 1'b0;
        else
            op_value = second ? !read_value(element) : read_value(element);
    endfunction

    state_t     state;
    logic [2:0] code;
    logic [2:0] element;
    logic       second;

    logic       check_issue, check_flight;
    logic       expect_issue, expect_flight;
    logic [2:0] tag_issue, tag_flight;

    // next operation
    logic [3:0] last_addr;
    logic       element_ends, march_ends;
    logic [2:0] next_element;
    logic       next_second;
    logic [3:0] next_addr;

    assign last_addr    = descends(element) ? 4'd0 : 4'd15;
    assign element_ends = (addr == last_addr) && (second || !has_pair(element));
    assign march_ends   = element_ends && (element == LAST_ELEMENT);

    always_comb begin
        next_element = element;
        next_second  = 1'b0;
        next_addr    = addr;
        if (element_ends) begin
            next_element = element + 3'd1;
            next_addr    = descends(element + 3'd1) ? 4'd15 : 4'd0;
        end else if (has_pair(element) && !second) begin
            next_second = 1'b1;
        end else begin
            next_addr = descends(element) ? addr - 4'd1 : addr + 4'd1;
        end
    end

    // read compare
    logic mismatch, abandon;
    assign mismatch = check_flight && (dout != {WIDTH{expect_flight}});
    assign abandon  = mismatch && (state == RUN) && (tag_flight == code);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            code          <= 3'd0;
            element       <= 3'd0;
            second        <= 1'b0;
            ce            <= 1'b0;
            we            <= 1'b0;
            addr          <= 4'd0;
            din           <= '0;
            trim          <= 3'd0;
            done          <= 1'b0;
            pass_map      <= 8'd0;
            busy          <= 1'b0;
            check_issue   <= 1'b0;
            check_flight  <= 1'b0;
            expect_issue  <= 1'b0;
            expect_flight <= 1'b0;
            tag_issue     <= 3'd0;
            tag_flight    <= 3'd0;
        end else begin
            check_flight  <= check_issue;
            expect_flight <= expect_issue;
            tag_flight    <= tag_issue;
            check_issue   <= 1'b0;

            if (mismatch)
                pass_map[tag_flight] <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state    <= RUN;
                        busy     <= 1'b1;
                        done     <= 1'b0;
                        pass_map <= 8'hff;
                        code     <= 3'd0;
                        trim     <= 3'd0;
                        element  <= 3'd0;
                        second   <= 1'b0;
                        addr     <= 4'd0;
                        ce       <= 1'b1;
                        we       <= 1'b1;
                        din      <= '0;
                    end
                end

                RUN: begin
                    if (abandon || march_ends) begin
                        if (code == 3'd7)
                            state <= DRAIN;
                        else
                            state <= GAP;
                        ce <= 1'b0;
                        we <= 1'b0;
                    end else begin
                        element      <= next_element;
                        second       <= next_second;
                        addr         <= next_addr;
                        ce           <= 1'b1;
                        we           <= is_write(next_element, next_second);
                        din          <= {WIDTH{op_value(next_element, next_second)}};
                        check_issue  <= !is_write(next_element, next_second);
                        expect_issue <= op_value(next_element, next_second);
                        tag_issue    <= code;
                    end
                end

                // the memory captured ce low at this edge, so trim may move now
                GAP: begin
                    state   <= RUN;
                    code    <= code + 3'd1;
                    trim    <= code + 3'd1;
                    element <= 3'd0;
                    second  <= 1'b0;
                    addr    <= 4'd0;
                    ce      <= 1'b1;
                    we      <= 1'b1;
                    din     <= '0;
                end

                DRAIN: begin
                    if (!check_issue && !check_flight) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

module datapath_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 20.0;
    localparam int  RANDOM_CODES = 2000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  d = 'x;
    logic [18:0] cells;

    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    int seed = 32'h5eed_0b7c;

    datapath dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .D     (d),
        .\cell (cells)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [18:0] reference(input logic [7:0] code);
        logic [14:0] unary;
        unary = 15'((32'd1 << code[7:4]) - 1);
        return {unary, code[3:0]};
    endfunction

    task automatic check(input logic [18:0] expected, input string what);
        checks++;
        if (cells !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s: cell = %b, expected %b at %0t", what, cells, expected, $time);
        end
    endtask

    task automatic check_reset(input string what);
        for (int i = 0; i < 19; i++)
            if (cells[i] !== 1'b0 && cells[i] !== 1'b1)
                reset_unknowns++;
        check('0, what);
    endtask

    // D changes on the falling edge; outputs are checked one falling edge
    // after the rising edge that took the code.
    task automatic apply(input logic [7:0] code);
        d = code;
        @(posedge clk);
        @(negedge clk);
        check(reference(code), $sformatf("code %0d", code));
    endtask

    initial begin
        // reset with the clock running and D unknown
        repeat (3) @(negedge clk);
        check_reset("reset with D unknown");
        d = 8'hff;
        @(negedge clk);
        check_reset("reset with D all ones");
        rst_n = 1'b1;
        d = 8'h00;
        @(negedge clk);

        // every code up and down, with every carry and borrow
        for (int code = 0; code < 256; code++)
            apply(8'(code));
        apply(8'h00);
        for (int code = 255; code >= 0; code--)
            apply(8'(code));

        // largest steps
        for (int i = 0; i < 4; i++) begin
            apply(8'hff);
            apply(8'h00);
            apply(8'h0f);
            apply(8'hf0);
        end

        // random codes
        for (int i = 0; i < RANDOM_CODES; i++)
            apply(8'($random(seed)));

        // asynchronous reset in the middle of the high phase
        apply(8'hff);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD / 8);
        check_reset("asynchronous reset");
        @(negedge clk);
        check_reset("reset held over an edge");
        rst_n = 1'b1;
        apply(8'h81);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0)
            $fatal(1, "datapath bench failed");
        $finish;
    end

endmodule

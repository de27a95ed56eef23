module logic_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 20.0;
    localparam int  SELECT_BITS = 150;
    localparam int  WIDTH = SELECT_BITS + 6;
    localparam int  CELLS = 19;
    localparam int  RANDOM_CODES = 500;
    localparam int  RANDOM_VECTORS = 20;
    // the model's ideal cells without a parameter file
    localparam real UNIT = 2e-6;
    localparam real LOAD = 400.0;
    localparam real LSB_VOLTS = UNIT * LOAD;
    localparam real TOLERANCE = 0.01;

    logic                   clk = 1'b0;
    logic                   rst_n = 1'b1;
    logic [7:0]             d = 'x;
    logic                   scan_en = 1'b0;
    logic                   scan_in = 1'b0;
    logic                   scan_update = 1'b0;
    logic                   scan_out;
    logic [18:0]            cells;
    logic                   tm;
    logic [SELECT_BITS-1:0] sel;
    logic [SELECT_BITS-1:0] selb;
    logic [18:0]            tstb;
    logic [18:0]            prkb;
    real                    ioutp;
    real                    ioutn;
    real                    iout_test;

    logic [SELECT_BITS-1:0] loaded;
    logic [7:0]             previous_code;
    bit                     output_known = 1'b0;

    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    int seed = 32'h5ca7_0b7c;

    bectrim_logic dut (
        .CLK         (clk),
        .RST_N       (rst_n),
        .D           (d),
        .SCAN_EN     (scan_en),
        .SCAN_IN     (scan_in),
        .SCAN_UPDATE (scan_update),
        .SCAN_OUT    (scan_out),
        .\cell       (cells),
        .tm          (tm),
        .sel         (sel),
        .selb        (selb),
        .tstb        (tstb),
        .prkb        (prkb)
    );

    dac_model model (
        .CLK       (clk),
        .\cell     (cells),
        .tm        (tm),
        .sel       (sel),
        .tstb      (tstb),
        .prkb      (prkb),
        .IOUTP     (ioutp),
        .IOUTN     (ioutn),
        .IOUT_TEST (iout_test)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference of the tester's manual (bectrim tester, Cells)
    function automatic int first_bit(input int k);
        if (k < 4)
            return 2 * ((1 << k) - 1);
        return 30 + 8 * (k - 4);
    endfunction

    function automatic int spares(input int k);
        return k < 4 ? 2 << k : 8;
    endfunction

    function automatic logic [SELECT_BITS-1:0] reset_selection();
        logic [SELECT_BITS-1:0] bits = '0;
        for (int k = 0; k < CELLS; k++)
            for (int unit = 0; unit < spares(k) / 2; unit++)
                bits[first_bit(k) + unit] = 1'b1;
        return bits;
    endfunction

    function automatic real cell_current(input int k, input logic [SELECT_BITS-1:0] selection);
        int units = k < 4 ? 0 : 12;
        for (int unit = 0; unit < spares(k); unit++)
            units += selection[first_bit(k) + unit];
        return units * UNIT;
    endfunction

    function automatic logic [18:0] thermometer(input logic [7:0] code);
        logic [14:0] unary;
        unary = 15'((32'd1 << code[7:4]) - 1);
        return {unary, code[3:0]};
    endfunction

    // shift order: test-mode bit first, sel[0] last
    function automatic logic [WIDTH-1:0] vector(input logic mode, input logic [4:0] address,
                                                 input logic [SELECT_BITS-1:0] selection);
        return {mode, address, selection};
    endfunction

    function automatic logic [SELECT_BITS-1:0] random_selection();
        logic [SELECT_BITS-1:0] bits;
        for (int i = 0; i < SELECT_BITS; i++)
            bits[i] = 1'($random(seed));
        return bits;
    endfunction

    function automatic int unknowns();
        logic [2 + 2 * SELECT_BITS + 3 * CELLS - 1:0] everything;
        int count = 0;
        everything = {scan_out, tm, sel, selb, tstb, prkb, cells};
        for (int i = 0; i < $bits(everything); i++)
            if (everything[i] !== 1'b0 && everything[i] !== 1'b1)
                count++;
        // the model gives NaN for any unknown input
        count += (ioutp != ioutp) + (ioutn != ioutn) + (iout_test != iout_test);
        return count;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 30)
            $display("FAIL %s at %0t", what, $time);
    endtask

    task automatic expect_bits(input logic [SELECT_BITS-1:0] got, input logic [SELECT_BITS-1:0] want,
                               input string what);
        checks++;
        if (got !== want)
            fail($sformatf("%s: %h, expected %h", what, got, want));
    endtask

    // levels that the shadow register must drive
    task automatic check_levels(input logic mode, input logic [4:0] address,
                                input logic [SELECT_BITS-1:0] selection, input string what);
        logic [18:0] want_tstb;
        logic [18:0] want_prkb;
        for (int k = 0; k < CELLS; k++) begin
            want_tstb[k] = !(mode && (address == k || address == 31));
            want_prkb[k] = !(mode && !(address == k || address == 31));
        end
        checks++;
        if (tm !== mode)
            fail($sformatf("%s: tm = %b, expected %b", what, tm, mode));
        expect_bits(sel, selection, {what, ", sel"});
        expect_bits(selb, ~selection, {what, ", selb"});
        expect_bits(150'(tstb), 150'(want_tstb), {what, ", tstb"});
        expect_bits(150'(prkb), 150'(want_prkb), {what, ", prkb"});
    endtask

    task automatic check_cells(input logic [18:0] expected, input string what);
        checks++;
        if (cells !== expected)
            fail($sformatf("%s: cell = %b, expected %b", what, cells, expected));
    endtask

    task automatic expect_volts(input real got, input real want, input string what);
        checks++;
        if (!(got - want < TOLERANCE * LSB_VOLTS && want - got < TOLERANCE * LSB_VOLTS))
            fail($sformatf("%s: %.4f mV, expected %.4f mV", what, got * 1e3, want * 1e3));
    endtask

    task automatic expect_current(input real got, input real want, input string what);
        checks++;
        if (!(got - want < TOLERANCE * UNIT && want - got < TOLERANCE * UNIT))
            fail($sformatf("%s: %.4f uA, expected %.4f uA", what, got * 1e6, want * 1e6));
    endtask

    // outputs of the model, a whole high phase after the drivers took the code
    task automatic check_output(input logic [7:0] code, input logic [SELECT_BITS-1:0] selection);
        real positive = 0.0;
        real negative = 0.0;
        logic [18:0] steered = thermometer(code);
        for (int k = 0; k < CELLS; k++)
            if (steered[k])
                positive += cell_current(k, selection);
            else
                negative += cell_current(k, selection);
        expect_volts(ioutp, positive * LOAD, $sformatf("IOUTP at code %0d", code));
        expect_volts(ioutn, negative * LOAD, $sformatf("IOUTN at code %0d", code));
        expect_current(iout_test, 0.0, $sformatf("IOUT_TEST at code %0d", code));
    endtask

    // the addressed cell at IOUT_TEST, nothing at IOUTP or IOUTN
    task automatic check_reading(input logic [4:0] address, input logic [SELECT_BITS-1:0] selection);
        real want = 0.0;
        repeat (2) @(negedge clk);
        for (int k = 0; k < CELLS; k++)
            if (address == k || address == 31)
                want += cell_current(k, selection);
        expect_current(iout_test, want, $sformatf("IOUT_TEST at address %0d", address));
        expect_volts(ioutp, 0.0, $sformatf("IOUTP in test mode at address %0d", address));
        expect_volts(ioutn, 0.0, $sformatf("IOUTN in test mode at address %0d", address));
    endtask

    // Inputs change on the falling edge, half a period from either rising edge.
    task automatic shift(input logic [WIDTH-1:0] next, output logic [WIDTH-1:0] out);
        scan_en = 1'b1;
        for (int i = WIDTH - 1; i >= 0; i--) begin
            scan_in = next[i];
            out[i] = scan_out;
            @(negedge clk);
        end
        scan_en = 1'b0;
        scan_in = 1'b0;
    endtask

    task automatic update();
        scan_update = 1'b1;
        @(negedge clk);
        scan_update = 1'b0;
    endtask

    task automatic load(input logic mode, input logic [4:0] address, input logic [SELECT_BITS-1:0] selection);
        logic [WIDTH-1:0] out;
        shift(vector(mode, address, selection), out);
        update();
        loaded = selection;
        output_known = 1'b0;
    endtask

    task automatic apply(input logic [7:0] code);
        d = code;
        @(posedge clk);
        if (output_known && !tm)
            check_output(previous_code, loaded);
        @(negedge clk);
        check_cells(thermometer(code), $sformatf("code %0d", code));
        previous_code = code;
        output_known = 1'b1;
    endtask

    // Every register is unknown until RST_N falls. It falls a quarter period after the first rising edge, so
    // that it does not race the registers' own start at time zero.
    task automatic reset_test();
        logic [WIDTH-1:0] out;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        reset_unknowns += unknowns();
        check_levels(1'b0, 5'd0, reset_selection(), "in reset");
        check_cells('0, "in reset");
        rst_n = 1'b1;
        d = 8'h00;
        loaded = reset_selection();
        @(negedge clk);
        reset_unknowns += unknowns();
        check_levels(1'b0, 5'd0, reset_selection(), "after reset");

        // the reset state read back through SCAN_OUT, shadow unchanged while shifting
        shift(vector(1'b0, 5'd0, reset_selection()), out);
        checks++;
        if (out !== vector(1'b0, 5'd0, reset_selection()))
            fail($sformatf("reset state read back as %h", out));
        check_levels(1'b0, 5'd0, reset_selection(), "after shifting the reset state");
    endtask

    task automatic shift_and_update();
        logic [SELECT_BITS-1:0] previous;
        logic [SELECT_BITS-1:0] selection;
        logic [WIDTH-1:0] out;
        previous = reset_selection();
        for (int n = 0; n < RANDOM_VECTORS; n++) begin
            selection = random_selection();
            shift(vector(1'b0, 5'(n), selection), out);
            checks++;
            if (n > 0 && out !== vector(1'b0, 5'(n - 1), previous))
                fail($sformatf("vector %0d read back as %h", n - 1, out));
            check_levels(1'b0, n > 0 ? 5'(n - 1) : 5'd0, n > 0 ? previous : reset_selection(),
                         "shadow held while shifting");
            update();
            check_levels(1'b0, 5'(n), selection, $sformatf("vector %0d", n));
            previous = selection;
        end

        // one walking one and one walking zero, so that no bit is crossed or stuck
        for (int i = 0; i < SELECT_BITS; i += 37) begin
            selection = '0;
            selection[i] = 1'b1;
            load(1'b0, 5'd0, selection);
            check_levels(1'b0, 5'd0, selection, $sformatf("one at sel[%0d]", i));
            load(1'b0, 5'd0, ~selection);
            check_levels(1'b0, 5'd0, ~selection, $sformatf("zero at sel[%0d]", i));
        end
    endtask

    task automatic gated_while_running();
        logic [SELECT_BITS-1:0] selection;
        logic [WIDTH-1:0] out;
        selection = random_selection();
        load(1'b0, 5'd7, selection);

        // SCAN_IN toggles on every edge but both gates stay closed
        for (int i = 0; i < 64; i++) begin
            scan_in = i[0];
            apply(8'($random(seed)));
            checks++;
            if (scan_out !== 1'b0)
                fail("SCAN_OUT moved with the gates closed");
        end
        check_levels(1'b0, 5'd7, selection, "levels with the gates closed");
        shift(vector(1'b0, 5'd7, selection), out);
        checks++;
        if (out !== vector(1'b0, 5'd7, selection))
            fail($sformatf("shift register moved with the gates closed: %h", out));
    endtask

    task automatic test_mode();
        logic [SELECT_BITS-1:0] selection;
        selection = random_selection();
        for (int address = 0; address < 32; address++) begin
            load(1'b1, 5'(address), selection);
            check_levels(1'b1, 5'(address), selection, $sformatf("test mode, address %0d", address));
            check_reading(5'(address), selection);
        end
        for (int address = 0; address < 32; address++) begin
            load(1'b1, 5'(address), reset_selection());
            check_reading(5'(address), reset_selection());
        end

        // out of test mode, and codes run again
        load(1'b0, 5'd31, selection);
        check_levels(1'b0, 5'd31, selection, "normal mode after test mode");
        for (int i = 0; i < 32; i++)
            apply(8'($random(seed)));
        load(1'b1, 5'd4, selection);
        check_levels(1'b1, 5'd4, selection, "test mode again");
        check_reading(5'd4, selection);
        load(1'b0, 5'd4, reset_selection());
        check_levels(1'b0, 5'd4, reset_selection(), "normal mode again");
    endtask

    task automatic codes();
        for (int code = 0; code < 256; code++)
            apply(8'(code));
        apply(8'h00);
        for (int code = 255; code >= 0; code--)
            apply(8'(code));
        for (int i = 0; i < 4; i++) begin
            apply(8'hff);
            apply(8'h00);
            apply(8'h0f);
            apply(8'hf0);
        end
        for (int i = 0; i < RANDOM_CODES; i++)
            apply(8'($random(seed)));
    endtask

    // asynchronous reset in the middle of the high phase
    task automatic reset_again();
        load(1'b1, 5'd9, random_selection());
        apply(8'hff);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD / 8);
        reset_unknowns += unknowns();
        loaded = reset_selection();
        previous_code = 8'h00;
        check_levels(1'b0, 5'd0, reset_selection(), "asynchronous reset");
        check_cells('0, "asynchronous reset");
        @(negedge clk);
        check_levels(1'b0, 5'd0, reset_selection(), "reset held over an edge");
        rst_n = 1'b1;
        apply(8'h81);
        apply(8'h00);
    endtask

    initial begin
        reset_test();
        shift_and_update();
        gated_while_running();
        test_mode();
        codes();
        reset_again();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule

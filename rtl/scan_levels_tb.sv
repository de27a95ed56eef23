`timescale 1ns / 1ps

module scan_levels_tb;
    localparam int BITS = 156;
    localparam int MOST = 4096;
    localparam real HALF = 10.0;

    logic CLK = 0, RST_N = 1, SCAN_EN = 0, SCAN_IN = 0, SCAN_UPDATE = 0;
    wire SCAN_OUT, tm;
    wire [149:0] sel, selb;
    wire [18:0] tstb, prkb;

    scan_controller controller (.CLK, .RST_N, .SCAN_EN, .SCAN_IN, .SCAN_UPDATE, .SCAN_OUT, .tm, .sel, .selb, .tstb,
                                .prkb);

    logic [BITS - 1:0] vectors[MOST];
    logic [BITS - 1:0] out;
    string vector_path, level_path;
    int count, file;

    task automatic cycle;
        #HALF CLK = 1;
        #HALF CLK = 0;
    endtask

    // the last column is what SCAN_OUT showed before each shifting edge of the vector
    task automatic write(input logic [BITS - 1:0] shifted_out);
        $fdisplay(file, "%b %b %b %b %b %b", tm, sel, selb, tstb, prkb, shifted_out);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("levels=%s", level_path)
                || !$value$plusargs("count=%d", count))
            $fatal(1, "needs +vectors=, +levels= and +count=");
        if (count < 0 || count > MOST)
            $fatal(1, "count %0d outside 0 to %0d", count, MOST);
        if (count > 0)
            $readmemb(vector_path, vectors, 0, count - 1);
        file = $fopen(level_path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", level_path);
        // a reset held low from time zero gives no falling edge to the registers' asynchronous reset
        #HALF RST_N = 0;
        repeat (2) cycle;
        RST_N = 1;
        cycle;
        write('x);
        for (int index = 0; index < count; index++) begin
            SCAN_EN = 1;
            for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
                SCAN_IN = vectors[index][bit_index];
                out[bit_index] = SCAN_OUT;
                cycle;
            end
            SCAN_EN = 0;
            SCAN_IN = 0;
            SCAN_UPDATE = 1;
            cycle;
            SCAN_UPDATE = 0;
            cycle;
            write(out);
        end
        $fdisplay(file, "done");
        $fclose(file);
        $finish;
    end
endmodule

module datapath (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [7:0]  D,
    // "cell" is a Verilog-2001 keyword, so the port name is escaped here
    // and instances connect it as .\cell (...)
    output logic [18:0] \cell 
);

    logic [7:0] q;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            q <= '0;
        else
            q <= D;
    end

    // binary cells
    assign \cell [3:0] = q[3:0];

    // unary cells
    for (genvar k = 0; k < 15; k++) begin : unary
        assign \cell [4 + k] = q[7:4] > 4'(k);
    end

endmodule

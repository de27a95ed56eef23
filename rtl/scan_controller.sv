module scan_controller (
    input  logic          CLK,
    input  logic          RST_N,
    input  logic          SCAN_EN,
    input  logic          SCAN_IN,
    input  logic          SCAN_UPDATE,
    output logic          SCAN_OUT,
    output logic          tm,
    output logic [149:0]  sel,
    output logic [149:0]  selb,
    output logic [18:0]   tstb,
    output logic [18:0]   prkb
);

    localparam int SELECT_BITS = 150;
    localparam int WIDTH = SELECT_BITS + 6;
    localparam int CELLS = 19;
    localparam logic [4:0] EVERY_CELL = 5'd31;

    // lower half of every selectable group, as tester/plan.py default_selection()
    function automatic logic [SELECT_BITS-1:0] default_selection();
        logic [SELECT_BITS-1:0] bits;
        int first;
        bits = '0;
        first = 0;
        for (int k = 0; k < 4; k++) begin
            for (int unit = 0; unit < (1 << k); unit++)
                bits[first + unit] = 1'b1;
            first += 2 << k;
        end
        for (int k = 0; k < 15; k++) begin
            for (int unit = 0; unit < 4; unit++)
                bits[first + unit] = 1'b1;
            first += 8;
        end
        return bits;
    endfunction

    // test-mode bit, address, selection
    localparam logic [WIDTH-1:0] RESET_VALUE = {1'b0, 5'd0, default_selection()};

    logic shift_clock;
    logic update_clock;
    logic [WIDTH-1:0] shift;
    logic [WIDTH-1:0] shadow;
    logic [4:0] address;

    // The register holds still while the DAC runs: both clocks are gated
    // off unless the tester asks for a shift or an update.
    sg13g2_lgcp_1 shift_gate (
        .CLK  (CLK),
        .GATE (SCAN_EN),
        .GCLK (shift_clock)
    );

    sg13g2_lgcp_1 update_gate (
        .CLK  (CLK),
        .GATE (SCAN_UPDATE),
        .GCLK (update_clock)
    );

    always_ff @(posedge shift_clock or negedge RST_N) begin
        if (!RST_N)
            shift <= RESET_VALUE;
        else
            shift <= {shift[WIDTH-2:0], SCAN_IN};
    end

    always_ff @(posedge update_clock or negedge RST_N) begin
        if (!RST_N)
            shadow <= RESET_VALUE;
        else
            shadow <= shift;
    end

    assign SCAN_OUT = shift[WIDTH-1];

    assign tm = shadow[WIDTH-1];
    assign address = shadow[WIDTH-2 -: 5];
    assign sel = shadow[SELECT_BITS-1:0];
    assign selb = ~shadow[SELECT_BITS-1:0];

    // address decode, active low
    for (genvar k = 0; k < CELLS; k++) begin : decode
        logic addressed;
        assign addressed = address == 5'(k) || address == EVERY_CELL;
        assign tstb[k] = !(tm && addressed);
        assign prkb[k] = !(tm && !addressed);
    end

endmodule

module bectrim_logic (
    input  logic          CLK,
    input  logic          RST_N,
    input  logic [7:0]    D,
    input  logic          SCAN_EN,
    input  logic          SCAN_IN,
    input  logic          SCAN_UPDATE,
    output logic          SCAN_OUT,
    output logic [18:0]   \cell ,
    output logic          tm,
    output logic [149:0]  sel,
    output logic [149:0]  selb,
    output logic [18:0]   tstb,
    output logic [18:0]   prkb
);

    datapath datapath (
        .CLK   (CLK),
        .RST_N (RST_N),
        .D     (D),
        .\cell (\cell )
    );

    scan_controller scan_controller (
        .CLK         (CLK),
        .RST_N       (RST_N),
        .SCAN_EN     (SCAN_EN),
        .SCAN_IN     (SCAN_IN),
        .SCAN_UPDATE (SCAN_UPDATE),
        .SCAN_OUT    (SCAN_OUT),
        .tm          (tm),
        .sel         (sel),
        .selb        (selb),
        .tstb        (tstb),
        .prkb        (prkb)
    );

endmodule

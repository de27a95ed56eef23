`timescale 1ps/1fs

// Plays a code sequence into the model as the datapath would and writes, for every update after the first
// +warm, the differential output and IOUTP averaged over each of +points equal intervals from the falling edge.
module model_bench;
  localparam realtime PERIOD = 20000.0;
  localparam realtime CLOCK_TO_CELL = 500.0;

  logic CLK = 1'b1;
  logic [18:0] cells = '0;
  logic tm = 1'b0;
  logic [149:0] sel;
  logic [18:0] tstb = '1;
  logic [18:0] prkb = '1;
  real ioutp, ioutn, iout_test;

  dac_model dut (
    .CLK(CLK), .\cell (cells), .tm(tm), .sel(sel), .tstb(tstb), .prkb(prkb),
    .IOUTP(ioutp), .IOUTN(ioutn), .IOUT_TEST(iout_test)
  );

  int codes[$];
  int points, warm;

  function automatic logic [18:0] thermometer(int code);
    logic [18:0] value;
    value[3:0] = code[3:0];
    value[18:4] = (15'd1 << code[7:4]) - 15'd1;
    return value;
  endfunction

  initial begin
    string codes_path, output_path;
    integer file, code, count;
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("output=%s", output_path)
        || !$value$plusargs("selection=%b", sel) || !$value$plusargs("points=%d", points)
        || !$value$plusargs("warm=%d", warm))
      $fatal(1, "model_bench: +codes, +output, +selection, +points and +warm are needed");
    file = $fopen(codes_path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open %0s", codes_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%d\n", code);
      if (count != 1 || code < 0 || code > 255) $fatal(1, "model_bench: %0s: bad code", codes_path);
      codes.push_back(code);
    end
    $fclose(file);
    if (codes.size() <= warm) $fatal(1, "model_bench: %0d codes, more than +warm=%0d needed", codes.size(), warm);

    file = $fopen(output_path, "w");
    fork
      // clock and code, the code changing after the rising edge as the input register's output does
      for (int update = 0; update < codes.size(); update++) begin
        CLK = 1'b1;
        #CLOCK_TO_CELL cells = thermometer(codes[update]);
        #(PERIOD / 2 - CLOCK_TO_CELL) CLK = 1'b0;
        #(PERIOD / 2);
      end
      // averages over each interval of every recorded update
      begin
        real area, previous, single;
        #(PERIOD / 2 + warm * PERIOD);
        dut.advance();
        previous = dut.area_p - dut.area_n;
        for (int interval = 0; interval < (codes.size() - warm) * points; interval++) begin
          single = dut.area_p;
          #(PERIOD / points);
          dut.advance();
          area = dut.area_p - dut.area_n;
          $fdisplay(file, "%.12e %.12e", (area - previous) / (PERIOD / points * 1e-12),
                    (dut.area_p - single) / (PERIOD / points * 1e-12));
          previous = area;
        end
      end
    join
    $fclose(file);
    $finish;
  end
endmodule

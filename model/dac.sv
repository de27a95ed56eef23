`timescale 1ps/1fs

module dac_model #(
  parameter string PARAMETERS = ""
) (
  input logic CLK,
  // "cell" is a Verilog-2001 keyword, so the port name is escaped as in the datapath
  input logic [18:0] \cell ,
  input logic tm,
  input logic [149:0] sel,
  input logic [18:0] tstb,
  input logic [18:0] prkb,
  output real IOUTP,
  output real IOUTN,
  output real IOUT_TEST
);
  localparam int CELLS = 19;
  localparam int SELECT_BITS = 150;
  localparam int FIXED_UNITS = 12;
  localparam real UNIT = 2e-6;

  // parameters, ideal until a file is read
  real unit [SELECT_BITS];
  real fixed [CELLS];
  real conductance [CELLS];
  real delay_p [CELLS];
  real delay_n [CELLS];
  real charge_on [CELLS];
  real charge_off [CELLS];
  real reference_volts = 0.1;
  real test_volts = 0.1;
  real resistance_p = 400.0;
  real resistance_n = 400.0;
  real capacitance_p = 2e-12;
  real capacitance_n = 2e-12;
  real step = 125e-12;

  // state
  real volts_p = 0.0;
  real volts_n = 0.0;
  real area_p = 0.0;
  real area_n = 0.0;
  real source_p, conductance_sum_p, source_n, conductance_sum_n, test_current;
  realtime last = 0;
  logic [CELLS-1:0] steer = '0;
  logic [CELLS-1:0] previous = '0;
  bit unknown = 1;

  // each cell's current and its shares of the outputs, computed again only when one of their inputs changes
  real current [CELLS];
  real share_p [CELLS];
  real share_n [CELLS];
  real share_test [CELLS];
  real share_conductance_p [CELLS];
  real share_conductance_n [CELLS];

  function automatic int first_bit(int index);
    return index < 4 ? (1 << (index + 1)) - 2 : 30 + 8 * (index - 4);
  endfunction

  function automatic int select_count(int index);
    return index < 4 ? 2 << index : 8;
  endfunction

  // the cell's current with the output at reference_volts
  function automatic real cell_current(int index);
    real total = fixed[index];
    for (int bit_index = first_bit(index); bit_index < first_bit(index) + select_count(index); bit_index++)
      if (sel[bit_index]) total += unit[bit_index];
    return total;
  endfunction

  initial begin
    string path;
    for (int bit_index = 0; bit_index < SELECT_BITS; bit_index++) unit[bit_index] = UNIT;
    for (int index = 0; index < CELLS; index++) begin
      fixed[index] = index < 4 ? 0.0 : FIXED_UNITS * UNIT;
      conductance[index] = 0.0;
      delay_p[index] = 0.0;
      delay_n[index] = 0.0;
      charge_on[index] = 0.0;
      charge_off[index] = 0.0;
    end
    path = PARAMETERS;
    void'($value$plusargs("dac_parameters=%s", path));
    if (path != "") read_parameters(path);
    // the inputs may have been taken in before the file was read
    measure();
    // loads alone until the first input event
    source_p = 0.0;
    source_n = 0.0;
    conductance_sum_p = 1.0 / resistance_p;
    conductance_sum_n = 1.0 / resistance_n;
    test_current = 0.0;
  end

  task automatic read_parameters(string path);
    integer file, count, index;
    reg [8*32-1:0] key;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dac_model: cannot open %0s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %f\n", key, index, value);
      if (count != 3) $fatal(1, "dac_model: %0s: unreadable line", path);
      case (key)
        "unit": unit[index] = value;
        "fixed": fixed[index] = value;
        "conductance": conductance[index] = value;
        "delay_p": delay_p[index] = value;
        "delay_n": delay_n[index] = value;
        "charge_on": charge_on[index] = value;
        "charge_off": charge_off[index] = value;
        "reference_volts": reference_volts = value;
        "test_volts": test_volts = value;
        "resistance_p": resistance_p = value;
        "resistance_n": resistance_n = value;
        "capacitance_p": capacitance_p = value;
        "capacitance_n": capacitance_n = value;
        "step": step = value;
        default: $fatal(1, "dac_model: %0s: unknown parameter %0s", path, key);
      endcase
    end
    $fclose(file);
    if (step <= 0.0) $fatal(1, "dac_model: %0s: step must be positive", path);
  endtask

  // Between events each output is one RC node fed by linear sources, so its voltage and its time integral
  // advance exactly. The two outputs are written out, as a task call costs Icarus more than their arithmetic.
  task automatic advance();
    realtime now = $realtime;
    real seconds = (now - last) * 1e-12;
    real final_volts, tau, decay;
    if (seconds > 0.0) begin
      final_volts = source_p / conductance_sum_p;
      tau = capacitance_p / conductance_sum_p;
      decay = $exp(-seconds / tau);
      area_p += final_volts * seconds + (volts_p - final_volts) * tau * (1.0 - decay);
      volts_p = final_volts + (volts_p - final_volts) * decay;
      final_volts = source_n / conductance_sum_n;
      tau = capacitance_n / conductance_sum_n;
      decay = $exp(-seconds / tau);
      area_n += final_volts * seconds + (volts_n - final_volts) * tau * (1.0 - decay);
      volts_n = final_volts + (volts_n - final_volts) * decay;
    end
    last = now;
  endtask

  // every cell's current and shares, after a change of the selection, the parameters or the test mode
  task automatic measure();
    for (int index = 0; index < CELLS; index++) begin
      current[index] = cell_current(index) + conductance[index] * reference_volts;
      route(index);
    end
  endtask

  // each cell's current divides equally among the switches that are on
  task automatic route(int index);
    real to_p = !tm && steer[index];
    real to_n = !tm && !steer[index];
    real to_test = !tstb[index];
    real to_dump = !prkb[index];
    real paths = to_p + to_n + to_test + to_dump;
    share_p[index] = 0.0;
    share_n[index] = 0.0;
    share_conductance_p[index] = 0.0;
    share_conductance_n[index] = 0.0;
    share_test[index] = 0.0;
    if (paths > 0.0) begin
      share_p[index] = to_p / paths * current[index];
      share_n[index] = to_n / paths * current[index];
      share_conductance_p[index] = to_p / paths * conductance[index];
      share_conductance_n[index] = to_n / paths * conductance[index];
      share_test[index] = to_test / paths * (current[index] - conductance[index] * test_volts);
    end
  endtask

  // The sums are written out in cell order, as a loop over the cells costs Icarus several times the additions.
  `define over_cells(start, values) (start + values[0] + values[1] + values[2] + values[3] + values[4] + values[5] \
    + values[6] + values[7] + values[8] + values[9] + values[10] + values[11] + values[12] + values[13] + values[14] \
    + values[15] + values[16] + values[17] + values[18])

  task automatic collect();
    source_p = `over_cells(0.0, share_p);
    source_n = `over_cells(0.0, share_n);
    conductance_sum_p = `over_cells(1.0 / resistance_p, share_conductance_p);
    conductance_sum_n = `over_cells(1.0 / resistance_n, share_conductance_n);
    test_current = `over_cells(0.0, share_test);
  endtask

  `undef over_cells

  // drivers, transparent while CLK is low, and the charge of a switching edge, which lands on both outputs at the
  // cell's switching instant
  for (genvar index = 0; index < CELLS; index++) begin : driver
    always @(CLK or \cell [index])
      if (CLK === 1'b0) steer[index] <= #((\cell [index] ? delay_p[index] : delay_n[index]) * 1e12) \cell [index];

    always @(steer[index]) begin
      advance();
      if (steer[index] !== previous[index]) begin
        if (tm === 1'b0) begin
          volts_p += (steer[index] ? charge_on[index] : charge_off[index]) / capacitance_p;
          volts_n += (steer[index] ? charge_off[index] : charge_on[index]) / capacitance_n;
        end
        previous[index] = steer[index];
        route(index);
      end
      unknown = $isunknown({steer, tm, sel, tstb, prkb});
      collect();
      publish();
    end
  end

  // test mode and selection
  always @(tm or sel or tstb or prkb) begin
    advance();
    measure();
    unknown = $isunknown({steer, tm, sel, tstb, prkb});
    collect();
    publish();
  end

  always begin
    #(step * 1e12);
    advance();
    publish();
  end

  // Unknown inputs give NaN outputs, so that a bench cannot read a number from an unset DAC.
  task automatic publish();
    real nan = 0.0 / 0.0;
    IOUTP = unknown ? nan : volts_p;
    IOUTN = unknown ? nan : volts_n;
    IOUT_TEST = unknown ? nan : test_current;
  endtask
endmodule

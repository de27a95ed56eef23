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
  // advance exactly.
  task automatic advance();
    real seconds = ($realtime - last) * 1e-12;
    if (seconds > 0.0) begin
      relax(volts_p, area_p, source_p, conductance_sum_p, capacitance_p, seconds);
      relax(volts_n, area_n, source_n, conductance_sum_n, capacitance_n, seconds);
    end
    last = $realtime;
  endtask

  task automatic relax(inout real volts, inout real area, input real source, input real conductance_sum,
                       input real capacitance, input real seconds);
    real final_volts = source / conductance_sum;
    real tau = capacitance / conductance_sum;
    real decay = $exp(-seconds / tau);
    area += final_volts * seconds + (volts - final_volts) * tau * (1.0 - decay);
    volts = final_volts + (volts - final_volts) * decay;
  endtask

  // each cell's current divides equally among the switches that are on
  task automatic collect();
    source_p = 0.0;
    source_n = 0.0;
    conductance_sum_p = 1.0 / resistance_p;
    conductance_sum_n = 1.0 / resistance_n;
    test_current = 0.0;
    for (int index = 0; index < CELLS; index++) begin
      real to_p = !tm && steer[index];
      real to_n = !tm && !steer[index];
      real to_test = !tstb[index];
      real to_dump = !prkb[index];
      real paths = to_p + to_n + to_test + to_dump;
      real current = cell_current(index) + conductance[index] * reference_volts;
      if (paths > 0.0) begin
        source_p += to_p / paths * current;
        source_n += to_n / paths * current;
        conductance_sum_p += to_p / paths * conductance[index];
        conductance_sum_n += to_n / paths * conductance[index];
        test_current += to_test / paths * (current - conductance[index] * test_volts);
      end
    end
  endtask

  // drivers, transparent while CLK is low
  for (genvar index = 0; index < CELLS; index++) begin : driver
    always @(CLK or \cell [index])
      if (CLK === 1'b0) steer[index] <= #((\cell [index] ? delay_p[index] : delay_n[index]) * 1e12) \cell [index];
  end

  // the charge of a switching edge lands on both outputs at the cell's switching instant
  always @(steer or tm or sel or tstb or prkb) begin
    advance();
    for (int index = 0; index < CELLS; index++)
      if (steer[index] !== previous[index]) begin
        if (tm === 1'b0) begin
          volts_p += (steer[index] ? charge_on[index] : charge_off[index]) / capacitance_p;
          volts_n += (steer[index] ? charge_off[index] : charge_on[index]) / capacitance_n;
        end
        previous[index] = steer[index];
      end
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

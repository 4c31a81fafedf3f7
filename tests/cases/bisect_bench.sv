// Transition search on a set transfer

`timescale 1ns/1ps

module bisect_bench;

  localparam int MOST = 4096;

  real breakpoint [MOST];
  int code_from [MOST];
  int breakpoints = 0;
  string transfer, record;
  real lsb = 2.0 / 1024, resolution = 128;

  transitions search ();

  // Code of a level, from the last breakpoint at or below it
  function automatic int convert(input real level);
    int low = 0, high = breakpoints;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (breakpoint[middle] <= level) low = middle;
      else high = middle;
    end
    convert = breakpoint[low] <= level ? code_from[low] : 0;
  endfunction

  initial begin
    int file, status, code;
    real level;
    bit finished;
    if (!$value$plusargs("transfer=%s", transfer) || !$value$plusargs("record=%s", record)) begin
      $display("bisect_bench: error: give +transfer=FILE and +record=FILE");
      $finish;
    end

    // Read the set transfer, a level and a code a line
    file = $fopen(transfer, "r");
    if (file == 0) begin
      $display("bisect_bench: error: cannot read %s", transfer);
      $finish;
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %d\n", level, code);
      if (status != 2) break;
      breakpoint[breakpoints] = level;
      code_from[breakpoints] = code;
      breakpoints++;
    end
    $fclose(file);
    $display("bisect_bench: %0d breakpoints", breakpoints);

    // Search the transfer as the model testbench does
    search.start(-1.02, 1.02, lsb, lsb / resolution);
    finished = 1'b0;
    while (!finished) begin
      search.next(level, finished);
      if (!finished) search.report(level, convert(level));
    end
    search.write(record);
    $display("bisect_bench: %0d conversions, %0d contradictions", search.conversions, search.contradictions);
    $finish;
  end

endmodule

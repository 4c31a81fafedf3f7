// Transition search of a static transfer

`timescale 1ns/1ps

module transitions;

  localparam int CODES = 1024;
  localparam real UNBOUNDED = 1.0e30;

  // Transition k, from code k - 1 up to k, lies above below[k] and at or under above[k]
  real below [CODES];
  real above [CODES];

  real lowest, step, finest;
  int grid_levels, grid_taken, current;
  int conversions, contradictions;

  // Bracket every transition between two levels, on a grid, then halve each bracket to the finest width
  function automatic void start(input real first, input real last, input real grid, input real resolution);
    lowest = first;
    step = grid;
    finest = resolution;
    grid_levels = $rtoi((last - first) / grid) + 1;
    grid_taken = 0;
    current = 1;
    conversions = 0;
    contradictions = 0;
    for (int k = 0; k < CODES; k++) begin
      below[k] = -UNBOUNDED;
      above[k] = UNBOUNDED;
    end
  endfunction

  // Level of the next conversion, or finished
  task automatic next(output real level, output bit finished);
    finished = 1'b0;
    level = 0.0;
    if (grid_taken < grid_levels) begin
      level = lowest + grid_taken * step;
      grid_taken++;
    end else begin

      // Skip the transitions that the grid left outside its span; the record marks them
      while (current < CODES && (above[current] - below[current] <= finest || !resolved(current)))
        current++;
      if (current == CODES) finished = 1'b1;
      else level = (below[current] + above[current]) / 2;
    end
  endtask

  function automatic bit resolved(input int k);
    resolved = below[k] > -UNBOUNDED && above[k] < UNBOUNDED;
  endfunction

  // Narrow every bracket that a conversion bears on. The bounds rise with k, so each loop stops at
  // the first bracket that the level does not cut, and only the brackets next to the code can
  // contradict a monotonic transfer.
  function automatic void report(input real level, input int code);
    conversions++;
    if ((code > 0 && level <= below[code]) || (code < CODES - 1 && level >= above[code + 1]))
      contradictions++;
    for (int k = code; k >= 1 && above[k] > level; k--)
      if (level > below[k]) above[k] = level;
    for (int k = code + 1; k < CODES && below[k] < level; k++)
      if (level < above[k]) below[k] = level;
  endfunction

  // Write one line a transition, its bracket's centre and width, then the counts
  task automatic write(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("transitions: error: cannot write %s", path);
      $finish;
    end
    for (int k = 1; k < CODES; k++)
      if (resolved(k)) $fdisplay(file, "transition %0d %.9e %.3e", k, (below[k] + above[k]) / 2, above[k] - below[k]);
      else $fdisplay(file, "transition %0d unresolved", k);
    $fdisplay(file, "conversions %0d", conversions);
    $fdisplay(file, "contradictions %0d", contradictions);
    $fclose(file);
  endtask

endmodule

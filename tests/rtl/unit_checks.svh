// ------------------------------------------------------------------------------
// unit_checks.svh    Pass and fail counting of the unit testbenches
// ------------------------------------------------------------------------------

int passed = 0;
int failed = 0;

task automatic check(input logic condition, input string name);
  if (condition === 1'b1) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %.3f ns  %s", $realtime, name);
  end
endtask

task automatic summary();
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0 || passed == 0)
    $fatal(1, "unit test failed");
  $finish;
endtask

// Stimulus file with its cycle count on the first line, and the trace file
task automatic open_trace(input string stimulus_path, input string trace_path,
                          output int stimulus, output int output_file, output int cycles);
  stimulus = $fopen(stimulus_path, "r");
  if (stimulus == 0)
    $fatal(1, "cannot open stimulus %s", stimulus_path);
  output_file = $fopen(trace_path, "w");
  if (output_file == 0)
    $fatal(1, "cannot open trace %s", trace_path);
  if ($fscanf(stimulus, "%d\n", cycles) != 1)
    $fatal(1, "stimulus %s has no cycle count", stimulus_path);
endtask

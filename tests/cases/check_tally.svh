// check_tally: pass and fail counts of a self-checking bench, each failure printed
int passed = 0, failed = 0;
task automatic check(input bit ok, input string what);
  if (ok) passed++;
  else begin
    failed++;
    $display("FAIL at %0.0f ns: %s", $realtime, what);
  end
endtask

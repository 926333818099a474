// PASS or FAIL line of one check, read by the ctest wrapper
task automatic report(input string name, input int errors, input string detail);
  if (errors == 0) $display("PASS %s", name);
  else             $display("FAIL %s: %s", name, detail);
endtask

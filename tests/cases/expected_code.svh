// expected_code: the code a whole search ends on for an offset of o2 half
// steps (the trim's 2c - 63 half steps of correction; code 0 below the range)
function automatic int expected_code(int o2);
  int best;
  best = 0;
  for (int c = 0; c < 64; c++) if (o2 > 2 * c - 63) best = c;
  return best;
endfunction

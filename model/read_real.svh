// one number of a table file; a short or garbled file stops the run
function automatic real read_real(input int fd, input string what);
  real value;
  if ($fscanf(fd, "%f", value) != 1) $fatal(1, "%m: short or garbled table: %s", what);
  return value;
endfunction

`timescale 1ps/1fs

// Parameter readers for the model's blocks

module model_args;

  // A missing or unreadable parameter stops the run, because a default would hide a gap in the set
  function automatic real real_arg(input string name);
    string text;
    string rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model: parameter +%s missing", name);
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "model: parameter +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int int_arg(input string name);
    string text;
    string rest;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model: parameter +%s missing", name);
    if ($sscanf(text, "%d%s", value, rest) != 1)
      $fatal(1, "model: parameter +%s=%s is not an integer", name, text);
    return value;
  endfunction

  function automatic string text_arg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      $fatal(1, "model: parameter +%s missing", name);
    return text;
  endfunction

endmodule
